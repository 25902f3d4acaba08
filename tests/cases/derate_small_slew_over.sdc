# Derate of the small test libraries with a slew limit just over the bound of the derate
set_units -time ps -capacitance fF
set_max_transition 160.1 [current_design]
set_timing_derate -late -cell_delay 1.080 [get_lib_cells {*/BUFx2_SMALL */INVx1_SMALL */NAND2xp5_SMALL */NAND3xp33_SMALL */XNOR2xp5_SMALL}]
