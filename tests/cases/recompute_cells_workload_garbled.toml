# Test workload whose temperature is text

frequency = 1e9
slew = 40e-12
supply = 0.7
temperature = "hot"
age_years = 7.0
load = "grid middle"
