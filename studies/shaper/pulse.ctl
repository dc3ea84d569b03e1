.control
tran 1n 4u 0 1n
wrdata pulse.txt v(out)
meas tran base find v(out) at=0.99u
let drop = base - v(out)
meas tran peak max drop from=1u to=4u
let half = peak / 2
meas tran lead when drop=half rise=1
meas tran trail when drop=half fall=1
let gain = peak / vstep
let fwhm_ns = (trail - lead) * 1e9
let idd_ua = -i(vdd)[0] * 1e6
print gain fwhm_ns base idd_ua
.endc
.end
