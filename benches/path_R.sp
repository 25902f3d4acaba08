* whole-path bench of the R cells: INVx1 to BUFx8 through eight stages
* slew 30 ps and load 50 fF: between grid points like every inner stage, and inside the derate's 160 ps bound
.param slew=30p load=50f ramp='slew/0.8' start=100p second=700p
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 'start' 0 'start+ramp' {vdd} 'second' {vdd} 'second+ramp' 0)

X1 vss vdd in n1 INVx1_ASAP7_75t_R
X2 vss vdd n1 vdd vdd n2 NAND3xp33_ASAP7_75t_R
X3 vss vdd n2 vdd vss vss n3 AOI22xp5_ASAP7_75t_R
X4 n3 vss vdd vss vdd n4 OAI21xp5_ASAP7_75t_R
X5 vss vdd vdd vss n4 n5 MAJIxp5_ASAP7_75t_R
X6 vss vdd n5 vdd n6 XNOR2xp5_ASAP7_75t_R
X7 vss vdd n6 vdd n7 NAND2xp5_ASAP7_75t_R
X8 vss vdd n7 out BUFx8_ASAP7_75t_R
CLOAD out 0 'load'

.control
tran 0.1p 1300p 0 0.25p
let half = v(vdd)[0] / 2
meas tran ngspice_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran ngspice_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
let rise_ps = ngspice_rise * 1e12
let fall_ps = ngspice_fall * 1e12
echo "ngspice_rise_ps = $&rise_ps"
echo "ngspice_fall_ps = $&fall_ps"
.endc
.end
