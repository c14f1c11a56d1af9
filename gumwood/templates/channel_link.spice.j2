{#
  the conveyor pair, its folded link and the decision stage of gw_channel; sizes come from
  gumwood.blocks.link.CHOSEN, the matched parts are the library's primitives (rendered into primitives), and every
  bias is mirrored from IBIAS, which gw_bandgap draws 10 uA out of.
  conveyor() also renders flat for the link study: suffix names the devices (XQ1D) and nets maps the ports.
#}
{% macro conveyor(suffix="", nets={}, bare=False) %}
{% set port = nets.get %}
{% set inner = suffix | lower %}
XQ1{{ suffix }} {{ port("C", "C") }} {{ port("VREF", "VREF") }} {{ port("IN", "IN") }} {{ port("VSS", "VSS") }} npn13G2 Nx={{ q1_nx }}
{% if not bare %}
{% for index in range(q2_instances) %}
XQ2{{ suffix }}_{{ index }} g{{ inner }} {{ port("C", "C") }} {{ port("VSS", "VSS") }} {{ port("VSS", "VSS") }} npn13G2 Nx=1
{% endfor %}
XML{{ suffix }} g{{ inner }} {{ port("VBL", "VBL") }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ boost_load.w }}u l={{ boost_load.l }}u ng={{ boost_load.ng }}
{% set well = port("C", "C") if common_gate.own_well | default(false) else port("VDD", "VDD") %}
XMC{{ suffix }} {{ port("D", "D") }} g{{ inner }} {{ port("C", "C") }} {{ well }} sg13_lv_pmos w={{ common_gate.w }}u l={{ common_gate.l }}u ng={{ common_gate.ng }}
* clamp: when the fold cuts off, g rises, and the inverter on g turns the clamp on
XMB{{ suffix }} k{{ inner }} g{{ inner }} {{ port("VSS", "VSS") }} {{ port("VSS", "VSS") }} sg13_lv_nmos w={{ clamp_driver.w }}u l={{ clamp_driver.l }}u ng=1
XMP{{ suffix }} k{{ inner }} g{{ inner }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ clamp_pullup.w }}u l={{ clamp_pullup.l }}u ng=1
{% if clamp_diode is defined %}
* a diode on k makes the clamp a mirror of the driver's current, so it carries what the pulse needs and lets go as
* soon as g falls
XMD{{ suffix }} k{{ inner }} k{{ inner }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ clamp_diode.w }}u l={{ clamp_diode.l }}u ng=1
{% endif %}
XMCL{{ suffix }} {{ port("C", "C") }} k{{ inner }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ clamp.w }}u l={{ clamp.l }}u ng={{ clamp.ng }}
{% if deep_clamp is defined %}
* deep clamp: an inverter that trips only with g near VDD, when the mirrored clamp can't hold C, carries the rest of
* a 1.25 mA input
XMBX{{ suffix }} x{{ inner }} g{{ inner }} {{ port("VSS", "VSS") }} {{ port("VSS", "VSS") }} sg13_lv_nmos w={{ deep_clamp_driver.w }}u l={{ deep_clamp_driver.l }}u ng=1
XMPX{{ suffix }} x{{ inner }} g{{ inner }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ deep_clamp_pullup.w }}u l={{ deep_clamp_pullup.l }}u ng=1
XMCX{{ suffix }} {{ port("C", "C") }} x{{ inner }} {{ port("VDD", "VDD") }} {{ port("VDD", "VDD") }} sg13_lv_pmos w={{ deep_clamp.w }}u l={{ deep_clamp.l }}u ng={{ deep_clamp.ng }}
{% endif %}
{% endif %}
{% endmacro %}

{% macro subcircuits() %}
{{ primitives }}

.subckt gw_conveyor_detector IN VREF C D VDD VSS VBL
{{ conveyor() }}
.ends gw_conveyor_detector

.subckt gw_conveyor_reference IN VREF C D VDD VSS VBL
{{ conveyor() }}
.ends gw_conveyor_reference

.subckt gw_link_bias IBIAS VDD VSS VBN VBP VBL VBT
* every diode is drawn in the finger of the devices it biases, so each copy carries its share of the diode's current
XMI IBIAS IBIAS VDD VDD sg13_lv_pmos w={{ bias_pmos.w }}u l={{ bias_pmos.l }}u ng={{ bias_pmos.ng | default(1) }}

