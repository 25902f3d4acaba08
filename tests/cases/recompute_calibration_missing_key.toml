# Test calibration with THCI2 missing from [hci.pmos]

[calibration]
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

[method2]
model = "nmos_lvt"
fins = 2
shift = 0.03
loss = 0.1
ids0mult = 0.9
