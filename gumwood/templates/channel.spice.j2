{#
  gw_channel: the link of channel_link.spice.j2, two self-biased differential buffers, the inverter chain to OUT and
  the VREF decoupling; every bias comes from IBIAS
#}
{% import "channel_link.spice.j2" as link with context %}
{{ link.subcircuits() }}

* self-biased differential buffer with a PMOS pair, for inputs near the decision stage's 0.3 V; OUT rises with INP
.subckt gw_buffer_p INP INM OUT VDD VSS
{% set size = comparator.first %}
XMT P X VDD VDD sg13_lv_pmos w={{ size.tail.w }}u l={{ size.tail.l }}u ng=2
XM1 X INP P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng=1
XM2 OUT INM P VDD sg13_lv_pmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng=1
XM3 X X N VSS sg13_lv_nmos w={{ size.load.w }}u l={{ size.load.l }}u ng=1
XM4 OUT X N VSS sg13_lv_nmos w={{ size.load.w }}u l={{ size.load.l }}u ng=1
XMS N X VSS VSS sg13_lv_nmos w={{ size.sink.w }}u l={{ size.sink.l }}u ng=1
.ends gw_buffer_p

* self-biased differential buffer with an NMOS pair; OUT rises with INP
.subckt gw_buffer_n INP INM OUT VDD VSS
{% set size = comparator.second %}
XMT P X VDD VDD sg13_lv_pmos w={{ size.tail.w }}u l={{ size.tail.l }}u ng=2
XM3 X X P VDD sg13_lv_pmos w={{ size.load.w }}u l={{ size.load.l }}u ng=1
XM4 OUT X P VDD sg13_lv_pmos w={{ size.load.w }}u l={{ size.load.l }}u ng=1
XM1 X INP N VSS sg13_lv_nmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng=1
XM2 OUT INM N VSS sg13_lv_nmos w={{ size.pair.w }}u l={{ size.pair.l }}u ng=1
XMS N X VSS VSS sg13_lv_nmos w={{ size.sink.w }}u l={{ size.sink.l }}u ng=1
.ends gw_buffer_n

.subckt gw_channel {{ ports | join(" ") }}
{{ link.link() }}

* buffers: OP rising through OM raises B2
XB1P OP OM B1P VDD VSS gw_buffer_p
XB1M OM OP B1M VDD VSS gw_buffer_p
XB2 B1P B1M B2 VDD VSS gw_buffer_n

* inverter chain

{% for size in comparator.inverters %}
{% set input = "B2" if loop.first else "I%d" % (loop.index - 1) %}
{% set output = "OUT" if loop.last else "I%d" % loop.index %}
XIN{{ loop.index }} {{ output }} {{ input }} VSS VSS sg13_lv_nmos w={{ size.n }}u l=0.13u ng=1
XIP{{ loop.index }} {{ output }} {{ input }} VDD VDD sg13_lv_pmos w={{ size.p }}u l=0.13u ng=1
{% endfor %}

XDECAP VREF VREF VSS gw_channel_decap
.ends gw_channel
