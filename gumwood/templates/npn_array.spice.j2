.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in units %}
XQ{{ slot.row }}_{{ slot.column }} C{{ slot.group }} B{{ slot.group }} E VSS npn13G2 Nx=1
{% endfor %}
{% for slot in dummies %}
XD{{ slot.row }}_{{ slot.column }} VSS VSS VSS VSS npn13G2 Nx=1
{% endfor %}
.ends {{ name }}
