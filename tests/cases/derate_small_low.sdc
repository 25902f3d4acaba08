# A derate below the aged library's ratio of 1.06
set_units -time ps -capacitance fF
set_max_transition 160 [current_design]
set_timing_derate -late -cell_delay 1.020 [get_lib_cells {*/BUFx2_SMALL */INVx1_SMALL */NAND2xp5_SMALL */NAND3xp33_SMALL */XNOR2xp5_SMALL}]
