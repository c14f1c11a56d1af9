{% import "channel_link.spice.j2" as link with context %}
* folded link, {{ corner.name }}: the library's conveyors, link bias and decision stage; an ideal bias current stands in for IBIAS
{% set common = {"VREF": "vref", "VDD": "vdd", "VSS": "0", "VBN": "vbn", "VBP": "vbp", "VBL": "vbl"} %}
{{ link.conveyor("D", dict(common, IN="in", C="cd", D="dd"), probe=True, bare=bare) }}
{{ link.conveyor("R", dict(common, IN="iref", C="cr", D="dr"), bare=bare) }}
{{ link.subcircuits() }}
Ibias ibias 0 10u
XBIAS ibias vdd 0 vbn vbp vbl vbt gw_link_bias
{% if not bare %}
XDEC dd dr op om vdd 0 vbt gw_decision
{% endif %}
