* {{ generated }}
* {{ name }}: mirror array of {{ device }}, {{ w }}u/{{ l }}u fingers
{%- for branch, units in branches.items() %}
*   {{ branch }}: {{ units }} fingers{% if branch == diode %}, diode on G{% endif %}
{%- endfor %}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for finger in fingers %}
{%- if finger.branch == "dummy" %}
XD{{ loop.index }} S S S {{ bulk }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- else %}
X{{ finger.branch }}_{{ loop.index }} {{ finger.drain }} G S {{ bulk }} {{ device }} w={{ w }}u l={{ l }}u ng=1
{%- endif %}
{%- endfor %}
.ends {{ name }}
