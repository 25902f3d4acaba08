* written by scripts/short_paths.py: two-stage timed paths of the L cells, light load
* a 20 ps ramp into INVx1 and the cell under test, every timing group and side state of benches/short_L.tsv
.param slew=20p ramp='slew/0.8' start=20p second=270p wire=0.2f buffer_wire=2f
.option klu
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 0 'start' 0 'start+ramp' {vdd} 'second' {vdd} 'second+ramp' 0)

* path 1: AOI22xp5 A1, A2=1 B1=0 B2=0
X1D vss vdd in a1 INVx1_ASAP7_75t_L
X1 vss vdd a1 vdd vss vss y1 AOI22xp5_ASAP7_75t_L
X1L1 vss vdd y1 z1_1 INVx1_ASAP7_75t_L
C1 y1 0 'wire'

* path 2: AOI22xp5 A1, A2=1 B1=0 B2=1
X2D vss vdd in a2 INVx1_ASAP7_75t_L
X2 vss vdd a2 vdd vdd vss y2 AOI22xp5_ASAP7_75t_L
X2L1 vss vdd y2 z2_1 INVx1_ASAP7_75t_L
C2 y2 0 'wire'

* path 3: AOI22xp5 A1, A2=1 B1=1 B2=0
X3D vss vdd in a3 INVx1_ASAP7_75t_L
X3 vss vdd a3 vdd vss vdd y3 AOI22xp5_ASAP7_75t_L
X3L1 vss vdd y3 z3_1 INVx1_ASAP7_75t_L
C3 y3 0 'wire'

* path 4: AOI22xp5 A2, A1=1 B1=0 B2=0
X4D vss vdd in a4 INVx1_ASAP7_75t_L
X4 vss vdd vdd a4 vss vss y4 AOI22xp5_ASAP7_75t_L
X4L1 vss vdd y4 z4_1 INVx1_ASAP7_75t_L
C4 y4 0 'wire'

* path 5: AOI22xp5 A2, A1=1 B1=0 B2=1
X5D vss vdd in a5 INVx1_ASAP7_75t_L
X5 vss vdd vdd a5 vdd vss y5 AOI22xp5_ASAP7_75t_L
X5L1 vss vdd y5 z5_1 INVx1_ASAP7_75t_L
C5 y5 0 'wire'

* path 6: AOI22xp5 A2, A1=1 B1=1 B2=0
X6D vss vdd in a6 INVx1_ASAP7_75t_L
X6 vss vdd vdd a6 vss vdd y6 AOI22xp5_ASAP7_75t_L
X6L1 vss vdd y6 z6_1 INVx1_ASAP7_75t_L
C6 y6 0 'wire'

* path 7: AOI22xp5 B1, A1=0 A2=0 B2=1
X7D vss vdd in a7 INVx1_ASAP7_75t_L
X7 vss vdd vss vss vdd a7 y7 AOI22xp5_ASAP7_75t_L
X7L1 vss vdd y7 z7_1 INVx1_ASAP7_75t_L
C7 y7 0 'wire'

* path 8: AOI22xp5 B1, A1=0 A2=1 B2=1
X8D vss vdd in a8 INVx1_ASAP7_75t_L
X8 vss vdd vss vdd vdd a8 y8 AOI22xp5_ASAP7_75t_L
X8L1 vss vdd y8 z8_1 INVx1_ASAP7_75t_L
C8 y8 0 'wire'

* path 9: AOI22xp5 B1, A1=1 A2=0 B2=1
X9D vss vdd in a9 INVx1_ASAP7_75t_L
X9 vss vdd vdd vss vdd a9 y9 AOI22xp5_ASAP7_75t_L
X9L1 vss vdd y9 z9_1 INVx1_ASAP7_75t_L
C9 y9 0 'wire'

* path 10: AOI22xp5 B2, A1=0 A2=0 B1=1
X10D vss vdd in a10 INVx1_ASAP7_75t_L
X10 vss vdd vss vss a10 vdd y10 AOI22xp5_ASAP7_75t_L
X10L1 vss vdd y10 z10_1 INVx1_ASAP7_75t_L
C10 y10 0 'wire'

