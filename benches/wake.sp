* wake bench: pd released after a power-down; the last time out is 5 mV from its baseline with pd low, then 20 fC
.param cd=10p qin=20f code=1 trim=3 tpd=0.1u tinj=90u
* tdown = 0: the transient starts in power-down, from its operating point; else the chip starts
* active and pd is high for tdown before the release
.param tdown=0
.param trel={tpd + 10n + tdown}
.csparam trel={trel}
.csparam tinj={tinj}
.csparam qin={qin}
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0
* pd: low for the operating point that gives the final baseline, then high until trel
Vpd pd 0 dc 0 pwl(0 {tdown > 0 ? 0 : vdd} {tpd} {tdown > 0 ? 0 : vdd} {tpd + 5n} {vdd} {trel} {vdd} {trel + 5n} 0)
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
* the shaper's string nodes have no DC path of their own in the operating point with pd low
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
* the phase latches hold either state at DC; a wake leaves them set
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
* Trapezoidal integration rings on the bias cell's short resistor strings, and the hot corners
* stall at the release of pd without the small gmin. At reltol 1e-4 a step of 50 or 100 ns let
* the phase latches flip with their set inputs low at ff, 1.98 V, 85 C and at ff_cold, releasing
* both resets about 0.5 us after pd; at 1e-5 the figures agree with a 10 ns step.
.option method=gear reltol=1e-5 gmin=1e-13

.control
* the final baseline: the operating point with pd low
op
let base_op = v(out)
let vref_op = v(xdut.vref)
set base = $&base_op
set vref_final = $&vref_op
tran 100n 100u 0 100n
let half = vdd / 2

* the pulse after the wake
meas tran pulse_base find v(out) at={tinj - 10n}
let drop = pulse_base - v(out)
meas tran peak max drop from=tinj to=100u
let gain_mv_fc = peak / qin * 1e-15 * 1e3
print gain_mv_fc

* a fine reset still closed when the pulse comes gives no release figures
meas tran fine_left find v(xdut.rst_fine) at={tinj - 10n}
if fine_left > half
  echo "wake: the fine reset is still closed when the pulse comes"
else
  * the release: the fine reset, which also holds C3, opens
  meas tran release when v(xdut.rst_fine)=half fall=last from=trel to=tinj
  meas tran coarse when v(xdut.rst)=half fall=last from=trel to=tinj
  let error = abs(v(out) - $base)
  meas tran settled when error=5m cross=last from=trel to=tinj
  meas tran left find error at={tinj - 10n}
  let wake_us = (max(settled, release) - trel) * 1e6
  let release_us = (release - trel) * 1e6
  let coarse_us = (coarse - trel) * 1e6
  * what the release leaves: the step of csa_out across it, its drift after it, and vref's error at it
  meas tran before find v(xdut.csa_out) at={release - 100n}
  let after_time = release + 0.3u
  meas tran after find v(xdut.csa_out) at=after_time
  let drift_start = release + 0.5u
  let drift_stop = release + 1.5u
  meas tran drift_a find v(xdut.csa_out) at=drift_start
  meas tran drift_b find v(xdut.csa_out) at=drift_stop
  meas tran vref_release find v(xdut.vref) at=release
  let residual_mv = (after - before) * 1e3
  let drift_mv_us = (drift_b - drift_a) * 1e3
  let vref_error_mv = (vref_release - $vref_final) * 1e3
  * the supply current that the wake itself costs, averaged from the release of pd to the release
  meas tran wake_current avg i(vdd) from=trel to=release
  let wake_ua = -wake_current * 1e6
  meas tran out_5us find v(out) at={trel + 5u}
  let out_5us_mv = (out_5us - $base) * 1e3
  print left release_us coarse_us residual_mv drift_mv_us vref_error_mv out_5us_mv wake_ua

  * wake_us only with the pulse inside the gain window
  if gain_mv_fc > 3
    if gain_mv_fc < 6
      if left < 5m
        print wake_us
      else
        echo "wake: out is still more than 5 mV from its baseline when the pulse comes"
      end
    else
      echo "wake: the pulse after the release reads outside 3 to 6 mV/fC"
    end
  else
    echo "wake: the pulse after the release is missing or reads outside 3 to 6 mV/fC"
  end
end
.endc
.end
