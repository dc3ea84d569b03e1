.control
tran 4n 54u 0 4n
meas tran in_final find v(in) at=53u
meas tran out_final find v(csa_out) at=53u
meas tran in_coarse find v(in) at=29.99u
meas tran in_release find v(in) at=33.99u
meas tran out_release find v(csa_out) at=34.5u
meas tran out_late find v(csa_out) at=37u
let coarse_mv = (in_coarse - in_final) * 1e3
let release_mv = (in_release - in_final) * 1e3
let out_step_mv = (out_release - out_final) * 1e3
let out_late_mv = (out_late - out_final) * 1e3
* start-up: the last time in is 1 mV or more from where the reset holds it
let start_error = abs(v(in) - in_coarse)
meas tran start_s when start_error=1m cross=last from=1u to=29.99u
let in_error = abs(v(in) - in_final)
* the settling time only where in is within 0.9 mV at the release; zero stands for unsettled
let fine_settle_s = 0
if abs(release_mv) < 0.9
  meas tran fine_settle_s when in_error=0.9m cross=last from=30u to=33.99u
end
print coarse_mv release_mv out_step_mv out_late_mv fine_settle_s start_s
.endc
.end