* sinks: one sink finger, fed by a copy of IBIAS in bias_pmos's finger
XMIN VBN IBIAS VDD VDD sg13_lv_pmos w={{ bias_copy.w }}u l={{ bias_copy.l }}u ng={{ bias_copy.ng | default(1) }}
XMN VBN VBN VSS VSS sg13_lv_nmos w={{ sink.w / ratio }}u l={{ sink.l }}u ng={{ sink.ng // ratio }}

* fold sources, a fraction above the sinks
XMNF VBP VBN VSS VSS sg13_lv_nmos w={{ sink.w / ratio * fold_over_sink }}u l={{ sink.l }}u ng={{ sink.ng // ratio }}
XMFB VBP VBP VDD VDD sg13_lv_pmos w={{ fold.w / ratio }}u l={{ fold.l }}u ng={{ fold.ng // ratio }}

* boost loads and decision tails, a sink's diode current into each diode
{% for net, size in (("VBL", boost_bias), ("VBT", tail_bias)) %}
XMN{{ net }} {{ net }} VBN VSS VSS sg13_lv_nmos w={{ sink.w / ratio }}u l={{ sink.l }}u ng={{ sink.ng // ratio }}
XMD{{ net }} {{ net }} {{ net }} VDD VDD sg13_lv_pmos w={{ size.w }}u l={{ size.l }}u ng={{ size.ng | default(1) }}
{% endfor %}
.ends gw_link_bias

.subckt gw_decision DD DR OP OM VDD VSS VBT
{% set options = variant if variant is defined else {} %}
{% set diode_loaded = options.get("decision") == "diode_loaded" %}
* split tails, so the degeneration carries no bias current
XTAILS SD SR VBT VDD VDD gw_decision_tails
XRS SD SR VSS rppd w={{ degeneration.w }}u l={{ degeneration.l }}u
{% if options.get("peaking", not diode_loaded) %}
XCS SD SR cap_cmim w={{ peaking.w }}u l={{ peaking.l }}u
{% endif %}
XMP1 OP DD SD VDD sg13_lv_pmos w={{ pair.w }}u l={{ pair.l }}u ng={{ pair.ng }}
XMP2 OM DR SR VDD sg13_lv_pmos w={{ pair.w }}u l={{ pair.l }}u ng={{ pair.ng }}

{% if diode_loaded %}
* loads: the reference paper's diode loads M3, M6 beside the cross-coupled pair M4, M5 of k times their width, and
* nothing else, so shrinking the diodes makes the stage latch
{% else %}
* loads: resistors beside the reference paper's diode loads M3, M6 and cross-coupled pair M4, M5
XLOADS OP VSS OM VSS VSS gw_decision_loads
{% endif %}
{% if options.limiter is defined %}
{% set limiter = options.limiter %}
* limiter on the D difference: two PMOS diodes, one on each D node, share a tail of {{ limiter.tail }} 2/2 finger(s) of VBT,
* so the lower D node takes the tail's current and neither can fall far below the other
XLIMT SL VBT VDD VDD sg13_lv_pmos w={{ 2 * limiter.tail }}u l=2u ng={{ limiter.tail }}
XLIMD DD DD SL VDD sg13_lv_pmos w={{ limiter.w }}u l={{ limiter.l }}u ng=1
XLIMR DR DR SL VDD sg13_lv_pmos w={{ limiter.w }}u l={{ limiter.l }}u ng=1
{% endif %}
{% if options.ceiling is defined %}
* a ceiling on each D node: an NMOS diode that conducts only above the node's rest, so the clamp's hand-back can't
* lift a D node far over the other
XCEILD DD DD VSS VSS sg13_lv_nmos w={{ options.ceiling.w }}u l={{ options.ceiling.l }}u ng=1
XCEILR DR DR VSS VSS sg13_lv_nmos w={{ options.ceiling.w }}u l={{ options.ceiling.l }}u ng=1
{% endif %}
XM3 OP OP VSS VSS sg13_lv_nmos w={{ diode_load.w }}u l={{ diode_load.l }}u ng={{ diode_load.ng | default(1) }}
XM6 OM OM VSS VSS sg13_lv_nmos w={{ diode_load.w }}u l={{ diode_load.l }}u ng={{ diode_load.ng | default(1) }}
XM4 OP OM VSS VSS sg13_lv_nmos w={{ cross.w }}u l={{ cross.l }}u ng={{ cross.ng | default(1) }}
XM5 OM OP VSS VSS sg13_lv_nmos w={{ cross.w }}u l={{ cross.l }}u ng={{ cross.ng | default(1) }}
.ends gw_decision
{% endmacro %}
{# the link's instances, named as gw_channel's nets and probes need them #}
{% macro link() %}
XBIAS IBIAS VDD VSS VBN VBP VBL VBT gw_link_bias
XSINKS IN IREF VBN VSS VSS gw_link_sinks
XFOLDS CD CR VBP VDD VDD gw_link_folds
{% if collector_cap is defined %}
* a cap_cmim from each collector to VDD beside the small folds, which without it lose tailed 5 uA pulses at ss_hot
XCCD CD VDD cap_cmim w={{ collector_cap.w }}u l={{ collector_cap.l }}u
XCCR CR VDD cap_cmim w={{ collector_cap.w }}u l={{ collector_cap.l }}u
{% endif %}
XLOADS DD VSS DR VSS VSS gw_link_loads
XCD IN VREF CD DD VDD VSS VBL gw_conveyor_detector
XCR IREF VREF CR DR VDD VSS VBL gw_conveyor_reference
XDEC DD DR OP OM VDD VSS VBT gw_decision
{% endmacro %}
{% if not study %}
{{ subcircuits() }}

.subckt gw_link IN IREF VREF IBIAS OP OM DD DR VDD VSS
{{ link() }}
.ends gw_link
{% endif %}
