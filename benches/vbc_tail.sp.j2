{% import "channel.j2" as channel %}
{% set sequence = stimuli["tail"] %}
* vbc_tail: forward VBC of every npn13G2 of both conveyors on the tail sequence; for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.vbc_control(sequence) }}
