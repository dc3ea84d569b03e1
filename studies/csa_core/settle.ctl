* settling of in from vdd with the reset closed: every node starts at the supply, as after
* power-down, and the bias is on from t = 0
.ic v(in)=1.8 v(x)=1.8 v(y)=1.8 v(xc.hiz)=1.8
.control
tran 2n 20u uic
let final = v(in)[length(v(in)) - 1]
let err = abs(v(in) - final)
meas tran settle_s when err=0.9m fall=last
print final
.endc
.end
