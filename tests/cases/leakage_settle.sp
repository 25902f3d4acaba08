* second simulation: leakage of {cell} in one input state, settled by a long transient from rest
.temp {temp}
.include {models}
.include {netlist}
* the supply and the inputs ramp up from zero and the state settles with no operating point solved
VDD vdd 0 pwl(0 0 1n {vdd})
VSS vss 0 0
* the bias of the truth deck, which ramps with the supply: without it the transient of
* NAND2x2_ASAP7_75t_R with both inputs low had not ended after twenty minutes, and drawn from the start
* it stopped AOI221x1_ASAP7_75t_R with every input high at 0.32 ns with a timestep too small
IBIAS vdd 0 pwl(0 0 1n 100n)
{sources}
X1 {ports} {cell}
.control
tran 100n 200u uic
let power = (i(vss){input_current}) * {vdd}{input_power}
meas tran settled avg power from=100u to=200u
meas tran early avg power from=50u to=100u
echo "ubage settled $&settled"
echo "ubage early $&early"
.endc
.end
