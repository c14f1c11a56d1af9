{% import "channel.j2" as channel %}
{% set sequence = stimuli["recovery"] %}
* vbc_recovery: forward VBC of every npn13G2 of both conveyors on the recovery sequence; for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.vbc_control(sequence) }}
