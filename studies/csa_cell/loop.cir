* csa loop gain: the cell with its loop broken at the follower's output; run.sh adds the models,
* the netlists, and the parameters vdd, cd, rst and fine
* the DC solution has a second, false state with M1 off; start near the real one
.nodeset v(in)=0.8 v(csa_out)=0.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 1.818u
Vrst rst 0 {rst}
Vfine rst_fine 0 {fine}
Vpd pd 0 0
Xdut in csa_out y vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa_loop
Cd in 0 {cd}
Cinj in 0 1p
C2 csa_out shaper 1.9p
R2 shaper vref 25k
Vref vref 0 {vdd / 2}
Vinj y csa_out dc 0 ac 0
Iinj 0 csa_out dc 0 ac 0
