* ubage truth table and leakage of {cell}
.temp {temp}
.include {models}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
* a bias from VDD to ground, outside the cell, so that the branch current of VDD passes ngspice's test
{bias}
* The solve that follows gmin stepping, with gmin taken away, needs more than ngspice's 100 iterations
* in some states (about 205 in AND5x2_ASAP7_75t_R with only B high).
.option itl1=300
{sources}
X1 {ports} {cell}
* The supply current is read where it returns, through VSS and the input drivers. In a state whose
* output is high the VDD branch runs through PMOS with microvolts across them, and the solver's
* tolerances leave it uncertain by tens of percent, while the return current through the off NMOS
* agrees across solver paths and with a long transient settle.
.control
{vectors}
.endc
.end
