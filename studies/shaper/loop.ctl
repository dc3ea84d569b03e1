* voltage injection between the virtual ground and the inverting input's gates, a high impedance
.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
ac dec 40 1k 1g
let tdb = db(-v(vg) / v(y))
let ph = 180 + 180 / pi * cphase(-v(vg) / v(y))
let amp = db(v(out) / v(y))
meas ac loop_hz when tdb=0 fall=1
meas ac pm_deg find ph at=loop_hz
meas ac ugf_hz when amp=0 fall=1
wrdata loop.txt tdb ph
.endc
.end
