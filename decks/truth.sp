* ubage truth table and leakage of {cell}
.temp {temp}
.include {models}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
{sources}
X1 {ports} {cell}
.control
{vectors}
.endc
.end
