{% import "channel_link.spice.j2" as link with context %}
* folded link, {{ corner.name }}: the library's conveyors, primitives, link bias and decision stage; an ideal bias current stands in for IBIAS
{% set common = {"VREF": "vref", "VDD": "vdd", "VSS": "0", "VBL": "vbl"} %}
{{ link.conveyor("D", dict(common, IN="in", C="cd", D="dd"), bare=bare) }}
{{ link.conveyor("R", dict(common, IN="iref", C="cr", D="dr"), bare=bare) }}
* the detector's sink is side A of the sink mirror, behind the study's probe
Vsink in sinkd 0
XMSD sinkd iref vbn 0 0 gw_link_sinks
{% if not bare %}
XFOLDS cd cr vbp vdd vdd gw_link_folds
XLOADS dd 0 dr 0 0 gw_link_loads
XDEC dd dr op om vdd 0 vbt gw_decision
{% endif %}
{{ link.subcircuits() }}
Ibias ibias 0 10u
XBIAS ibias vdd 0 vbn vbp vbl vbt gw_link_bias
