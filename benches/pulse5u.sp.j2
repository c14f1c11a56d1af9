{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
{% set reference = reference | default(2.5e-6) %}
* pulse5u: sixteen 5 uA pulses at 500 MHz after 20 ns of quiet input; counted by gumwood.counting
{{ channel.fixture(reference="%g" % reference, input=train.pwl("in")) }}
{{ channel.train_control(train) }}
