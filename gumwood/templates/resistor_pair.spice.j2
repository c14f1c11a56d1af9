.subckt {{ name }} {{ ports | join(" ") }}
{% for slot in slots %}
{{ "XD" if slot.side == "D" else "XR" }}{{ slot.position }} {{ slot.bottom }} {{ slot.top }} VSS rppd {{ size }}
{% endfor %}
.ends {{ name }}
