* a small netlist in the form of Magic's rc extraction, for the element count
.subckt small in out vdd vss
X0 out in vss__a_1_2t0 vss__a_1_2t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1
+ as=0.1 ps=1 w=1 l=0.15
X1 out in vdd__a_3_4t0 vdd__a_3_4t1 sky130_fd_pr__pfet_01v8 w=2 l=0.15
Rw0 vss vss__a_1_2t0 1.5
Rw1 vss__a_1_2t0 vss__a_1_2t1 0.2
Rw2 vss__a_1_2t1 vss__a_1_2n0 3.0
Rw3 vdd vdd__a_3_4t0 2.0
Rw4 out out__a_5_6t0 7.5
C0 out vss 1.5f
C1 in out 0.2f
.ends
