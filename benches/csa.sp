* csa bench: output step per input charge and the decay time constant of csa_out
.param cd=10p cinj=1p vstep=20m ibias=1.818u
.csparam cinj={cinj}
.csparam vstep={vstep}

* the DC solution has a second, false state with M1 off; start near the real one
.nodeset v(in)=0.8 v(csa_out)=0.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vrst rst 0 0
Vfine rst_fine 0 0
Vpd pd 0 0
Xdut in csa_out vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa
Cd in 0 {cd}

* falling step on the injection capacitor at 1 us
Vtest test 0 pwl(0 0 1u 0 1.001u {-vstep})
Cinj test in {cinj}

* stands in for the shaper's input network
C2 csa_out shaper 1.9p
R2 shaper vref 25k
Vref vref 0 {vdd / 2}

* the feedback network alone, for the hand figures 1/Cf and Rf Cf
Xalone alone_out alone_in vss csa_feedback
Valone alone_out 0 dc 0 ac 1
Vsense alone_in 0 0

* The operating point is solved only to reltol, and csa_out drifts back from it with Rf Cf, so
* the decay is fitted from three samples 3 us apart, which needs no baseline.
.control
tran 10n 10.5u 0 10n
meas tran base find v(csa_out) at=0.99u
meas tran top max v(csa_out) from=1u to=3u
meas tran first find v(csa_out) at=4u
meas tran second find v(csa_out) at=7u
meas tran third find v(csa_out) at=10u
let charge_fc = cinj * vstep * 1e15
let gain_mv_fc = (top - base) * 1e3 / charge_fc
let decay_us = 3 / ln((first - second) / (second - third))
print gain_mv_fc decay_us
ac lin 1 100k 100k
let admittance = i(vsense)
let cf_pf = abs(imag(admittance)) / (2 * pi * 1e5) * 1e12
let rf_mohm = 1 / abs(real(admittance)) * 1e-6
print cf_pf rf_mohm
.endc
.end
