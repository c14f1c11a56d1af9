{% import "parts.j2" as parts %}
* clamped link, {{ corner.name }}: PMOS mirror load with a follower-driven gate, clamp on the detector collector; ideal bias currents stand in for the IBIAS mirror
{{ parts.sinks(size) }}
{% if not bare %}
{{ parts.mirror_load(size) }}
{{ parts.clamp(size) }}
{{ parts.decision(size) }}
{% endif %}
