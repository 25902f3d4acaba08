* NAND3xp33_ASAP7_75t_R from asap7sc7p5t_28_R.sp, devices renamed M to N, W dropped
.subckt PM_NAND3xp33_ASAP7_75t_R%8 vss 2 3 1
c1 1 vss 0.000775373f
r1 2 1 0.209877
r2 3 1 0.209877
.ends

.subckt PM_NAND3xp33_ASAP7_75t_R%B vss 13 5 9 1 4 3
c1 1 vss 0.00182208f
c2 3 vss 0.0374584f
c3 4 vss 0.0129561f
r1 13 4 8.62802
r2 1 7 6.74717
r3 13 1 19.3796
r4 9 8 16.6668
r5 7 8 11.0545
r6 6 7 6.46262
r7 5 6 16.6668
r8 5 3 14.6259
.ends

.subckt PM_NAND3xp33_ASAP7_75t_R%C vss 15 5 11 3 4
c1 1 vss 0.00498004f
c2 3 vss 0.080835f
c3 4 vss 0.0171503f
r1 15 4 12.8254
r2 1 8 6.74717
r3 15 1 19.3796
r4 11 10 14.6259
r5 9 10 7.48304
r6 8 9 5.61228
r7 7 8 5.61228
r8 6 7 2.89117
r9 5 6 14.6259
r10 5 3 14.6259
.ends

.subckt PM_NAND3xp33_ASAP7_75t_R%Y vss 23 18 36 39 40 10 1 11 15 12
c1 1 vss 0.00660267f
c2 3 vss 0.00773604f
c3 10 vss 0.0371275f
c4 11 vss 0.0351504f
c5 12 vss 0.00369905f
c6 13 vss 0.00562215f
c7 14 vss 0.00264861f
c8 15 vss 0.00419091f
c9 16 vss 0.0123305f
r1 40 38 0.0462963
r2 3 38 0.268519
r3 12 3 0.268519
r4 39 12 0.0462963
r5 36 35 0.0462963
r6 11 35 0.231482
r7 3 33 19.3796
r8 11 26 19.3796
r9 32 33 3.14806
r10 31 32 3.14806
r11 30 31 6.29612
r12 29 30 6.29612
r13 28 29 2.56509
r14 27 28 1.04935
r15 26 27 2.68168
r16 16 26 3.14806
r17 14 25 3.36447
r18 14 16 1.49895
r19 24 25 9.50248
r20 23 24 6.70421
r21 23 22 8.56972
r22 15 21 3.83327
r23 15 22 11.368
r24 13 19 3.14806
r25 13 21 1.96775
r26 1 19 19.3796
r27 18 17 0.0308642
r28 10 17 0.154321
r29 1 10 1e-05
.ends

.subckt PM_NAND3xp33_ASAP7_75t_R%7 vss 2 3 1
c1 1 vss 0.000728757f
r1 2 1 0.209877
r2 3 1 0.209877
.ends

.subckt PM_NAND3xp33_ASAP7_75t_R%A vss 15 5 11 3 4 1
c1 1 vss 0.00204702f
c2 3 vss 0.0421048f
c3 4 vss 0.0118747f
r1 15 4 8.62802
r2 1 8 6.74717
r3 15 1 19.3796
r4 11 10 14.6259
r5 9 10 7.48304
r6 8 9 5.61228
r7 7 8 5.61228
r8 6 7 2.89117
r9 5 6 14.6259
r10 5 3 14.6259
.ends

.subckt NAND3xp33_ASAP7_75t_R VSS VDD A B C Y
N0 N_M0_d N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=3
N1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=3
N2 VSS N_M2_g N_M2_s VSS nmos_rvt L=2e-08 nfin=3
N3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=2
N4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 nfin=2
N5 VDD N_M5_g N_M5_s VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND3xp33_ASAP7_75t_R%8 vss N_M1_d N_M2_s N_8_1 PM_NAND3xp33_ASAP7_75t_R%8
cc_1 N_8_1 N_B_3 0.0170139f
cc_2 N_8_1 N_C_3 0.0168337f
x_PM_NAND3xp33_ASAP7_75t_R%B vss B N_M1_g N_M4_g N_B_1 N_B_4 N_B_3 PM_NAND3xp33_ASAP7_75t_R%B
cc_3 N_B_1 N_A_3 0.00150637f
cc_4 N_B_4 N_A_4 0.00532977f
cc_5 N_B_3 N_A_3 0.00800972f
x_PM_NAND3xp33_ASAP7_75t_R%C vss C N_M2_g N_M5_g N_C_3 N_C_4 PM_NAND3xp33_ASAP7_75t_R%C
cc_6 N_C_3 N_B_1 0.00151739f
cc_7 N_C_4 N_B_4 0.00641687f
cc_8 N_C_3 N_B_3 0.00807868f
x_PM_NAND3xp33_ASAP7_75t_R%Y vss Y N_M0_s N_M3_s N_M4_d N_M5_s N_Y_10 N_Y_1 N_Y_11 N_Y_15 N_Y_12 PM_NAND3xp33_ASAP7_75t_R%Y
cc_9 N_Y_10 N_A_1 0.0021644f
cc_10 N_Y_10 N_A_4 0.0010071f
cc_11 N_Y_1 N_A_3 0.00159994f
cc_12 N_Y_11 N_A_3 0.0106954f
cc_13 N_Y_15 N_A_4 0.00771436f
cc_14 N_Y_10 N_A_3 0.0519277f
cc_15 N_Y_12 N_B_1 0.000358961f
cc_16 N_Y_12 N_B_4 0.00104655f
cc_17 N_Y_1 N_B_4 0.00211156f
cc_18 N_Y_12 N_B_3 0.0270177f
cc_19 N_Y_12 N_C_4 0.00119079f
cc_20 N_Y_12 N_C_3 0.0273801f
x_PM_NAND3xp33_ASAP7_75t_R%7 vss N_M0_d N_M1_s N_7_1 PM_NAND3xp33_ASAP7_75t_R%7
cc_21 N_7_1 N_A_3 0.0168795f
cc_22 N_7_1 N_B_3 0.0170475f
x_PM_NAND3xp33_ASAP7_75t_R%A vss A N_M0_g N_M3_g N_A_3 N_A_4 N_A_1 PM_NAND3xp33_ASAP7_75t_R%A
.ends
