{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
{% set reference = reference | default(2.5e-6) %}
* pulse5u_wired: pulse5u with the layout's wiring allowance on IN, DD, DR, OP and OM; counted by gumwood.counting
{{ channel.fixture(reference="%g" % reference, input=train.pwl("in"), wired=True) }}
{{ channel.train_control(train) }}
