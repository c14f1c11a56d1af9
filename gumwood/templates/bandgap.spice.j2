{#
  gw_bandgap: a current-mode (Banba) core on the 1:8 array, its current copied into the VBG branch and the NMOS
  outputs, a replica conveyor loop that holds VREF, and a start-up that senses the HBT branch's own current
#}
{{ primitives }}

.subckt gw_bandgap {{ ports | join(" ") }}
* core: Q1 and R2A on A, R1 into the eight units and R2B on B; the amplifier holds A and B equal
XARRAY A A C C VSS VSS gw_bandgap_array
XCTAT A VSS B VSS VSS gw_bandgap_ctat
XPTAT B M M C VSS gw_bandgap_ptat
XCORE A B PG VDD VDD gw_bandgap_core_copies

* core amplifier: NMOS pair, PG rises with B - A
XMA1 D1 B T VSS sg13_lv_nmos w={{ core_pair.w }}u l={{ core_pair.l }}u ng=1
XMA2 PG A T VSS sg13_lv_nmos w={{ core_pair.w }}u l={{ core_pair.l }}u ng=1
XML1 D1 D1 VDD VDD sg13_lv_pmos w={{ core_load.w }}u l={{ core_load.l }}u ng=1
XML2 PG D1 VDD VDD sg13_lv_pmos w={{ core_load.w }}u l={{ core_load.l }}u ng=1
XCC PG VDD cap_cmim w={{ compensation.w }}u l={{ compensation.l }}u

* copies of the core current: the NMOS diode N, and VBG over rppd in series with rhigh, whose tc cancels the
* rppd's; TAP, the replica's target, is a ratio of like resistors
XCOPY N VBG PG VDD VDD gw_bandgap_copies
XRH VBG V1 VSS rhigh w={{ rhigh.w }}u l={{ rhigh.l }}u
XVBG V1 TAP TAP VSS VSS gw_bandgap_vbg

* NMOS outputs and sinks, all on the diode N
XOUT N IBIAS N VSS VSS gw_bandgap_outputs
XSINK IREF T N VSS VSS gw_bandgap_sinks
XSTAND ER VREF N VSS VSS gw_bandgap_standing

* replica conveyor: base on VREF, emitter held at TAP
XQR VDD VREF ER VSS npn13G2 Nx=1

* VREF amplifier: a PMOS pair whose O1 falls as ER rises, a second stage into the diode G that the output device
* mirrors, so the output device's gate can reach VDD
XMVT VT PG VDD VDD sg13_lv_pmos w={{ 2 * core_pmos.w }}u l={{ core_pmos.l }}u ng=1
XMV1 E1 TAP VT VDD sg13_lv_pmos w={{ vref_pair.w }}u l={{ vref_pair.l }}u ng=1
XMV2 O1 ER VT VDD sg13_lv_pmos w={{ vref_pair.w }}u l={{ vref_pair.l }}u ng=1
XMVL1 E1 E1 VSS VSS sg13_lv_nmos w={{ vref_load.w }}u l={{ vref_load.l }}u ng=1
XMVL2 O1 E1 VSS VSS sg13_lv_nmos w={{ vref_load.w }}u l={{ vref_load.l }}u ng=1
XM3 G O1 VSS VSS sg13_lv_nmos w={{ 2 * vref_load.w }}u l={{ vref_load.l }}u ng=2
XMD G G VDD VDD sg13_lv_pmos w={{ output.w }}u l={{ output.l }}u ng=1
XMO VREF G VDD VDD sg13_lv_pmos w={{ output.w }}u l={{ output.l }}u ng=1

* reservoir: the dominant pole of the VREF loop
XMCR VSS VREF VSS VSS sg13_lv_nmos w={{ reservoir.w }}u l={{ reservoir.l }}u ng=10

* start-up: sense npn units on C carry a copy of the HBT branch's unit current, mirrored into Y against a weak
* pull-down; while Y is low the injectors feed A and the diode N
{% for index in range(sense_units) %}
XQS{{ index }} SD C VSS VSS npn13G2 Nx=1
{% endfor %}
XMSD SD SD VDD VDD sg13_lv_pmos w={{ sense_pmos.w }}u l={{ sense_pmos.l }}u ng=1
XMSC Y SD VDD VDD sg13_lv_pmos w={{ sense_pmos.w }}u l={{ sense_pmos.l }}u ng=1
XMSW Y VDD VSS VSS sg13_lv_nmos w={{ weak.w }}u l={{ weak.l }}u ng=1
XMIA A Y VDD VDD sg13_lv_pmos w={{ injector.w }}u l={{ injector.l }}u ng=1
XMIN N Y VDD VDD sg13_lv_pmos w={{ injector.w }}u l={{ injector.l }}u ng=1
.ends gw_bandgap
