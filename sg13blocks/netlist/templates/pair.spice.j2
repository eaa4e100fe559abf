* {{ generated }}
* {{ name }}: ABBA pair of {{ device }}, {{ fingers }} fingers of {{ w }}u/{{ l }}u per device
.subckt {{ name }} {{ ports | join(" ") }}
{%- for dev in gates %}
{%- if dev == "dummy" %}
XD{{ loop.index }} S S S {{ bulk_dummy }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- else %}
X{{ dev }}{{ loop.index }} D{{ dev }} G{{ dev }} S {{ bulk }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- endif %}
{%- endfor %}
.ends {{ name }}
