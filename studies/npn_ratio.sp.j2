* npn_ratio study: {{ unit }} units, 1:8, {{ current }} a side, {{ corner.name }}
.lib {{ models }}/cornerHBT.lib hbt_{{ corner.hbt }}
.option seed=1
.temp {{ corner.temp }}
I1 0 c1 {{ current }}
I8 0 c8 {{ current }}
{% if forced %}
* bases follow the collectors from sources of their own, so each collector carries the whole current
E1 b1 0 c1 0 1
E8 b8 0 c8 0 1
{% endif %}
XQ1 c1 {{ "b1" if forced else "c1" }} 0 0 {{ unit }}
{% for index in range(8) %}
XQ8_{{ index }} c8 {{ "b8" if forced else "c8" }} 0 0 {{ unit }}
{% endfor %}
Bvt vt 0 V = 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.control
set num_threads=1
op
let dvbe_error_pct = 100 * ((v(c1) - v(c8)) / (v(vt) * ln(8)) - 1)
print dvbe_error_pct
.endc
.end
