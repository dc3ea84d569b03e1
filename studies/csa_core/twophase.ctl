* in against its amplification point, given as .param target and passed to the control section
.csparam target={target}
.control
tran 1n 6u
let err = abs(v(in) - $&target)
meas tran coarse_err find err at=99n
meas tran fine_s when err=0.9m cross=last from=101n to=2.99u
meas tran before_err find err at=2.99u
meas tran after_err find err at=5.99u
.endc
.end