* path 11: AOI22xp5 B2, A1=0 A2=1 B1=1
X11D vss vdd in a11 INVx1_ASAP7_75t_L
X11 vss vdd vss vdd a11 vdd y11 AOI22xp5_ASAP7_75t_L
X11L1 vss vdd y11 z11_1 INVx1_ASAP7_75t_L
C11 y11 0 'wire'

* path 12: AOI22xp5 B2, A1=1 A2=0 B1=1
X12D vss vdd in a12 INVx1_ASAP7_75t_L
X12 vss vdd vdd vss a12 vdd y12 AOI22xp5_ASAP7_75t_L
X12L1 vss vdd y12 z12_1 INVx1_ASAP7_75t_L
C12 y12 0 'wire'

* path 13: OAI21xp5 A1, A2=0 B=1
X13D vss vdd in a13 INVx1_ASAP7_75t_L
X13 a13 vss vdd vss vdd y13 OAI21xp5_ASAP7_75t_L
X13L1 vss vdd y13 z13_1 INVx1_ASAP7_75t_L
C13 y13 0 'wire'

* path 14: OAI21xp5 A2, A1=0 B=1
X14D vss vdd in a14 INVx1_ASAP7_75t_L
X14 vss vss vdd a14 vdd y14 OAI21xp5_ASAP7_75t_L
X14L1 vss vdd y14 z14_1 INVx1_ASAP7_75t_L
C14 y14 0 'wire'

* path 15: OAI21xp5 B, A1=0 A2=1
X15D vss vdd in a15 INVx1_ASAP7_75t_L
X15 vss vss vdd vdd a15 y15 OAI21xp5_ASAP7_75t_L
X15L1 vss vdd y15 z15_1 INVx1_ASAP7_75t_L
C15 y15 0 'wire'

* path 16: OAI21xp5 B, A1=1 A2=0
X16D vss vdd in a16 INVx1_ASAP7_75t_L
X16 vdd vss vdd vss a16 y16 OAI21xp5_ASAP7_75t_L
X16L1 vss vdd y16 z16_1 INVx1_ASAP7_75t_L
C16 y16 0 'wire'

* path 17: OAI21xp5 B, A1=1 A2=1
X17D vss vdd in a17 INVx1_ASAP7_75t_L
X17 vdd vss vdd vdd a17 y17 OAI21xp5_ASAP7_75t_L
X17L1 vss vdd y17 z17_1 INVx1_ASAP7_75t_L
C17 y17 0 'wire'

* path 18: MAJIxp5 A, B=0 C=1
X18D vss vdd in a18 INVx1_ASAP7_75t_L
X18 vss vdd vss vdd a18 y18 MAJIxp5_ASAP7_75t_L
X18L1 vss vdd y18 z18_1 INVx1_ASAP7_75t_L
C18 y18 0 'wire'

* path 19: MAJIxp5 A, B=1 C=0
X19D vss vdd in a19 INVx1_ASAP7_75t_L
X19 vss vdd vdd vss a19 y19 MAJIxp5_ASAP7_75t_L
X19L1 vss vdd y19 z19_1 INVx1_ASAP7_75t_L
C19 y19 0 'wire'

* path 20: MAJIxp5 B, A=0 C=1
X20D vss vdd in a20 INVx1_ASAP7_75t_L
X20 vss vdd a20 vdd vss y20 MAJIxp5_ASAP7_75t_L
X20L1 vss vdd y20 z20_1 INVx1_ASAP7_75t_L
C20 y20 0 'wire'

* path 21: MAJIxp5 B, A=1 C=0
X21D vss vdd in a21 INVx1_ASAP7_75t_L
X21 vss vdd a21 vss vdd y21 MAJIxp5_ASAP7_75t_L
X21L1 vss vdd y21 z21_1 INVx1_ASAP7_75t_L
C21 y21 0 'wire'

* path 22: MAJIxp5 C, A=0 B=1
X22D vss vdd in a22 INVx1_ASAP7_75t_L
X22 vss vdd vdd a22 vss y22 MAJIxp5_ASAP7_75t_L
X22L1 vss vdd y22 z22_1 INVx1_ASAP7_75t_L
C22 y22 0 'wire'

