.control
op
tran 0.4n 3u
let base = v(x)[2000]
let rise = v(x) - base
meas tran step_v max rise from=1u to=3u
.endc
.end
