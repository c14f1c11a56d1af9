{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* pulse5u: sixteen 5 uA pulses at 500 MHz after 20 ns of quiet input; counted by gumwood.counting
{{ channel.fixture(input=train.pwl("in")) }}
{{ channel.train_control(train) }}