* path 23: MAJIxp5 C, A=1 B=0
X23D vss vdd in a23 INVx1_ASAP7_75t_L
X23 vss vdd vss a23 vdd y23 MAJIxp5_ASAP7_75t_L
X23L1 vss vdd y23 z23_1 INVx1_ASAP7_75t_L
C23 y23 0 'wire'

* path 24: XNOR2xp5 A when B, B=1
X24D vss vdd in a24 INVx1_ASAP7_75t_L
X24 vss vdd a24 vdd y24 XNOR2xp5_ASAP7_75t_L
X24L1 vss vdd y24 z24_1 INVx1_ASAP7_75t_L
C24 y24 0 'wire'

* path 25: XNOR2xp5 A when !B, B=0
X25D vss vdd in a25 INVx1_ASAP7_75t_L
X25 vss vdd a25 vss y25 XNOR2xp5_ASAP7_75t_L
X25L1 vss vdd y25 z25_1 INVx1_ASAP7_75t_L
C25 y25 0 'wire'

* path 26: XNOR2xp5 B when A, A=1
X26D vss vdd in a26 INVx1_ASAP7_75t_L
X26 vss vdd vdd a26 y26 XNOR2xp5_ASAP7_75t_L
X26L1 vss vdd y26 z26_1 INVx1_ASAP7_75t_L
C26 y26 0 'wire'

* path 27: XNOR2xp5 B when !A, A=0
X27D vss vdd in a27 INVx1_ASAP7_75t_L
X27 vss vdd vss a27 y27 XNOR2xp5_ASAP7_75t_L
X27L1 vss vdd y27 z27_1 INVx1_ASAP7_75t_L
C27 y27 0 'wire'

* path 28: NAND3xp33 A, B=1 C=1
X28D vss vdd in a28 INVx1_ASAP7_75t_L
X28 vss vdd a28 vdd vdd y28 NAND3xp33_ASAP7_75t_L
X28L1 vss vdd y28 z28_1 INVx1_ASAP7_75t_L
C28 y28 0 'wire'

* path 29: NAND3xp33 B, A=1 C=1
X29D vss vdd in a29 INVx1_ASAP7_75t_L
X29 vss vdd vdd a29 vdd y29 NAND3xp33_ASAP7_75t_L
X29L1 vss vdd y29 z29_1 INVx1_ASAP7_75t_L
C29 y29 0 'wire'

* path 30: NAND3xp33 C, A=1 B=1
X30D vss vdd in a30 INVx1_ASAP7_75t_L
X30 vss vdd vdd vdd a30 y30 NAND3xp33_ASAP7_75t_L
X30L1 vss vdd y30 z30_1 INVx1_ASAP7_75t_L
C30 y30 0 'wire'

* path 31: BUFx8 A, -
X31D vss vdd in a31 INVx1_ASAP7_75t_L
X31 vss vdd a31 y31 BUFx8_ASAP7_75t_L
X31L1 vss vdd y31 z31_1 INVx1_ASAP7_75t_L
X31L2 vss vdd y31 z31_2 INVx1_ASAP7_75t_L
X31L3 vss vdd y31 z31_3 INVx1_ASAP7_75t_L
X31L4 vss vdd y31 z31_4 INVx1_ASAP7_75t_L
C31 y31 0 'buffer_wire'

* path 32: INVx1 A, -
X32D vss vdd in a32 INVx1_ASAP7_75t_L
X32 vss vdd a32 y32 INVx1_ASAP7_75t_L
X32L1 vss vdd y32 z32_1 INVx1_ASAP7_75t_L
C32 y32 0 'wire'

* path 33: NAND2xp5 A, B=1
X33D vss vdd in a33 INVx1_ASAP7_75t_L
X33 vss vdd a33 vdd y33 NAND2xp5_ASAP7_75t_L
X33L1 vss vdd y33 z33_1 INVx1_ASAP7_75t_L
C33 y33 0 'wire'

* path 34: NAND2xp5 B, A=1
X34D vss vdd in a34 INVx1_ASAP7_75t_L
X34 vss vdd vdd a34 y34 NAND2xp5_ASAP7_75t_L
X34L1 vss vdd y34 z34_1 INVx1_ASAP7_75t_L
C34 y34 0 'wire'

