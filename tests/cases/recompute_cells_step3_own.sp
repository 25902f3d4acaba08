* TESTINVx1_ASAP7_75t_R step 3 carrying the shifts after step 3 in place of those after step 2
.subckt PM_TESTINVx1_ASAP7_75t_R%Y vss 3 1
c1 1 vss 0.00189f
r1 3 1 0.268519
.ends

.subckt TESTINVx1_ASAP7_75t_R VSS VDD A Y
N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 delvtrand=-1.339146e-4
N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
+ delvtrand=-1.905663e-2
x_PM_TESTINVx1_ASAP7_75t_R%Y vss Y N_M1_d N_Y_1 PM_TESTINVx1_ASAP7_75t_R%Y
cc_1 N_Y_1 N_M0_g 0.0170139f
.ends
