{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* delay_wired: delay with the layout's wiring allowance on IN, DD, DR, OP and OM; for gumwood.delay
{{ channel.fixture(input=train.pwl("in"), wired=True) }}
{{ channel.path_control(train) }}
