.control
op
tran 0.4n 4u
let base = v(out)[2000]
let swing = base - v(out)
meas tran peak_v max swing from=1u to=4u
noise v(out) vstep dec 100 1k 100meg
print onoise_total
.endc
.end
