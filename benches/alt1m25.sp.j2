{% import "channel.j2" as channel %}
{% set train = stimuli["alt1m25"] %}
* alt1m25: 1.25 mA and 50 uA pulses alternating at 500 MHz after 20 ns of quiet input; counted by gumwood.counting
{{ channel.fixture(input=train.pwl("in")) }}
{{ channel.train_control(train) }}
