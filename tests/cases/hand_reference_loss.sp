* hand check: Idsat loss of pmos_rvt at the calibrated shift
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include shift.inc

* fresh
vdfresh dfresh 0 -0.7
vgfresh gfresh 0 -0.7
nfresh dfresh gfresh 0 0 pmos_rvt l=20n nfin=3

* shifted
vdshifted dshifted 0 -0.7
vgshifted gshifted 0 -0.7
nshifted dshifted gshifted 0 0 pmos_rvt l=20n nfin=3 delvtrand={-shift}

.control
op
let fresh = i(vdfresh)
let shifted = i(vdshifted)
echo "hand idsat_fresh $&fresh"
echo "hand idsat_shifted $&shifted"
.endc
.end