.control
tran 0.5p 520p 0 0.5p
let half = v(vdd)[0] / 2
meas tran path1_rise trig v(in) val=$&half rise=1 targ v(y1) val=$&half rise=1
meas tran path1_fall trig v(in) val=$&half fall=1 targ v(y1) val=$&half fall=1
meas tran path1_before_rise find v(y1) at=20p
meas tran path1_before_fall find v(y1) at=270p
meas tran path1_end find v(y1) at=519.9p
meas tran path2_rise trig v(in) val=$&half rise=1 targ v(y2) val=$&half rise=1
meas tran path2_fall trig v(in) val=$&half fall=1 targ v(y2) val=$&half fall=1
meas tran path2_before_rise find v(y2) at=20p
meas tran path2_before_fall find v(y2) at=270p
meas tran path2_end find v(y2) at=519.9p
meas tran path3_rise trig v(in) val=$&half rise=1 targ v(y3) val=$&half rise=1
meas tran path3_fall trig v(in) val=$&half fall=1 targ v(y3) val=$&half fall=1
meas tran path3_before_rise find v(y3) at=20p
meas tran path3_before_fall find v(y3) at=270p
meas tran path3_end find v(y3) at=519.9p
meas tran path4_rise trig v(in) val=$&half rise=1 targ v(y4) val=$&half rise=1
meas tran path4_fall trig v(in) val=$&half fall=1 targ v(y4) val=$&half fall=1
meas tran path4_before_rise find v(y4) at=20p
meas tran path4_before_fall find v(y4) at=270p
meas tran path4_end find v(y4) at=519.9p
meas tran path5_rise trig v(in) val=$&half rise=1 targ v(y5) val=$&half rise=1
meas tran path5_fall trig v(in) val=$&half fall=1 targ v(y5) val=$&half fall=1
meas tran path5_before_rise find v(y5) at=20p
meas tran path5_before_fall find v(y5) at=270p
meas tran path5_end find v(y5) at=519.9p
meas tran path6_rise trig v(in) val=$&half rise=1 targ v(y6) val=$&half rise=1
meas tran path6_fall trig v(in) val=$&half fall=1 targ v(y6) val=$&half fall=1
meas tran path6_before_rise find v(y6) at=20p
meas tran path6_before_fall find v(y6) at=270p
meas tran path6_end find v(y6) at=519.9p
meas tran path7_rise trig v(in) val=$&half rise=1 targ v(y7) val=$&half rise=1
meas tran path7_fall trig v(in) val=$&half fall=1 targ v(y7) val=$&half fall=1
meas tran path7_before_rise find v(y7) at=20p
meas tran path7_before_fall find v(y7) at=270p
meas tran path7_end find v(y7) at=519.9p
meas tran path8_rise trig v(in) val=$&half rise=1 targ v(y8) val=$&half rise=1
meas tran path8_fall trig v(in) val=$&half fall=1 targ v(y8) val=$&half fall=1
meas tran path8_before_rise find v(y8) at=20p
meas tran path8_before_fall find v(y8) at=270p
meas tran path8_end find v(y8) at=519.9p
meas tran path9_rise trig v(in) val=$&half rise=1 targ v(y9) val=$&half rise=1
meas tran path9_fall trig v(in) val=$&half fall=1 targ v(y9) val=$&half fall=1
meas tran path9_before_rise find v(y9) at=20p
meas tran path9_before_fall find v(y9) at=270p
meas tran path9_end find v(y9) at=519.9p
meas tran path10_rise trig v(in) val=$&half rise=1 targ v(y10) val=$&half rise=1
meas tran path10_fall trig v(in) val=$&half fall=1 targ v(y10) val=$&half fall=1
meas tran path10_before_rise find v(y10) at=20p
meas tran path10_before_fall find v(y10) at=270p
meas tran path10_end find v(y10) at=519.9p
meas tran path11_rise trig v(in) val=$&half rise=1 targ v(y11) val=$&half rise=1
meas tran path11_fall trig v(in) val=$&half fall=1 targ v(y11) val=$&half fall=1
meas tran path11_before_rise find v(y11) at=20p
meas tran path11_before_fall find v(y11) at=270p
meas tran path11_end find v(y11) at=519.9p
meas tran path12_rise trig v(in) val=$&half rise=1 targ v(y12) val=$&half rise=1
meas tran path12_fall trig v(in) val=$&half fall=1 targ v(y12) val=$&half fall=1
meas tran path12_before_rise find v(y12) at=20p
meas tran path12_before_fall find v(y12) at=270p
meas tran path12_end find v(y12) at=519.9p
meas tran path13_rise trig v(in) val=$&half rise=1 targ v(y13) val=$&half rise=1
meas tran path13_fall trig v(in) val=$&half fall=1 targ v(y13) val=$&half fall=1
meas tran path13_before_rise find v(y13) at=20p
meas tran path13_before_fall find v(y13) at=270p
meas tran path13_end find v(y13) at=519.9p
meas tran path14_rise trig v(in) val=$&half rise=1 targ v(y14) val=$&half rise=1
meas tran path14_fall trig v(in) val=$&half fall=1 targ v(y14) val=$&half fall=1
meas tran path14_before_rise find v(y14) at=20p
meas tran path14_before_fall find v(y14) at=270p
meas tran path14_end find v(y14) at=519.9p
meas tran path15_rise trig v(in) val=$&half rise=1 targ v(y15) val=$&half rise=1
meas tran path15_fall trig v(in) val=$&half fall=1 targ v(y15) val=$&half fall=1
meas tran path15_before_rise find v(y15) at=20p
meas tran path15_before_fall find v(y15) at=270p
meas tran path15_end find v(y15) at=519.9p
meas tran path16_rise trig v(in) val=$&half rise=1 targ v(y16) val=$&half rise=1
meas tran path16_fall trig v(in) val=$&half fall=1 targ v(y16) val=$&half fall=1
meas tran path16_before_rise find v(y16) at=20p
meas tran path16_before_fall find v(y16) at=270p
meas tran path16_end find v(y16) at=519.9p
meas tran path17_rise trig v(in) val=$&half rise=1 targ v(y17) val=$&half rise=1
meas tran path17_fall trig v(in) val=$&half fall=1 targ v(y17) val=$&half fall=1
meas tran path17_before_rise find v(y17) at=20p
meas tran path17_before_fall find v(y17) at=270p
meas tran path17_end find v(y17) at=519.9p
meas tran path18_rise trig v(in) val=$&half rise=1 targ v(y18) val=$&half rise=1
meas tran path18_fall trig v(in) val=$&half fall=1 targ v(y18) val=$&half fall=1
meas tran path18_before_rise find v(y18) at=20p
meas tran path18_before_fall find v(y18) at=270p
meas tran path18_end find v(y18) at=519.9p
meas tran path19_rise trig v(in) val=$&half rise=1 targ v(y19) val=$&half rise=1
meas tran path19_fall trig v(in) val=$&half fall=1 targ v(y19) val=$&half fall=1
meas tran path19_before_rise find v(y19) at=20p
meas tran path19_before_fall find v(y19) at=270p
meas tran path19_end find v(y19) at=519.9p
meas tran path20_rise trig v(in) val=$&half rise=1 targ v(y20) val=$&half rise=1
meas tran path20_fall trig v(in) val=$&half fall=1 targ v(y20) val=$&half fall=1
meas tran path20_before_rise find v(y20) at=20p
meas tran path20_before_fall find v(y20) at=270p
meas tran path20_end find v(y20) at=519.9p
meas tran path21_rise trig v(in) val=$&half rise=1 targ v(y21) val=$&half rise=1
meas tran path21_fall trig v(in) val=$&half fall=1 targ v(y21) val=$&half fall=1
meas tran path21_before_rise find v(y21) at=20p
meas tran path21_before_fall find v(y21) at=270p
meas tran path21_end find v(y21) at=519.9p
meas tran path22_rise trig v(in) val=$&half rise=1 targ v(y22) val=$&half rise=1
meas tran path22_fall trig v(in) val=$&half fall=1 targ v(y22) val=$&half fall=1
meas tran path22_before_rise find v(y22) at=20p
meas tran path22_before_fall find v(y22) at=270p
meas tran path22_end find v(y22) at=519.9p
meas tran path23_rise trig v(in) val=$&half rise=1 targ v(y23) val=$&half rise=1
meas tran path23_fall trig v(in) val=$&half fall=1 targ v(y23) val=$&half fall=1
meas tran path23_before_rise find v(y23) at=20p
meas tran path23_before_fall find v(y23) at=270p
meas tran path23_end find v(y23) at=519.9p
meas tran path24_rise trig v(in) val=$&half rise=1 targ v(y24) val=$&half fall=1
meas tran path24_fall trig v(in) val=$&half fall=1 targ v(y24) val=$&half rise=1
meas tran path24_before_rise find v(y24) at=20p
meas tran path24_before_fall find v(y24) at=270p
meas tran path24_end find v(y24) at=519.9p
meas tran path25_rise trig v(in) val=$&half rise=1 targ v(y25) val=$&half rise=1
meas tran path25_fall trig v(in) val=$&half fall=1 targ v(y25) val=$&half fall=1
meas tran path25_before_rise find v(y25) at=20p
meas tran path25_before_fall find v(y25) at=270p
meas tran path25_end find v(y25) at=519.9p
meas tran path26_rise trig v(in) val=$&half rise=1 targ v(y26) val=$&half fall=1
meas tran path26_fall trig v(in) val=$&half fall=1 targ v(y26) val=$&half rise=1
meas tran path26_before_rise find v(y26) at=20p
meas tran path26_before_fall find v(y26) at=270p
meas tran path26_end find v(y26) at=519.9p
meas tran path27_rise trig v(in) val=$&half rise=1 targ v(y27) val=$&half rise=1
meas tran path27_fall trig v(in) val=$&half fall=1 targ v(y27) val=$&half fall=1
meas tran path27_before_rise find v(y27) at=20p
meas tran path27_before_fall find v(y27) at=270p
meas tran path27_end find v(y27) at=519.9p
meas tran path28_rise trig v(in) val=$&half rise=1 targ v(y28) val=$&half rise=1
meas tran path28_fall trig v(in) val=$&half fall=1 targ v(y28) val=$&half fall=1
meas tran path28_before_rise find v(y28) at=20p
meas tran path28_before_fall find v(y28) at=270p
meas tran path28_end find v(y28) at=519.9p
meas tran path29_rise trig v(in) val=$&half rise=1 targ v(y29) val=$&half rise=1
meas tran path29_fall trig v(in) val=$&half fall=1 targ v(y29) val=$&half fall=1
meas tran path29_before_rise find v(y29) at=20p
meas tran path29_before_fall find v(y29) at=270p
meas tran path29_end find v(y29) at=519.9p
meas tran path30_rise trig v(in) val=$&half rise=1 targ v(y30) val=$&half rise=1
meas tran path30_fall trig v(in) val=$&half fall=1 targ v(y30) val=$&half fall=1
meas tran path30_before_rise find v(y30) at=20p
meas tran path30_before_fall find v(y30) at=270p
meas tran path30_end find v(y30) at=519.9p
meas tran path31_rise trig v(in) val=$&half rise=1 targ v(y31) val=$&half fall=1
meas tran path31_fall trig v(in) val=$&half fall=1 targ v(y31) val=$&half rise=1
meas tran path31_before_rise find v(y31) at=20p
meas tran path31_before_fall find v(y31) at=270p
meas tran path31_end find v(y31) at=519.9p
meas tran path32_rise trig v(in) val=$&half rise=1 targ v(y32) val=$&half rise=1
meas tran path32_fall trig v(in) val=$&half fall=1 targ v(y32) val=$&half fall=1
meas tran path32_before_rise find v(y32) at=20p
meas tran path32_before_fall find v(y32) at=270p
meas tran path32_end find v(y32) at=519.9p
meas tran path33_rise trig v(in) val=$&half rise=1 targ v(y33) val=$&half rise=1
meas tran path33_fall trig v(in) val=$&half fall=1 targ v(y33) val=$&half fall=1
meas tran path33_before_rise find v(y33) at=20p
meas tran path33_before_fall find v(y33) at=270p
meas tran path33_end find v(y33) at=519.9p
meas tran path34_rise trig v(in) val=$&half rise=1 targ v(y34) val=$&half rise=1
meas tran path34_fall trig v(in) val=$&half fall=1 targ v(y34) val=$&half fall=1
meas tran path34_before_rise find v(y34) at=20p
meas tran path34_before_fall find v(y34) at=270p
meas tran path34_end find v(y34) at=519.9p
.endc
.end
