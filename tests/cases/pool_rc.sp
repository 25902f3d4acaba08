RC step response for the pool tests
* t50 is R C ln 2 (0.693 ns for 1k and 1p)
.temp 25
vin in 0 pwl(0 0 1p 1)
r1 in out {resistance}
c1 out 0 1p
.tran {step} 5n 0 {step}
.control
run
meas tran t50 when v(out)=0.5 rise=1
echo "ubage t50 $&t50"
meas tran vend find v(out) at=5n
echo "ubage vend $&vend"
wrdata wave.txt v(out)
.endc
.end
