{% import "parts.j2" as parts %}
* regulated link, {{ corner.name }}: PMOS common-source amplifier from each input to its Q1 base (VREF unused by the conveyors), load and decision stage as the clamped link; ideal bias currents stand in for the IBIAS mirror
{{ parts.sinks(size, "bd", "br") }}
* input amplifiers: gate on the input, drain on the base, NMOS current-source load
{% if size.shift_w %}
* PMOS followers lift each amplifier's gate a source-gate voltage above its input
{{ parts.pbias("shift", "nshift", size.shift_i, size.shift_w, size.shift_l) }}
{{ parts.pmos("XMSHD", "gd", "nshift", "vdd", size.shift_w, size.shift_l) }}
{{ parts.pmos("XMSHR", "gr", "nshift", "vdd", size.shift_w, size.shift_l) }}
{{ parts.pmos("XMGD", 0, "in", "gd", size.shift_w, size.shift_l) }}
{{ parts.pmos("XMGR", 0, "iref", "gr", size.shift_w, size.shift_l) }}
{{ parts.pmos("XMAD", "bd", "gd", "vdd", size.amp_w, size.amp_l) }}
{{ parts.pmos("XMAR", "br", "gr", "vdd", size.amp_w, size.amp_l) }}
{% else %}
{{ parts.pmos("XMAD", "bd", "in", "vdd", size.amp_w, size.amp_l) }}
{{ parts.pmos("XMAR", "br", "iref", "vdd", size.amp_w, size.amp_l) }}
{% endif %}
{{ parts.nbias("amp", "namp", size.amp_i / 4, size.amp_load_w / 4, size.amp_load_l) }}
{{ parts.nmos("XMLD", "bd", "namp", 0, size.amp_load_w, size.amp_load_l) }}
{{ parts.nmos("XMLR", "br", "namp", 0, size.amp_load_w, size.amp_load_l) }}
{% if not bare %}
{{ parts.mirror_load(size) }}
{{ parts.clamp(size) }}
{{ parts.decision(size) }}
{% endif %}
