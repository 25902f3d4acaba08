* ubage delay of {cell}, {pin} to {output}, side state {state}, input slew {slew} ps
.temp {temp}
.include {models}
.include {netlist}
.param load=0 t2=1n
VDD vdd 0 {vdd}
VSS vss 0 0
V{pin} {pin} 0 pwl(0 0 {t1} 0 {t1_end} {vdd} 't2' {vdd} 't2+{ramp_fall}' 0)
{sources}
X1 {ports} {cell}
CLOAD {output} 0 'load'
.control
{loads}
.endc
.end
