* ubage input capacitance of {cell} pin {pin}, side state {state}, input slew {slew} ps
.temp {temp}
.include {models}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
V{pin} {pin} 0 pwl(0 0 {t1} 0 {t1_cross} {rise_cross} {t1_end} {vdd} {t2} {vdd} {t2_cross} {fall_cross} {t2_end} 0)
{sources}
X1 {ports} {cell}
CLOAD {output} 0 {load}
.control
tran {max_step} {stop} 0 {max_step}
meas tran charge_rise integ i(v{pin}) from={t1} to={t1_cross}
meas tran charge_fall integ i(v{pin}) from={t2} to={t2_cross}
echo "ubage charge_rise $&charge_rise"
echo "ubage charge_fall $&charge_fall"
.endc
.end
