* ubage impact-ionisation probe of {model}, {fins} fins, |Vgs| = |Vds| = {bias} V
.temp {temp}
.include {models}
.include {netlist}
VG g 0 {gate}
VD d 0 {gate}
X1 d g 0 0 {cell}
.control
op
let iii = @n.x1.n1[iii]
let ids = @n.x1.n1[ids]
echo "ubage iii $&iii"
echo "ubage ids $&ids"
.endc
.end
