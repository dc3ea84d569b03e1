* loop gain by Middlebrook's double injection between the follower's side y and csa_out
.control
op
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 1k 1g
let tv = -v(y)/v(csa_out)
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 1k 1g
let iy = i(vinj)
let ti = -iy/(iy + 1)
let tt = (ac1.tv * ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tt)
let ph = 180 + 180/pi*cphase(tt)
meas ac loop_db find tdb at=1e3
meas ac ugf_hz when tdb=0 fall=last
meas ac pm_deg find ph at=ugf_hz
.endc
.end
