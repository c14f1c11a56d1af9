{% import "channel.j2" as channel %}
{% set train = stimuli["alt125"] %}
* alt125: 125 uA and 5 uA pulses alternating at 500 MHz after 20 ns of quiet input; counted by gumwood.counting
{{ channel.fixture(input=train.pwl("in")) }}
{{ channel.train_control(train, power=True) }}
