# Test coefficient set for scripts/recompute_shifts.py, with values apart from aging/coefficients.toml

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
shift_bracket = 0.2
shift_steps = 30
scale_bracket = [1.0, 2.0]
scale_steps = 30

[extrapolation]
steps = 6
first = 1e-4
year_seconds = 3.15576e7

[nbti]
TIT0 = 0.6
TITTD = 0.08
TITCE = 1.5
TITFD = 2.0e-9
NIT = 0.25
TOT0 = 0.4
TOTFD = 5.0e7
TOTTD = 1.2e10
TOTDD = 0.5
TOTDE = 1.0
NOT = 0.2
TTD0 = 0.9
TDCD = 0.5

[pbti]
TIT0 = 0.5
TITTD = 0.12
TITCE = 1.2
TITFD = 1.0e-9
NIT = 0.22
TOT0 = 0.5
TOTFD = 8.0e7
TOTTD = 1.0e10
TOTDD = 0.4
TOTDE = 1.0
NOT = 0.18
TTD0 = 0.9
TDCD = 0.7

[hci.nmos]
TDLT = 0.5
TDLE = 1.0
THCI1 = 1.0e-12
TDCE = 1.0
TDII = 1.0
THCI2 = 1.0e-15
TDVD = 3.0
TDID = 1.5
HN = 0.45

[hci.pmos]
TDLT = 0.0
TDLE = 1.0
THCI1 = 3.0e-13
TDCE = 1.0
TDII = 1.0
THCI2 = 3.0e-16
TDVD = 2.5
TDID = 1.2
HN = 0.4
