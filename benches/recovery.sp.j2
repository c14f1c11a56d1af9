{% import "channel.j2" as channel %}
{% set sequence = stimuli["recovery"] %}
* recovery: a pulse of each amplitude from 5 uA to 1.25 mA, each followed 2 ns later by a 5 uA pulse, a pair every
* 8 ns; counted by gumwood.counting, with
* the forward VBC of every npn13G2 for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.train_control(sequence, vbc=True) }}
