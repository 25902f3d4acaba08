* ubage direct delay of {cell} ({view} netlist), {pin} {input_edge} to {output} {output_edge}, side state {state}, input slew {slew} ps, load {load_text}
.temp {temp}
.include {models}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
* one straight ramp, rail to rail, held on both sides
V{pin} {pin} 0 pwl(0 {from} {start} {from} {end} {to})
{sources}
X1 {ports} {cell}
CLOAD {output} 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran delay trig v({pin}) val={input_mid} {input_edge}=1 targ v({output}) val={output_mid} {output_edge}=1
meas tran before find v({output}) at={start}
meas tran after find v({output}) at={last}
echo "ubage delay $&delay"
echo "ubage before $&before"
echo "ubage after $&after"
.endc
.end
