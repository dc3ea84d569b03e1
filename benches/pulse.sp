* pulse bench: the output pulse of 20 fC, its peak below the baseline over the charge and its full width at half of that
.param cd=10p qin=20f code=1 trim=3 tinj=0.2u
.csparam qin={qin}
.csparam tinj={tinj}
.csparam code={code}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vtau0 tau0 0 {vdd * (code - 2 * floor(code / 2))}
Vtau1 tau1 0 {vdd * floor(code / 2)}
Vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2 trim2 0 {vdd * floor(trim / 4)}
Cd in 0 {cd}
Cinj in inj 1p
Vinj inj 0 pwl(0 0 {tinj} 0 {tinj + 20n} {-qin / 1p})
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p
* the shaper's string nodes have no DC path of their own
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
.option gmin=1e-13

.control
* 250 steps from the operating point to 0.6 us times (code + 2) after the charge, so that the
* window and the step grow with the shaping time
let tstop = tinj + 0.6u * (code + 2)
let tstep = tstop / 250
tran $&tstep $&tstop 0 $&tstep
meas tran base find v(out) at={tinj - 10n}
let drop = base - v(out)
meas tran peak max drop from=tinj to=tstop
let half = peak / 2
meas tran lead when drop=half rise=1 from=tinj to=tstop
meas tran trail when drop=half fall=last from=tinj to=tstop
let gain_mv_fc = peak / qin * 1e-15 * 1e3
let fwhm_ns = (trail - lead) * 1e9
print gain_mv_fc fwhm_ns
.endc
.end
