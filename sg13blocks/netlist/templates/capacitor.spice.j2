* {{ generated }}
* {{ name }}: {{ active }} {{ device }} units of {{ w }}u x {{ l }}u in parallel, {{ drawn }} pF for a target of {{ target }} pF
{%- if dummies %}
* {{ dummies }} dummy units, both plates on MINUS
{%- endif %}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for index in range(1, active + 1) %}
XC{{ index }} PLUS MINUS {{ device }} w={{ w }}u l={{ l }}u
{%- endfor %}
{%- for index in range(1, dummies + 1) %}
XD{{ index }} MINUS MINUS {{ device }} w={{ w }}u l={{ l }}u
{%- endfor %}
.ends {{ name }}
