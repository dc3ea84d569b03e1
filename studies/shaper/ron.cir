* the R_int switch alone, a PMOS of the cell's size, across 0.25 V to vdd
.param v=1
Vdd vdd 0 {vdd}
Va a 0 {v}
Vb b a 1m
Xs b 0 a vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15
