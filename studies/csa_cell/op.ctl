* operating point, and the high-impedance node at the top of a 100 fC pulse
.control
op
let in_v = v(in)
let fold_v = v(xdut.fold)
let hiz_v = v(xdut.hiz)
let pc_v = v(xdut.pc)
let sink_v = v(xdut.sink)
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let vbn_v = v(xdut.vbn)
let vbp_v = v(xdut.vbp)
let idd_ua = -i(vdd) * 1e6
print in_v fold_v hiz_v pc_v sink_v vcn_v vcp_v vbn_v vbp_v idd_ua
tran 2n 3u 0 2n
meas tran hiz_top max v(xdut.hiz) from=1u to=3u
meas tran out_top max v(csa_out) from=1u to=3u
meas tran out_base find v(csa_out) at=0.99u
let headroom_v = supply - hiz_top
let swing_mv = (out_top - out_base) * 1e3
print headroom_v swing_mv
.endc
.end
