* ubage truth table and leakage of {cell}
.temp {temp}
.include {models}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {ports} {cell}
* The supply current is read where it returns, through VSS and the input drivers. In a state whose
* output is high the VDD branch runs through PMOS with microvolts across them, and the solver's
* tolerances leave it uncertain by tens of percent, while the return current agrees across solver paths
* and with a long transient settle.
.control
{vectors}
.endc
.end
