* ubage delay of {cell}, {pin} to {output}, side state {state}, input slew {slew} ps
.temp {temp}
.include {models}
.include {netlist}
.param load=0 t2=1n
VDD vdd 0 {vdd}
VSS vss 0 0
* Each input edge is split in four by collinear corners. ngspice restarts its step at every corner, and
* without them a step capped by the output slew could span most of a 10 ps edge, where some runs stopped
* with a timestep too small.
V{pin} {pin} 0 pwl(0 0 {t1} 0 {rise_1} {level_1} {rise_2} {level_2} {rise_3} {level_3} {t1_end} {vdd}
+ 't2' {vdd} 't2+{fall_1}' {level_3} 't2+{fall_2}' {level_2} 't2+{fall_3}' {level_1} 't2+{ramp_fall}' 0)
{sources}
X1 {ports} {cell}
* the load's current is read through VLOAD, so that the internal charge is integrated on its own
VLOAD {output} {output}_load 0
CLOAD {output}_load 0 'load'
.control
{loads}
.endc
.end
