* an afe without its bias cell
.subckt afe in out pd vdd vss
R1 in out 1meg
.ends afe
