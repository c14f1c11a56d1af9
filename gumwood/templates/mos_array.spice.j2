.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units %}
{{ unit.name }} {{ unit.drain }} {{ unit.gate }} S {{ ring_net }} {{ model }} {{ size }}
{% endfor %}
{% for dummy in dummies %}
{{ dummy }} {{ ring_net }} {{ ring_net }} {{ ring_net }} {{ ring_net }} {{ model }} {{ size }}
{% endfor %}
.ends {{ name }}
