Operating point with no solution
* The source drives 1 mA into the resistor while the node is below 0.5 V and nothing above it, so the
* node is at 1 V if it is low and at 0 V if it is high. Newton, gmin and source stepping all fail.
.temp 25
r1 n 0 1k
b1 0 n i=(v(n) < 0.5) ? 1m : 0
.control
op
echo "ubage vn $&v(n)"
.endc
.end
