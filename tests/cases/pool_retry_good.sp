Retry deck that runs cleanly
.temp 25
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1f
.tran 1p 2n
.control
run
echo "ubage x 2"
.endc
.end
