{% import "channel.j2" as channel %}
* rin: input resistance at zero input from the operating point, from VT/IC of Q1, and from an AC run at 10 MHz
{{ channel.fixture(input="Iin in 0 dc 0 ac 1") }}
Bvt vt 0 V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
save all @q.xdut.xcd.xq1.qnpn13g2[ic]
ac lin 1 10meg 10meg
let rin_ac_ohm = mag(v(in))
print rin_ac_ohm

* a microampere either side of zero input
dc Iin -1u 1u 1u
let rin_op_ohm = (v(in)[0] - v(in)[2]) / 2u
let vt_over_ic_ohm = v(vt)[1] / @q.xdut.xcd.xq1.qnpn13g2[ic][1]
print rin_op_ohm
print vt_over_ic_ohm

* the largest disagreement of the three, in percent of VT/IC
let disagreement = vector(3)
let disagreement[0] = abs(ac1.rin_ac_ohm - rin_op_ohm) / vt_over_ic_ohm
let disagreement[1] = abs(ac1.rin_ac_ohm - vt_over_ic_ohm) / vt_over_ic_ohm
let disagreement[2] = abs(rin_op_ohm - vt_over_ic_ohm) / vt_over_ic_ohm
let rin_agreement_pct = 100 * vecmax(disagreement)
print rin_agreement_pct
.endc
