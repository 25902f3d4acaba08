* run at tt, 0.7 V, 25 C
.param vdd=0.7
.include cells.spice
.param slew=30p load=50f ramp='slew/0.8' start=100p second=700p
VDD vdd 0 {vdd}
.end
