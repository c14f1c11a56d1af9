{% set current = "10u" %}
* npn_ratio: base-emitter voltage of the single unit less that of the eight, {{ current }} a side
Vdd vdd 0 {vdd}
I1 vdd c1 {{ current }}
I8 vdd c8 {{ current }}
X1 c1 c1 c8 c8 0 0 gw_npn_1x8

* thermal voltage at the simulation temperature
Bvt vt 0 V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
op
let dvbe = v(c1) - v(c8)
let dvbe_error_pct = 100 * (dvbe / (v(vt) * ln(8)) - 1)
print dvbe
print dvbe_error_pct
.endc
