{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* pulse5u_margin: pulse5u at {{ corner }} with IREF raised from 2.5 uA by abs(mean) + 3 sigma of the threshold Monte
* Carlo there (benches/margin_5u.toml), so that a die at +3 sigma must still count every pulse (design review D1);
* counted by gumwood.counting
{{ channel.fixture(reference="%.4fu" % iref_ua, input=train.pwl("in")) }}
{{ channel.train_control(train) }}
