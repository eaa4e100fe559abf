* {{ generated }}
* {{ name }}: {{ links | length }} rppd segments of {{ width }}u by {{ length }}u in series
* {{ resistance }} Ohm at typical sheet resistance
.subckt {{ name }} {{ ports | join(" ") }}
{%- for a, b in links %}
XR{{ loop.index }} {{ a }} {{ b }} VSS rppd w={{ width }}u l={{ length }}u b=0
{%- endfor %}
{%- for k in range(dummies) %}
XD{{ loop.index }} VSS VSS VSS rppd w={{ width }}u l={{ length }}u b=0
{%- endfor %}
.ends {{ name }}
