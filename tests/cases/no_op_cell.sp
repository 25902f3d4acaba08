* a follower whose operating point has no solution with A high: the source drives 1 mA into R2 while
* its node is below 0.5 V and nothing above it, so the node is at 1 V if it is low and at 0 V if it is
* high, while with A low the source is off and every node settles
.subckt NO_OP_FOLLOW VSS VDD A Y
R1 A Y 10k
R2 N VSS 1k
B1 VSS N I = (V(A) > 0.35 && V(N) < 0.5) ? 1m : 0
.ends
