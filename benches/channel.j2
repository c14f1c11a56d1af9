{# the channel's testbench: supply, VREF, the reference block's current sinks, detector and output loads #}
{# wiring allowance: IN to VSS and to IREF, and each compared node of the link and decision stage to VSS #}
{% set WIRING = [("in", "in", "0", "10f"), ("in_iref", "in", "iref", "2.5f"), ("dd", "xdut.dd", "0", "5f"),
                 ("dr", "xdut.dr", "0", "5f"), ("op", "xdut.op", "0", "5f"), ("om", "xdut.om", "0", "5f")] %}
{% macro fixture(reference="2.5u", input="Iin in 0 0", wired=False) %}
Vdd vdd 0 {vdd}

* VREF as the reference block holds it: Vbe of an npn13G2 of Nx = 4 at 100 uA, plus 0.27 V
Ivbe vdd vbe 100u
XQVBE vbe vbe 0 0 npn13G2 Nx=4
Evref vref offset vbe 0 1
Voffset offset 0 0.27

* gw_bandgap draws IREF and IBIAS out of the channel
Iref iref 0 {{ reference }}
Ibias ibias 0 10u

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
{% macro train_control(train, step_cap="2p", power=False) %}
.control
tran 10p {{ "%.4g" % train.stop() }} 0 {{ step_cap }}
set wr_singlescale
set wr_vecnames
wrdata out.txt v(out)
{% if power %}

* mean supply power over the sixteen periods of the train
let supply_w = -i(vdd) * v(vdd)
meas tran power_w avg supply_w from={{ "%.4g" % train.quiet }} to={{ "%.4g" % (train.quiet + train.amplitudes | length * train.spacing) }}
let power_mw = power_w * 1e3
print power_mw
{% endif %}
.endc
{% endmacro %}
