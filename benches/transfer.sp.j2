{% import "channel.j2" as channel %}
* transfer: collector current of the detector's Q1 against a DC input from 0 to 1.25 mA in 25 uA steps
{{ channel.fixture() }}

.control
save all @q.xdut.xcd.xq1.qnpn13g2[ic]
dc Iin 0 1.25m 25u
let collector = @q.xdut.xcd.xq1.qnpn13g2[ic]
let steps = length(collector) - 1
let step = vector(length(collector))
let line = collector[0] + (collector[steps] - collector[0]) * step / steps
let deviation = abs(collector - line)
let nonlinearity_pct = 100 * vecmax(deviation) / abs(collector[steps] - collector[0])
print nonlinearity_pct
.endc
