RC with an instance of an undefined subcircuit
.temp 25
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
x1 out 0 nosuchcell
.tran 1p 5n
.control
run
meas tran t50 when v(out)=0.5 rise=1
echo "ubage t50 $&t50"
.endc
.end
