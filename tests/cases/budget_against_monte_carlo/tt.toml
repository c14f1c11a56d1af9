# the threshold budget's sum in squares and the Monte Carlo's sigma of the samples that switch, both in uA, from
# make decision-study at 9f87580 (doc/reports/decision_study.rst), copied from build/decision/results.json
corner = "tt"
budget = 1.034
monte_carlo_sigma = 1.033
samples = 196
