* noise bench: ENC of the channel, .noise at out over the charge gain per electron from the same deck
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
Vinj inj 0 dc 0 ac 1 pwl(0 0 {tinj} 0 {tinj + 20n} {-qin / 1p})
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p
* the shaper's string nodes have no DC path of their own
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}

.control
* the gain: a 20 fC step through 1 pF from the operating point, in the pulse bench's window and
* steps, which also hold the wider pulse at 100 pF
let tstop = tinj + 0.6u * (code + 2)
let tstep = tstop / 250
* KLU at its default pivot tolerance fails the first time step of the extracted afe with the
* noisy resistor copies in, where the kit's own models run; at 0.5 it reads their gain
option pivrel=0.5
tran $&tstep $&tstop 0 $&tstep
meas tran base find v(out) at={tinj - 10n}
let drop = base - v(out)
meas tran peak max drop from=tinj to=tstop
let back = drop[length(drop) - 1]
let gain_mv_fc = peak / qin * 1e-15 * 1e3
print gain_mv_fc
set volts_per_electron = $&peak
set returned = $&back
* the noise at out per volt at inj, whose 1 pF turns a volt into 1 pC; ngspice's .noise does not
* run with KLU, so it takes Sparse
option sparse pivrel=1e-3
noise v(out) vinj dec 20 1k 100meg
let enc_e = onoise_total / ($volts_per_electron / qin * 1.602176634e-19)
* a pulse that is not back below half by the end of the window may have lost its peak
if $returned > $volts_per_electron / 2
  echo "noise: the pulse is not back below half of its peak by the end of the window"
else
  print enc_e
end
.endc
.end
