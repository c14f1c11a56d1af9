{% import "channel.j2" as channel %}
{% set sequence = stimuli["lone"] %}
* lone: ten lone pulses from 5 uA to 1.25 mA, evenly spaced in log amplitude, a peak every 10 ns, first Gaussian of
* 300 ps FWHM, then with a 600 ps exponential fall, then with a 10 % undershoot; counted by gumwood.counting, with
* the forward VBC of every npn13G2 for gumwood.vbc
{{ channel.fixture(input=sequence.pwl("in")) }}
{{ channel.train_control(sequence, vbc=True) }}
