RC step response with a crossing that never happens
.temp 25
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 5n
.control
run
meas tran t50 when v(out)=0.5 rise=1
echo "ubage t50 $&t50"
meas tran t200 when v(out)=2 rise=1
echo "ubage t200 $&t200"
.endc
.end
