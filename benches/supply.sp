* supply bench: supply current with pd low and high, and the output baseline, from operating points
.param code=1 trim=3
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vtau0 tau0 0 {vdd * (code - 2 * floor(code / 2))}
Vtau1 tau1 0 {vdd * floor(code / 2)}
Vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2 trim2 0 {vdd * floor(trim / 4)}
Cd in 0 10p
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p
* the shaper's string nodes have no DC path of their own
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
* At the default gmin the operating point at ff, 1.62 V, 85 C, read with ngbehavior hs or hsa,
* ended on a false solution with the shaper's string at -528 V and 104.5 uA from vdd
.option gmin=1e-13

.control
op
let idd_ua = -i(vdd) * 1e6
let baseline_v = v(out)
print idd_ua baseline_v
alter vpd dc = $&vdd
op
let ipd_na = -i(vdd) * 1e9
print ipd_na
.endc
.end
