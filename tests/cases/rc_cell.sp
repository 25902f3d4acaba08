* cells of plain elements for measurement tests: first-order followers and inverters, a capacitor, a leaking follower
.subckt RC_FOLLOW VSS VDD A Y
R1 A Y 10k
C1 Y VSS 5f
.ends

.subckt RC_INVERT VSS VDD A Y
E1 X VSS VDD A 1
R1 X Y 10k
C1 Y VSS 5f
.ends

* a follower whose 10 to 90 % rise (about 330 ps at 1 fF) fits in the first load's 450 ps of settling and whose 1 % tail does not
.subckt RC_SLOW VSS VDD A Y
R1 A Y 25k
C1 Y VSS 5f
.ends

.subckt PLAIN_CAP VSS VDD A Y
C1 A VSS 2f
R1 Y VSS 1k
.ends

.subckt LEAKY VSS VDD A Y
R1 VDD VSS 7k
R2 A VSS 70k
R3 A Y 1k
.ends
