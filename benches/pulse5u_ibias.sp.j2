{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* pulse5u_ibias: pulse5u with IBIAS set by the parameter ibias (signoff sim --at ibias=...), for the range of IBIAS
* over which the channel counts; counted by gumwood.counting
.param ibias=10u
{{ channel.fixture(input=train.pwl("in"), bias="{ibias}") }}
{{ channel.train_control(train) }}
