* second simulation: leakage of {cell} with every input low, settled by a long transient from rest
.temp {temp}
.include {models}
.include {netlist}
* the supply ramps up from zero and the state settles with no operating point solved
VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0
{sources}
X1 {ports} {cell}
.control
tran 100n 200u uic
let return = i(vss){input_current}
meas tran settled avg return from=100u to=200u
meas tran early avg return from=50u to=100u
echo "ubage settled $&settled"
echo "ubage early $&early"
.endc
.end
