# Test workload for the cells command of scripts/recompute_shifts.py, with a temperature and age apart from
# [reference] of recompute_coefficients.toml

frequency = 1e9
slew = 40e-12
supply = 0.7
temperature = 85.0
age_years = 7.0
load = "grid middle"
