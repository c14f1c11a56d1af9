.subckt {{ name }} {{ ports | join(" ") }}
{# top plate first: the model's PLUS pin, and the plate that LVS compares first #}
{% for slot, net in units %}
XC{{ slot.row }}_{{ slot.column }} {{ net }} {{ bottom }} cap_cmim w={{ w }} l={{ l }}
{% endfor %}
{% for slot in dummies %}
XD{{ slot.row }}_{{ slot.column }} {{ bottom }} {{ bottom }} cap_cmim w={{ w }} l={{ l }}
{% endfor %}
.ends {{ name }}
