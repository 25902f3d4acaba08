* ubage Idsat loss of {model}, {fins} fins, L = {length}, {label}
.temp {temp}
.include {models}
.include {fresh_netlist}
.include {aged_netlist}
VG g 0 {gate}
VDF df 0 {drain}
VDA da 0 {drain}
XF df g 0 0 {fresh_cell}
XA da g 0 0 {aged_cell}
.control
op
let fresh = i(vdf)
let aged = i(vda)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata idsat.txt fresh aged
.endc
.end
