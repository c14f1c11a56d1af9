{# the channel's testbench: supply, VREF, the reference block's current sinks, detector and output loads #}
{# wiring allowance: IN to VSS and to IREF, and each compared node of the link and decision stage to VSS #}
{% set WIRING = [("in", "in", "0", "10f"), ("in_iref", "in", "iref", "2.5f"), ("dd", "xdut.dd", "0", "5f"),
                 ("dr", "xdut.dr", "0", "5f"), ("op", "xdut.op", "0", "5f"), ("om", "xdut.om", "0", "5f")] %}
{% macro fixture(reference="2.5u", input="Iin in 0 0", wired=False, bandgap_bias=False, bias="10u") %}
Vdd vdd 0 {vdd}

* VREF as the reference block holds it: Vbe of an npn13G2 of Nx = 4 at 100 uA, plus 0.27 V
Ivbe vdd vbe 100u
XQVBE vbe vbe 0 0 npn13G2 Nx=4
Evref vref offset vbe 0 1
Voffset offset 0 0.27

* gw_bandgap draws IREF and IBIAS out of the channel
Iref iref 0 {{ reference }}
{% if bandgap_bias %}

* IBIAS drawn by gw_bandgap itself, at the corner's own value; its VREF carries the channel's 2 pF and its IREF sits
* at 0.3 V, as its dc bench holds them
XREF vdd 0 vref_bg iref_bg ibias vbg gw_bandgap
Cvref_bg vref_bg 0 2p
Viref_bg iref_bg 0 0.3
{% else %}
Ibias ibias 0 {{ bias }}
{% endif %}

* detector and pad, and the counter's input
Cin in 0 0.3p
{{ input }}
Cout out 0 20f

XDUT vdd 0 in iref vref ibias out gw_channel
{% if wired %}

* the layout's wiring allowance, on the channel's own nets
{% for name, net, far, value in WIRING %}
Cwire_{{ name }} {{ net }} {{ far }} {{ value }}
{% endfor %}
{% endif %}
{% endmacro %}

{# a 2 ps step cap keeps the 300 ps pulses' edges to within a few ps of their count #}
{% macro train_control(train, step_cap="2p", power=False, vbc=False) %}
.control
tran 10p {{ "%.4g" % train.stop() }} 0 {{ step_cap }}
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
{% if vbc %}

* forward VBC of every npn13G2 of both conveyors over the same run, for gumwood.vbc
{{ vbc_write() }}
{% endif %}
{% if power %}

* mean supply power over the sixteen periods of the train
let supply_w = -i(vdd) * v(vdd)
meas tran power_w avg supply_w from={{ "%.4g" % train.quiet }} to={{ "%.4g" % (train.quiet + train.amplitudes | length * train.spacing) }}
let power_mw = power_w * 1e3
print power_mw
{% endif %}
.endc
{% endmacro %}

{# forward VBC of every npn13G2 of both conveyors, a column each named after its device #}
{% set CONVEYORS = [("xcd", "xdut.cd", "xdut.xcd.g"), ("xcr", "xdut.cr", "xdut.xcr.g")] %}
{% macro vbc_saved() -%}
v(vref){% for _, collector, inner in CONVEYORS %} v({{ collector }}) v({{ inner }}){% endfor %}
{%- endmacro %}
{% macro vbc_write(file="vbc.txt") %}
set wr_singlescale
set wr_vecnames
{% for conveyor, collector, inner in CONVEYORS %}
let vbc_{{ conveyor }}_xq1 = v(vref) - v({{ collector }})
let vbc_{{ conveyor }}_xq2_0 = v({{ collector }}) - v({{ inner }})
let vbc_{{ conveyor }}_xq2_1 = v({{ collector }}) - v({{ inner }})
{% endfor %}
wrdata {{ file }}
{%- for conveyor, _, _ in CONVEYORS %} vbc_{{ conveyor }}_xq1 vbc_{{ conveyor }}_xq2_0 vbc_{{ conveyor }}_xq2_1{% endfor %}

{% endmacro %}

{# a sequence with only the conveyors' nodes kept, for gumwood.vbc #}
{% macro vbc_control(sequence, step_cap="2p") %}
.control
save {{ vbc_saved() }}
tran 10p {{ "%.4g" % sequence.stop() }} 0 {{ step_cap }}
{{ vbc_write() }}
.endc
{% endmacro %}

{# every node of the decision path on a train, for gumwood.delay; before it, the input node's admittance at rest
   gives VT/IC of Q1 and the capacitance on IN. Below about 100 MHz the admittance carries a slow part that adds up
   to several hundred fF at 1 MHz, so the capacitance is read at 300 MHz, on the flat stretch below the input pole #}
{% set PATH = ["xdut.dd", "xdut.dr", "xdut.op", "xdut.om", "xdut.b1p", "xdut.b1m", "xdut.b2p", "xdut.b2m", "xdut.b3",
               "out"] %}
{% macro path_control(train, step_cap="2p", frequency=300e6) %}
* an AC probe on IN, zero in the transient, and VT at the run's temperature
Iprobe in 0 dc 0 ac 1
Bvt vt 0 V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
save v(in) v(vt){% for node in PATH %} v({{ node }}){% endfor %} @q.xdut.xcd.xq1.qnpn13g2[ic] @iin[current]

* input pole at rest: VT/IC of Q1 times the capacitance the admittance of IN shows
op
let rin_vt_ohm = v(vt) / @q.xdut.xcd.xq1.qnpn13g2[ic]
print rin_vt_ohm
ac lin 1 {{ "%g" % frequency }} {{ "%g" % frequency }}
let admittance = -1 / v(in)
let rin_ac_ohm = 1 / real(admittance)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * {{ "%g" % frequency }})
let input_pole_op_ps = op1.rin_vt_ohm * cin_ff * 1e-3
print rin_ac_ohm cin_ff input_pole_op_ps

tran 10p {{ "%.4g" % train.stop() }} 0 {{ step_cap }}
set wr_singlescale
set wr_vecnames
let input = @iin[current]
let collector = @q.xdut.xcd.xq1.qnpn13g2[ic]
wrdata path.txt input collector{% for node in PATH %} v({{ node }}){% endfor %}

.endc
{% endmacro %}
