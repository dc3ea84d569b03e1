* inl bench: pulse peaks for 10 to 100 fC in 10 fC steps, largest residual from their least-squares line over the line at 100 fC
.param cd=10p qin=20f code=1 trim=3 tinj=1u
.param tau0v={vdd * (code - 2 * floor(code / 2))} tau1v={vdd * floor(code / 2)}
.param trim0v={vdd * (trim - 2 * floor(trim / 2))} trim1v={vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
.param trim2v={vdd * floor(trim / 4)}
.csparam tinj={tinj}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vtau0 tau0 0 {tau0v}
Vtau1 tau1 0 {tau1v}
Vtrim0 trim0 0 {trim0v}
Vtrim1 trim1 0 {trim1v}
Vtrim2 trim2 0 {trim2v}
Cd in 0 {cd}
Cinj in inj 1p
* one volt on the injection capacitor is 1 pC; each run scales it to its charge
Vinj inj 0 pwl(0 0 {tinj} 0 {tinj + 20n} -1)
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p
* the shaper's string nodes have no DC path of their own
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
.option gmin=1e-13

.control
let charge = vector(10)
let amplitude = vector(10)
let index = 0
let tend = tinj + 20e-9
* ten runs of 500 steps of 8 ns from the operating point
while index < 10
  let q = (index + 1) * 10e-15
  let step = -q / 1e-12
  alter @vinj[pwl] = [ 0 0 $&tinj 0 $&tend $&step ]
  tran 8n 4u 0 8n
  meas tran base find v(out) at={tinj - 10n}
  let drop = base - v(out)
  meas tran peak max drop from=tinj to=4u
  let charge[index] = q
  let amplitude[index] = peak
  destroy all
  let index = index + 1
end
print charge amplitude
* the least-squares line and the largest residual from it, as a percentage of the line at 100 fC
let slope = (mean(charge * amplitude) - mean(charge) * mean(amplitude)) / (mean(charge * charge) - mean(charge) ^ 2)
let offset = mean(amplitude) - slope * mean(charge)
let residual = amplitude - (offset + slope * charge)
let inl_pct = vecmax(abs(residual)) / (offset + slope * 100e-15) * 100
print inl_pct
.endc
.end
