{% import "parts.j2" as parts %}
* resistive link, {{ corner.name }}: rppd collector loads, decision stage across the collectors; ideal bias currents stand in for the IBIAS mirror
{{ parts.sinks(size) }}
{% if not bare %}
* collector loads
XRD vdd cd 0 rppd w={{ size.load_w }}u l={{ size.load_l }}u
XRR vdd cr 0 rppd w={{ size.load_w }}u l={{ size.load_l }}u
{% if size.shift_w %}
* NMOS followers move both collectors down by a gate-source voltage, so the pair stays saturated
Ibshift vdd nshift {{ size.shift_i }}
{{ parts.nmos("XMHB", "nshift", "nshift", 0, size.shift_w, size.shift_l) }}
{{ parts.nmos("XMFD", "vdd", "cd", "fd", size.shift_w, size.shift_l) }}
{{ parts.nmos("XMFR", "vdd", "cr", "fr", size.shift_w, size.shift_l) }}
{{ parts.nmos("XMHD", "fd", "nshift", 0, size.shift_w, size.shift_l) }}
{{ parts.nmos("XMHR", "fr", "nshift", 0, size.shift_w, size.shift_l) }}
{{ parts.decision(size, "fd", "fr") }}
{% else %}
{{ parts.decision(size) }}
{% endif %}
{% endif %}
