{#
  gw_channel: the link of channel_link.spice.j2, two differential buffers, an output stage, the inverter chain to
  OUT, the VREF decoupling and the DR filter; every bias comes from IBIAS
#}
{% import "channel_link.spice.j2" as link with context %}
{{ link.subcircuits() }}

{% set size = comparator.buffer %}
{% if size.self_biased is defined %}
{% set device = size.self_biased %}
{% if device.nmos_pair is defined %}
* half of the reference paper's self-biased differential amplifier (its Figure 7): an NMOS and a PMOS pair on the
* same inputs, the PMOS tail from VDD and the NMOS tail to VSS both driven from B, the drains of the INP side; OUT,
* the drains of the INM side, rises with INP
.subckt gw_self_biased INP INM OUT VDD VSS
XMTP T B VDD VDD sg13_lv_pmos w={{ device.top.w }}u l={{ device.top.l }}u ng={{ device.top.ng | default(1) }}
XMP1 B INP T VDD sg13_lv_pmos w={{ device.pair.w }}u l={{ device.pair.l }}u ng={{ device.pair.ng | default(1) }}
XMP2 OUT INM T VDD sg13_lv_pmos w={{ device.pair.w }}u l={{ device.pair.l }}u ng={{ device.pair.ng | default(1) }}
XMN1 B INP S VSS sg13_lv_nmos w={{ device.nmos_pair.w }}u l={{ device.nmos_pair.l }}u ng={{ device.nmos_pair.ng | default(1) }}
XMN2 OUT INM S VSS sg13_lv_nmos w={{ device.nmos_pair.w }}u l={{ device.nmos_pair.l }}u ng={{ device.nmos_pair.ng | default(1) }}
XMTN S B VSS VSS sg13_lv_nmos w={{ device.bottom.w }}u l={{ device.bottom.l }}u ng={{ device.bottom.ng | default(1) }}
.ends gw_self_biased
{% else %}
* half of a self-biased buffer for a low input: PMOS pair, NMOS loads, and both tails on the bias node B, the
* drain of the pair's other side; OUT rises with INP
.subckt gw_self_biased INP INM OUT VDD VSS
XMTP T B VDD VDD sg13_lv_pmos w={{ device.top.w }}u l={{ device.top.l }}u ng={{ device.top.ng | default(1) }}
XM1 B INP T VDD sg13_lv_pmos w={{ device.pair.w }}u l={{ device.pair.l }}u ng={{ device.pair.ng | default(1) }}
XM2 OUT INM T VDD sg13_lv_pmos w={{ device.pair.w }}u l={{ device.pair.l }}u ng={{ device.pair.ng | default(1) }}
XM3 B B S VSS sg13_lv_nmos w={{ device.load.w }}u l={{ device.load.l }}u ng={{ device.load.ng | default(1) }}
XM4 OUT B S VSS sg13_lv_nmos w={{ device.load.w }}u l={{ device.load.l }}u ng={{ device.load.ng | default(1) }}
XMTN S B VSS VSS sg13_lv_nmos w={{ device.bottom.w }}u l={{ device.bottom.l }}u ng={{ device.bottom.ng | default(1) }}
.ends gw_self_biased
{% endif %}

* buffer: two self-biased halves, one for each output; OUTP rises with INP
.subckt gw_buffer INP INM OUTP OUTM VDD VSS VBT
XHP INP INM OUTP VDD VSS gw_self_biased
XHM INM INP OUTM VDD VSS gw_self_biased
.ends gw_buffer
{% else %}
* buffer: PMOS pair into an rppd pair; OUTP rises with INP
.subckt gw_buffer INP INM OUTP OUTM VDD VSS VBT
XMT P VBT VDD VDD sg13_lv_pmos w={{ 4 * size.tail }}u l=2u ng={{ 2 * size.tail }}
XM1 OUTP INM P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng={{ size.pair.ng }}
XM2 OUTM INP P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng={{ size.pair.ng }}
XLOADS OUTP VSS OUTM VSS VSS gw_buffer_loads
.ends gw_buffer
{% endif %}

{% set size = comparator.output %}
{% if size.self_biased | default(false) %}
* output stage: one more self-biased half in place of the PMOS pair and its mirror; OUT rises with INP
.subckt gw_output_stage INP INM OUT VDD VSS VBT
XH INP INM OUT VDD VSS gw_self_biased
.ends gw_output_stage
{% else %}
* output stage: PMOS pair into an NMOS mirror, whose diode sets OUT's balance near the first inverter's threshold;
* OUT rises with INP
.subckt gw_output_stage INP INM OUT VDD VSS VBT
XMT P VBT VDD VDD sg13_lv_pmos w={{ 4 * size.tail }}u l=2u ng={{ 2 * size.tail }}
XM1 X INP P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng={{ size.pair.ng }}
XM2 OUT INM P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng={{ size.pair.ng }}
XM3 X X VSS VSS sg13_lv_nmos w={{ size.mirror.w }}u l={{ size.mirror.l }}u ng=1
XM4 OUT X VSS VSS sg13_lv_nmos w={{ size.mirror.w }}u l={{ size.mirror.l }}u ng=1
.ends gw_output_stage
{% endif %}

.subckt gw_channel {{ ports | join(" ") }}
{{ link.link() }}

* buffers and output stage: OP rising through OM raises B3
XB1 OP OM B1P B1M VDD VSS VBT gw_buffer
XB2 B1P B1M B2P B2M VDD VSS VBT gw_buffer
XB3 B2P B2M B3 VDD VSS VBT gw_output_stage

* inverter chain
{% for size in comparator.inverters %}
{% set input = "B3" if loop.first else "I%d" % (loop.index - 1) %}
{% set output = "OUT" if loop.last else "I%d" % loop.index %}
XIN{{ loop.index }} {{ output }} {{ input }} VSS VSS sg13_lv_nmos w={{ size.n }}u l=0.13u ng=1
XIP{{ loop.index }} {{ output }} {{ input }} VDD VDD sg13_lv_pmos w={{ size.p }}u l=0.13u ng=1
{% endfor %}

XDECAP VREF VREF VSS gw_channel_decap

* the reference conveyor's D node filtered to VSS: it carries no pulse
XFILTER DR DR VSS gw_reference_filter
.ends gw_channel
