* first-order cells for measurement tests: a follower and an inverter, each through 10 kohm into 5 fF
.subckt RC_FOLLOW VSS VDD A Y
R1 A Y 10k
C1 Y VSS 5f
.ends

.subckt RC_INVERT VSS VDD A Y
E1 X VSS VDD A 1
R1 X Y 10k
C1 Y VSS 5f
.ends

.subckt PLAIN_CAP VSS VDD A Y
C1 A VSS 2f
R1 Y VSS 1k
.ends
