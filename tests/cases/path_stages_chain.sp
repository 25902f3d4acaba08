* two ideal stages: an inverter 10 ps late, then a buffer 20 ps late whose gain of 2 halves the slew
.param slew=30p load=50f ramp='slew/0.8' start=100p second=700p
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 'start' 0 'start+ramp' {vdd} 'second' {vdd} 'second+ramp' 0)

X1 vdd in n1 DELAYINV
X2 vdd n1 out DELAYBUF
CLOAD out 0 'load'

* A matched lossless line delays its input exactly, and the behavioural source sets the stage's gain.
* The line's impedance is high, so that the input pin draws the charge of its capacitor alone.
.subckt DELAYINV vdd a y
CIN a 0 0.5f
T1 a 0 d 0 z0=1g td=10p
RT d 0 1g
B1 y 0 v = v(vdd) - v(d)
.ends

.subckt DELAYBUF vdd a y
CIN a 0 0.25f
T1 a 0 d 0 z0=1g td=20p
RT d 0 1g
B1 y 0 v = max(0, min(v(vdd), 2 * v(d) - v(vdd) / 2))
.ends

.control
tran 0.1p 1300p 0 0.25p
.endc
.end
