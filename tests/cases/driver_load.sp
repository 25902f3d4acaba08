* {driver} driven by a {slew} ps ramp into {what}
.temp {temp}
.include {models}
.include {driver_netlist}
{load_include}
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 {t1} 0 {t1_end} {vdd} {t2} {vdd} {t2_end} 0)
XD {driver_ports} {driver}
{load}
.control
tran {max_step} {stop} 0 {max_step}
meas tran pin_fall trig v(in) val={in_mid} rise=1 targ v(pin) val={fall_threshold} fall=1
meas tran pin_rise trig v(in) val={in_mid} fall=1 targ v(pin) val={rise_threshold} rise=1
echo "ubage pin_fall $&pin_fall"
echo "ubage pin_rise $&pin_rise"
.endc
.end
