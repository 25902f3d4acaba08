* Small cell with one line the netlist reader cannot parse (line 12)

.subckt PM_GARBLEDx1_ASAP7_75t_R%A vss 2 3
r1 2 3 10.5 $w=2.1e-08 $l=4.3e-08
c1 3 vss 0.01f
.ends

.subckt GARBLEDx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
x_PM_GARBLEDx1_ASAP7_75t_R%A vss A N_M0_g PM_GARBLEDx1_ASAP7_75t_R%A
Q1 Y N_M1_g VSS npn
r2 N_M1_g N_M0_g 1.0
.ends
