* csa operating point with a 100 fC step at 1 us; run.sh adds the models, the netlists and vdd
.csparam supply={vdd}
* the DC solution has a second, false state with M1 off; start near the real one
.nodeset v(in)=0.8 v(csa_out)=0.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 1.818u
Vrst rst 0 0
Vfine rst_fine 0 0
Vpd pd 0 0
Xdut in csa_out vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa
Cd in 0 10p
Vtest test 0 pwl(0 0 1u 0 1.001u -100m)
Cinj test in 1p
C2 csa_out shaper 1.9p
R2 shaper vref 25k
Vref vref 0 {vdd / 2}
