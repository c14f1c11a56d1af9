{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* pulse5u_iref: pulse5u with IREF set by the parameter iref (signoff sim --at iref=...), for the count margin search
* of gumwood.margin; counted by gumwood.counting
.param iref=2.5u
{{ channel.fixture(reference="{iref}", input=train.pwl("in")) }}
{{ channel.train_control(train) }}

* the reference current the run really used
.control
let iref_ua = @iref[dc] * 1e6
print iref_ua
.endc
