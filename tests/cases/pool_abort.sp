Transient that ngspice aborts at 1 ns
* Once vin falls, i(b1) = v(a)^2 + 1 has no solution. The deck still prints
* its measurement afterwards, so only the abort itself can flag the run.
.temp 25
vin in 0 pulse(1 0 1n 10p 10p 10n 20n)
b1 a 0 i=v(a)^2+1-v(in)*1e3
c1 a 0 1f
.tran 1p 5n
.control
run
echo "ubage x 1"
.endc
.end
