{% import "channel.j2" as channel %}
{% set sequence = stimuli["tail"] %}
* tail: detector pulses with a 150 ps rise and an exponential fall of 200 ps, 400 ps and 1 ns, at 125 uA and 1.25 mA
* each followed by 5 uA, then 125 uA and 5 uA alternating at 500 MHz with a 400 ps fall; counted by gumwood.counting, with
* the forward VBC of every npn13G2 for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.train_control(sequence, vbc=True) }}
