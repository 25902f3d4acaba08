* BUFx8_ASAP7_75t_R output transition at the workload load and at the middle of its own grid
.temp 25
.include {models}
.include {netlist}
.param cl=2.88f
VDD vdd 0 0.7
VSS vss 0 0
VA a 0 pulse(0 0.7 10p 20p 20p 480p 1000p)
X1 vss vdd a y BUFx8_ASAP7_75t_R
CL y 0 'cl'
.control
foreach load 2.88f 46.08f
alterparam cl = $load
reset
tran 0.1p 1010p
meas tran fall trig v(y) val=0.63 fall=1 targ v(y) val=0.07 fall=1
meas tran rise trig v(y) val=0.07 rise=1 targ v(y) val=0.63 rise=1
echo "load $load output fall $&fall rise $&rise"
end
.endc
.end
