# the chosen variant of the decision path study (diode loaded 4): the threshold budget's sum in squares and the Monte
# Carlo's sigma of the samples that switch, both in uA, from studies/decision.py --variant diode_loaded_4 at 3d6bd62
# (doc/reports/decision_study.rst), copied from build/decision/diode_loaded_4/results.json
corner = "tt"
budget = 1.738
monte_carlo_sigma = 1.569
samples = 188
