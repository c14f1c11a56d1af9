{% import "bandgap.j2" as bandgap %}
* load: a 20 uA step of VREF load current with a 100 ps edge at 1 us, with cvref from VREF to ground; the figure is
* the largest deviation of VREF from its value before the step within the 2 us after it
.param cvref=2p
{{ bandgap.fixture() }}
Cvref vref 0 {cvref}
Iload vref 0 pwl(0 0 1u 0 1.0001u 20u)

.control
tran 1n 3u 0 2n
meas tran vref_before find v(vref) at=0.999u
meas tran vref_high max v(vref) from=1u to=3u
meas tran vref_low min v(vref) from=1u to=3u
let vref_step_mv = max(abs(vref_high - vref_before), abs(vref_low - vref_before)) * 1e3
print vref_step_mv
.endc
