* input bench: gm and Cgg of the guarded input device at the CSA's operating point
.param idrain=155u vfold=0.4 vsg=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut gate drain vdd vdd vss csa_input

* drain held at the fold node; its current is sensed
Vdrain drain 0 {vfold}
Hsense sense 0 Vdrain 1k

* gate servo sets the drain current; the 1 F filter opens the loop at every analysed frequency.
* The servo starts from vsg, and SG13G2 needs it near the answer, or the PSP model settles on a
* false solution in its gate current.
Bservo servo 0 V = v(vdd) - {vsg} + 1e4 * (v(sense) - {idrain} * 1k)
.nodeset v(servo)={vdd - vsg} v(base)={vdd - vsg}
Rfilter servo base 1G
Cfilter base 0 1
Vgate gate base dc 0 ac 1

.control
op
let idrain_ua = i(vdrain) * 1e6
let vsg_v = v(vdd) - v(gate)
print idrain_ua vsg_v

ac lin 1 1k 1k
let gm_ms = -real(i(vdrain)) * 1e3
print gm_ms

ac lin 1 1meg 1meg
let cgg_pf = -imag(i(vgate)) / (2 * pi * 1e6) * 1e12
print cgg_pf
.endc
.end
