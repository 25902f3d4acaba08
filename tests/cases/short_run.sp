* run at tt, 0.7 V, 25 C
.param vdd=0.7
.include cells.spice
.param slew=20p ramp='slew/0.8' start=20p second=270p wire=0.2f buffer_wire=2f
.option klu
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 'start' 0 'start+ramp' {vdd} 'second' {vdd} 'second+ramp' 0)
X1D vss vdd in a1 INVx1_ASAP7_75t_R
X1 vss vdd a1 vdd y1 NAND2xp5_ASAP7_75t_R
X1L1 vss vdd y1 z1_1 INVx1_ASAP7_75t_R
C1 y1 0 'wire'
X2D vss vdd in a2 INVx1_ASAP7_75t_R
X2 vss vdd a2 vdd vss vss y2 AOI22xp5_ASAP7_75t_R
X2L1 vss vdd y2 z2_1 INVx1_ASAP7_75t_R
C2 y2 0 'wire'
X3D vss vdd in a3 INVx1_ASAP7_75t_R
X3 vss vdd a3 vdd vdd vss y3 AOI22xp5_ASAP7_75t_R
X3L1 vss vdd y3 z3_1 INVx1_ASAP7_75t_R
C3 y3 0 'wire'
X4D vss vdd in a4 INVx1_ASAP7_75t_R
X4 vss vdd a4 vdd y4 XNOR2xp5_ASAP7_75t_R
X4L1 vss vdd y4 z4_1 INVx1_ASAP7_75t_R
C4 y4 0 'wire'
.control
tran 0.5p 520p 0 0.5p
.endc
.end
