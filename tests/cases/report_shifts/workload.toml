# The declared workload, as in aging/workload.toml
frequency = 1e9
slew = 40e-12
supply = 0.7
temperature = 25.0
age_years = 10.0
load = "grid middle"
