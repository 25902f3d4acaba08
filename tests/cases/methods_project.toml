# The project of tests/methods.rs: R and L, four cells, fresh, two methods and the reference
[build]
flavours = ["R", "L"]
views = ["tt", "tt_eol_vth", "tt_eol_ids", "tt_eol_step"]
cells = ["INVx1", "NAND2xp5", "XNOR2xp5", "BUFx8"]
sample = "INVx1"

# as CI samples the real project: L fresh and in the reference view only
[ci.views]
R = ["tt", "tt_eol_vth", "tt_eol_ids", "tt_eol_step"]
L = ["tt", "tt_eol_step"]
