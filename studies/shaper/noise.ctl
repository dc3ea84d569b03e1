* the transistors' noise referred to the non-inverting input: vref carries the AC source, and
* the kit's xhigh_po is noiseless here, so R2, R_int and the filters add nothing
.control
alter vref ac = 1
noise v(out) vref dec 10 1k 100meg
setplot previous
let en_10k = inoise_spectrum[10] * 1e9
let en_100k = inoise_spectrum[20] * 1e9
let en_1m = inoise_spectrum[30] * 1e9
let en_10m = inoise_spectrum[40] * 1e9
print en_10k en_100k en_1m en_10m
.endc
.end
