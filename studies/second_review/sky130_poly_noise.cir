* sky130 poly resistor noise at 1 kHz against sqrt(4kTR), combined library as shipped
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* 1 MOhm xhigh_po and 1 kOhm high_po, each fed by its own 1 A AC source
isource_xhigh 0 xhigh dc 0 ac 1
xres_xhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.5
isource_high 0 high dc 0 ac 1
xres_high high 0 0 sky130_fd_pr__res_high_po_1p41 l=3.1

.control
set num_threads=1
let four_kt = 4 * 1.380649e-23 * 300.15

ac lin 1 1k 1k
let xhigh_r = real(v(xhigh))
let high_r = real(v(high))
set xhigh_ohm = $&xhigh_r
set high_ohm = $&high_r

noise v(xhigh) isource_xhigh lin 1 1k 1k
set xhigh_density = $&onoise_spectrum

noise v(high) isource_high lin 1 1k 1k
set high_density = $&onoise_spectrum

let xhigh_r_ohm = $xhigh_ohm
let xhigh_nv = $xhigh_density * 1e9
let xhigh_4ktr_nv = sqrt(four_kt * $xhigh_ohm) * 1e9
let xhigh_ratio = xhigh_nv / xhigh_4ktr_nv
let high_r_ohm = $high_ohm
let high_nv = $high_density * 1e9
let high_4ktr_nv = sqrt(four_kt * $high_ohm) * 1e9
let high_ratio = high_nv / high_4ktr_nv
print xhigh_r_ohm xhigh_nv xhigh_4ktr_nv xhigh_ratio
print high_r_ohm high_nv high_4ktr_nv high_ratio
.endc
.end
