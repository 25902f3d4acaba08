# Test workload without its age_years key

frequency = 1e9
slew = 40e-12
supply = 0.7
temperature = 85.0
load = "grid middle"
