{% import "channel.j2" as channel %}
{% set train = stimuli["alt125"] %}
* alt125_wired: alt125 with the layout's wiring allowance on IN, DD, DR, OP and OM; counted by gumwood.counting
{{ channel.fixture(input=train.pwl("in"), wired=True) }}
{{ channel.train_control(train) }}
