{% import "channel.j2" as channel %}
{% set sequence = stimuli["lone"] %}
* vbc_lone: forward VBC of every npn13G2 of both conveyors on the lone sequence; for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.vbc_control(sequence) }}
