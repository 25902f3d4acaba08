* hand check: Idsat loss of nmos_lvt at the method-2 shift, and the same loss through ids0mult
.temp 25
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include shift.inc

* fresh
vdfresh dfresh 0 0.7
vgfresh gfresh 0 0.7
nfresh dfresh gfresh 0 0 nmos_lvt l=20n nfin=2

* shifted
vdshifted dshifted 0 0.7
vgshifted gshifted 0 0.7
nshifted dshifted gshifted 0 0 nmos_lvt l=20n nfin=2 delvtrand={-shift}

* scaled current
vdscaled dscaled 0 0.7
vgscaled gscaled 0 0.7
nscaled dscaled gscaled 0 0 nmos_lvt l=20n nfin=2 ids0mult={ids0mult}

.control
op
* a source's current runs from its plus node through it, so an n-type drain current reads negative
let fresh = -i(vdfresh)
let shifted = -i(vdshifted)
let scaled = -i(vdscaled)
echo "hand idsat_fresh $&fresh"
echo "hand idsat_shifted $&shifted"
echo "hand idsat_ids0mult $&scaled"
.endc
.end
