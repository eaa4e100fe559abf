* {{ generated }}
* {{ name }}: substrate and n-well rings, no devices
.subckt {{ name }} {{ ports | join(" ") }}
.ends {{ name }}
