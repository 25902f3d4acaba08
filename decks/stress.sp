* ubage stress transient of {cell}, {label}
.temp {temp}
.include {models}
.include {netlist}
{sources}
X1 {nets} {cell}
.save {saved}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step} {stop} {start}
wrdata stress.txt {vectors}
.endc
.end
