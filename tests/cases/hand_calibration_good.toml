[calibration]
bisected_shift = 0.03168
stepped_shift = 0.03168

[method2]
model = "nmos_lvt"
fins = 2
shift = 0.032
loss = 0.0732624
ids0mult = 0.9267376
