# Derate of the small test libraries and of a cell that no library has
set_units -time ps -capacitance fF
set_max_transition 160 [current_design]
set_timing_derate -late -cell_delay 1.080 [get_lib_cells {*/BUFx2_SMALL */INVx1_SMALL */NAND2xp5_SMALL */NAND3xp33_SMALL */XNOR2xp5_SMALL}]
set_timing_derate -late -cell_delay 1.090 [get_lib_cells {*/AND2x2_SMALL}]
