{% import "bandgap.j2" as bandgap %}
* dc: IREF at 0.3 V on its pin, IBIAS at 0.6 V, the supply current with both outputs loaded, the VREF window against
* the channel's Q1, IREF at 0.1 and 0.6 V on its pin, and VREF over a supply sweep from 1.14 to 1.26 V
{{ bandgap.fixture() }}

.control
op
let iref_ua = -i(viref) * 1e6
let ibias_ua = -i(vibias) * 1e6
let supply_ua = (-i(vdd) - i(viref) - i(vibias)) * 1e6
let vref_window_v = v(vref) - v(vbe)
print iref_ua ibias_ua supply_ua vref_window_v

* IREF at both ends of its compliance, printed under one name
alter viref dc = 0.1
op
let iref_compliance_ua = -i(viref) * 1e6
print iref_compliance_ua
alter viref dc = 0.6
op
let iref_compliance_ua = -i(viref) * 1e6
print iref_compliance_ua
alter viref dc = 0.3

* line: VREF from 1.14 to 1.26 V of supply
dc vdd 1.14 1.26 0.01
let vref_line_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
print vref_line_mv
.endc
