# a configuration with one flavour's short benches at two corners, for tests/test_short_report.py
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "tt_eol_step"
process = "tt"
vdd = 0.7
temp = 25

[[bench]]
name = "path_R"
deck = "benches/path_R.sp"

[[bench]]
name = "short_R_light"
deck = "benches/short_R_light.sp"

[[bench]]
name = "short_R_heavy"
deck = "benches/short_R_heavy.sp"
