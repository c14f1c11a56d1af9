{% import "channel.j2" as channel %}
{% set train = stimuli["pulse5u"] %}
* delay: the 5 uA train with every node of the decision path written out, and the input pole at rest; for
* gumwood.delay
{{ channel.fixture(input=train.pwl("in")) }}
{{ channel.path_control(train) }}
