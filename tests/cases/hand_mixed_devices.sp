* hand deck whose devices differ in fins
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
vd d 0 0.7
vg g 0 0.7
nfresh d g 0 0 nmos_lvt l=20n nfin=2
nshifted d g 0 0 nmos_lvt l=20n nfin=3
.end
