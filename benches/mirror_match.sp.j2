{% set current = "100u" %}
* mirror_match: the sink mirror's output current over its {{ current }} input, output held at the input's voltage,
* drawn AB over BA (gw_nsink_1x1) and as one ABBA row (gw_nsink_1x1_row)
Vdd vdd 0 {vdd}

Iin1 vdd a1 {{ current }}
X1 a1 b1 a1 0 0 gw_nsink_1x1
Eout1 held1 0 a1 0 1
Vsense1 held1 b1 0

Iin2 vdd a2 {{ current }}
X2 a2 b2 a2 0 0 gw_nsink_1x1_row
Eout2 held2 0 a2 0 1
Vsense2 held2 b2 0

.control
op
let error_pct = 100 * (i(Vsense1) / {{ current }} - 1)
let row_error_pct = 100 * (i(Vsense2) / {{ current }} - 1)
print v(a1) v(a2)
print error_pct
print row_error_pct
.endc
