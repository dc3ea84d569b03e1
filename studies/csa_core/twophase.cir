* two-phase reset: Cf shorted and the follower bypassed until 100 ns, then a 0.5/20 um switch
* across Cf alone until 3 us, then open; the follower's sink is held off by an ideal switch on
* its gate in the first phase
Xs1 x coarse in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xs2 hiz coarse y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xs3 x fine in vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
Vcoarse coarse 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vfine fine 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Sfollower vbf 0 coarse 0 held
.model held sw vt={vdd / 2} vh=0.01 ron=10 roff=1e12
