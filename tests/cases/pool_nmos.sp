Single nmos_rvt pulling down a resistive load
.temp 25
.include {model}
vdd vdd 0 0.7
vin in 0 pulse(0 0.7 10p 20p 20p 180p 400p)
rload vdd out 20k
cload out 0 {load}
nmos1 out in 0 0 nmos_rvt l=20n nfin=3
.tran 0.1p 2000p
.control
run
meas tran tfall trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1
echo "ubage tfall $&tfall"
meas tran vmin min v(out)
echo "ubage vmin $&vmin"
.endc
.end
