* inl bench: pulse peaks for 10 to 100 fC in 10 fC steps, largest residual from their least-squares line over the line at 100 fC
.param cd=10p qin=20f code=1 trim=3 tinj=0.2u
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
let remainder = vector(10)
let index = 0
let tend = tinj + 20e-9
* ten runs from the operating point, each of 175 steps to 0.4 us times (code + 2) after the
* charge (8 ns at code 1). A pulse that is not back below half by then may have lost its peak,
* so no figure is printed.
let tstop = tinj + 0.4u * (code + 2)
let tstep = tstop / 175
while index < 10
  let q = (index + 1) * 10e-15
  let step = -q / 1e-12
  alter @vinj[pwl] = [ 0 0 $&tinj 0 $&tend $&step ]
  tran $&tstep $&tstop 0 $&tstep
  meas tran base find v(out) at={tinj - 10n}
  let drop = base - v(out)
  meas tran peak max drop from=tinj to=tstop
  let charge[index] = q
  let amplitude[index] = peak
  let remainder[index] = drop[length(drop) - 1]
  destroy all
  let index = index + 1
end
print charge amplitude
* the least-squares line and the largest residual from it, as a percentage of the line at 100 fC
let slope = (mean(charge * amplitude) - mean(charge) * mean(amplitude)) / (mean(charge * charge) - mean(charge) ^ 2)
let offset = mean(amplitude) - slope * mean(charge)
let residual = amplitude - (offset + slope * charge)
let inl_pct = vecmax(abs(residual)) / (offset + slope * 100e-15) * 100
if vecmax(remainder / amplitude) > 0.5
  echo "inl: the pulse is not back below half of its peak by the end of the window"
else
  print inl_pct
end
.endc
.end
