[calibration]
bisected_shift = 0.03168
stepped_shift = 0.031 68

[method2
model = "nmos_lvt"
