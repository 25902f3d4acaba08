* ubage Id-Vg sweep of {model}, {fins} fins, {label}
.temp {temp}
.include {models}
.include {netlist}
VG g 0 0
VD d 0 {vds}
X1 d g 0 0 {cell}
.control
op
let weff = @n.x1.n1[weff]
let leff = @n.x1.n1[leff]
let vth = @n.x1.n1[vth]
echo "ubage weff $&weff"
echo "ubage leff $&leff"
echo "ubage vth $&vth"
dc vg 0 {gate_stop} {gate_step}
wrdata idvg.txt i(vd)
.endc
.end
