* sky130 degenerated sink under M1: share of the degeneration resistor in M1 white noise
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param rdeg=867
.csparam rdeg={rdeg}
.nodeset v(g)=0.78 v(gbias)=0.78 v(ng)=1.0 v(nbias)=1.0

vdd vdd 0 1.8

* m= keeps one noise vector per device, so the shares below can be read by name.

* M1 at 150 uA
vin in 0 dc 0 ac 1
cin in g 1
lg g gbias 1e6
bg gbias 0 v = 0.78 + 1e6*(i(vs1) - 150u)
vs1 vdd s1 0
xm1 d g s1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 m=40

* degenerated sink at 170 uA, gate AC-grounded
xms d ng ns 0 sky130_fd_pr__nfet_01v8 w=5 l=1 m=8
vss ns nr 0
rs nr 0 {rdeg}
lbn ng nbias 1e6
cbn ng 0 1
bn nbias 0 v = 1.0 - 1e6*(i(vss) - 170u)

* folded-cascode source node held at 0.6 V, its current is the output
vd d 0 0.6
hout out 0 vd 1k

.control
set num_threads=1
op
let gm_rs = @m.xms.msky130_fd_pr__nfet_01v8[gm] * rdeg
print gm_rs

noise v(out) vin lin 1 1meg 1meg 1
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let m1_white = (onoise.m.xm1.msky130_fd_pr__pfet_01v8^2 - onoise.m.xm1.msky130_fd_pr__pfet_01v8.1overf^2) / gain2
let sink_white = (onoise.m.xms.msky130_fd_pr__nfet_01v8^2 - onoise.m.xms.msky130_fd_pr__nfet_01v8.1overf^2) / gain2
let rs_white = onoise_rs_thermal^2 / gain2

let m1_white_nv = sqrt(m1_white) * 1e9
let rs_nv = sqrt(rs_white) * 1e9
let rs_share = rs_white / m1_white
let sink_share = sink_white / m1_white
print m1_white_nv rs_nv rs_share sink_share
.endc
.end
