{% import "channel.j2" as channel %}
{% set sequence = stimuli["random_%d" % seed] %}
* random_{{ seed }}: {{ sequence.pulses() | length }} Gaussian pulses of 300 ps FWHM drawn with seed {{ seed }}, log-uniform in amplitude
* from 5 uA to 1.25 mA, peaks at least 1.2 ns apart; counted by gumwood.counting
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.train_control(sequence) }}
