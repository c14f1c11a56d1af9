{% import "channel.j2" as channel %}
{% set reference = reference | default(2.5e-6) %}
* threshold: input current at which OUT first rises in a DC sweep from 0 to 12 uA, less the reference
{{ channel.fixture(reference="%g" % reference) }}

.control
dc Iin 0 12u 0.02u
let half = 0.5 * v(vdd)
meas dc switch when v(out)=half rise=1
let error_ua = (switch - {{ "%g" % reference }}) * 1e6
print error_ua
.endc
