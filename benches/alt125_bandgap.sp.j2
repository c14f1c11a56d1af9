{% import "channel.j2" as channel %}
{% set train = stimuli["alt125"] %}
* alt125_bandgap: alt125 with IBIAS drawn by gw_bandgap, whose value spans 9.17 to 11.72 uA over the corners, in
* place of the bench's 10 uA; counted by gumwood.counting
{{ channel.fixture(input=train.pwl("in"), bandgap_bias=True) }}
{{ channel.train_control(train) }}
