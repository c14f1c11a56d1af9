{% set current = "10u" %}
* mirror_ratio: output current of the NMOS 1:4 mirror over its {{ current }} input, output at the input's voltage
Vdd vdd 0 {vdd}
Iin vdd d1 {{ current }}
X1 d1 d2 d1 0 0 gw_nmirror_1x4

* the output follows the diode's voltage; the sense source reads its current
Eout held 0 d1 0 1
Vsense held d2 0

.control
op
let ratio = i(Vsense) / {{ current }}
let error_pct = 100 * (ratio / 4 - 1)
print v(d1)
print ratio
print error_pct
.endc
