# coefficients_sha256 is the SHA-256 of hand_coefficients.toml and must follow every edit of that file

[calibration]
coefficients_sha256 = "7ed9eb5da60d5c73c24a6934720dc670a2ae034ade69678bc09eca5afdf76c64"
bisected_shift = 0.03168
stepped_shift = 0.03168

[method2]
model = "nmos_lvt"
fins = 2
shift = 0.032
loss = 0.0732624
ids0mult = 0.9267376
