# Test coefficient set for tests/hand_decks.py, which reads [reference] alone

[reference]
model = "pmos_rvt"
fins = 3
length = 20e-9
temperature = 25.0
vgs = -0.7
vds = 0.0
idsat_bias = 0.7
idsat_loss = 0.10
age_years = 10.0
