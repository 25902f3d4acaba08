# A slew bound between the grid points 40 and 160 ps of the test libraries
[derate]
max_slew_ps = 100
fresh = "tt"
reference = "tt_eol_step"
