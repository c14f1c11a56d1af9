{% import "bandgap.j2" as bandgap %}
* tempco: VBG over a temperature sweep from -40 to 125 C at the corner's supply and process; the box-method drift
* is the spread of VBG over its mean and the 165 C span
{{ bandgap.fixture() }}

.control
dc temp -40 125 5
let vbg_mean = mean(v(vbg))
let drift_ppm_per_c = (vecmax(v(vbg)) - vecmin(v(vbg))) / vbg_mean / 165 * 1e6
print vbg_mean drift_ppm_per_c
.endc
