# The project of tests/derate.rs: one flavour, three cells, the two views the derate compares
[build]
flavours = ["R"]
views = ["tt", "tt_eol_step"]
cells = ["INVx1", "NAND2xp5", "XNOR2xp5"]
sample = "INVx1"
