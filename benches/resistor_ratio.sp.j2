{% set current = "10u" %}
* resistor_ratio: the four-segment side of the rppd 1:4 pair over the one-segment side, {{ current }} through each
Vdd vdd 0 {vdd}
IA vdd a1 {{ current }}
IB vdd b1 {{ current }}
X1 a1 0 b1 0 0 gw_rppd_1x4

.control
op
let r_a = v(a1) / {{ current }}
let r_b = v(b1) / {{ current }}
let error_pct = 100 * (r_b / r_a / 4 - 1)
print r_a
print r_b
print error_pct
.endc
