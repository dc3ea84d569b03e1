* psrr bench: supply ripple over output ripple, the worst from 1 kHz to 10 MHz
.param cd=10p code=1 trim=3

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vpd pd 0 0
Vtau0 tau0 0 {vdd * (code - 2 * floor(code / 2))}
Vtau1 tau1 0 {vdd * floor(code / 2)}
Vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2 trim2 0 {vdd * floor(trim / 4)}
Cd in 0 {cd}
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p
* the shaper's string nodes have no DC path of their own
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
.option gmin=1e-13

.control
ac dec 20 1k 10meg
let rejection = db(1 / mag(v(out)))
let psrr_db = vecmin(rejection)
print psrr_db
.endc
.end
