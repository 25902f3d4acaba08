# Test calibration with absolute prefactors, for the unit tests of scripts/recompute_shifts.py
# coefficients_sha256 is the SHA-256 of recompute_coefficients.toml and must follow every edit of that file

[calibration]
coefficients_sha256 = "bef3610311d45bd297a7ae8fcdbc249a0ca5a340a0ca23dfccfe2a5f0b867198"
bisected_shift = 0.03
scale = 0.05
one_shot_shift = 0.031
stepped_shift = 0.03
stepped_interface = 0.018
stepped_oxide = 0.012
loss_at_bisected = 0.1
iii_zero = true

[nbti]
TIT0 = 2.0
TOT0 = 3.0e-3

[pbti]
TIT0 = 1.0
TOT0 = 1.5e-3

[hci.nmos]
THCI1 = 1.0e-12
THCI2 = 4.0e-14

[hci.pmos]
THCI1 = 3.0e-13
THCI2 = 1.2e-14

[method2]
model = "nmos_lvt"
fins = 2
shift = 0.03
loss = 0.1
ids0mult = 0.9
