* start-up bench: pd low, the bias cell's reference from its state at 0 s to its operating point
.param code=1 trim=3
.param tau0v={vdd * (code - 2 * floor(code / 2))} tau1v={vdd * floor(code / 2)}
.param trim0v={vdd * (trim - 2 * floor(trim / 2))} trim1v={vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
.param trim2v={vdd * floor(trim / 4)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vtau0 tau0 0 {tau0v}
Vtau1 tau1 0 {tau1v}
Vtrim0 trim0 0 {trim0v}
Vtrim1 trim1 0 {trim1v}
Vtrim2 trim2 0 {trim2v}
Cd in 0 10p
Xdut in out pd tau0 tau1 trim0 trim1 trim2 vdd vss afe
Cload out 0 2p

* as in the wake bench, for the operating point only; the transient starts from uic
.nodeset v(xdut.xshaper.vg)={vdd * 25 / 36} v(out)={vdd * 25 / 36}
.nodeset v(xdut.xbias.done1)={vdd} v(xdut.xbias.done2)={vdd}
.option method=gear reltol=1e-4 gmin=1e-13

.control
* the reference's level with pd low
op
let rb_op = v(xdut.xbias.rb)
let pb_op = v(xdut.xbias.pb)
set rb_base = $&rb_op
set pb_base = $&pb_op

* 30 us in steps of at most 20 ns from the initial state
tran 20n 30u 0 20n uic

* A failed meas leaves no vector, so started is set first and only printed if the meas replaced it.
* From the top rail rb first collapses below half, so its first rise is the start-up's too.
let half = $rb_base / 2
let started = -1
meas tran started when v(xdut.xbias.rb)=half rise=1
let last = length(time) - 1
let rb_end = v(xdut.xbias.rb)[last]
let pb_end = v(xdut.xbias.pb)[last]
let rb_op_mv = $rb_base * 1e3
let pb_op_mv = $pb_base * 1e3
let rb_error_mv = (rb_end - $rb_base) * 1e3
let pb_error_mv = (pb_end - $pb_base) * 1e3
print rb_op_mv pb_op_mv rb_error_mv pb_error_mv
if started > 0
  let started_us = started * 1e6
  print started_us
else
  echo "startup: rb never rose through half of its operating point"
end
.endc
.end
