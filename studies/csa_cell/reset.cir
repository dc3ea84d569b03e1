* csa reset sequence: power-down until 1 us, reset until 30 us, fine reset until 34 us, with the
* bias current on throughout; run.sh adds the models, the netlists, vdd and cd
.nodeset v(in)=0.8 v(csa_out)=0.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 1.818u
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrst rst 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
Vfine rst_fine 0 pwl(0 {vdd} 34u {vdd} 34.001u 0)
Xdut in csa_out vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa
Cd in 0 {cd}
C2 csa_out shaper 1.9p
R2 shaper vref 25k
Vref vref 0 {vdd / 2}
