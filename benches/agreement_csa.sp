* agreement bench with the csa cell: its noise through an ideal CR-RC, against the sizing model
.param cd=10p qin=20f ibias=1.818u
.param c2=3.8p r2=9.2k c3=0.8p rint=562.5k
.param tstep=0.4n tstop=2u
.csparam tstep={tstep} tstop={tstop}
.nodeset v(in)=0.8 v(x)=0.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vrst rst 0 0
Vfine rst_fine 0 0
Vpd pd 0 0

* test charge and detector
Vstep src 0 dc 0 pwl(0 0 100n 0 {100n + tstep} {-qin / 1p}) ac 1
Cinj src in 1p
Cd in 0 {cd}

Xdut in x vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa

* ideal CR-RC behind a buffer, as in the sizing's agreement bench
Eshaperin w 0 x 0 1
C2 w m {c2}
R2 m g {r2}
Eshaper u 0 0 g 1e6
C3 u g {c3}
Rint u g {rint}
Eout out 0 u 0 1

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
tran $&tstep $&tstop 0 $&tstep
linearize v(out)
wrdata pulse.txt v(out)
noise v(out) Vstep dec 100 1k 100meg
print onoise_total
.endc
.end
