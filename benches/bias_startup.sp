* start-up of the bias reference from supply ramps of 1 us and 100 us
.param ramp=1u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vinn inn 0 0.6
Vinp inp inn 0.05
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.option method=gear

.control
foreach rise 1u 100u
  alterparam ramp=$rise
  reset

  * the drain current of MS3 is a device vector whose name depends on the kit, so the
  * configuration names it in the variable startup_drain, and an unset name stops the
  * run. The save must follow reset, which drops device vectors from the list.
  save v(xdut.xbias.nr) $startup_drain

  * OUT is read 10 us after the ramp in the start-up bench, so the reference is checked
  * then. The slowest start on the sky130A schematic ends about 135 us after a 100 us
  * ramp, so the final value is read 1 ms after the ramp.
  let check = $rise + 10u
  let half = $rise + 500u
  let finish = $rise + 1m
  set check_value = "$&check"
  set half_value = "$&half"
  set finish_value = "$&finish"

  * steps over 50 ns move the start after a 1 us ramp by tens of microseconds
  tran 10n $finish_value 0 50n
  meas tran final_v find v(xdut.xbias.nr) at=$finish_value
  meas tran check_v find v(xdut.xbias.nr) at=$check_value
  meas tran half_v find v(xdut.xbias.nr) at=$half_value
  meas tran drain_a find $startup_drain at=$finish_value

  * a reference that never starts has a final value near zero, which it trivially
  * reaches, so a final value under 10 mV counts as no start
  let level = 0.9 * final_v
  let running = final_v gt 10m
  let started = running and (check_v ge level)
  let branch_na = drain_a * 1e9
  echo "bias_start_ok = $&started"
  echo "startup_branch_na = $&branch_na"
  if running
    set level_value = "$&level"
    meas tran reached when v(xdut.xbias.nr)=$level_value rise=1
    let after_us = (reached - $rise) * 1e6
    echo "bias_start_us = $&after_us"

    * the change over the second half of the hold shows that the final value has settled
    let drift_pct = (final_v - half_v) / final_v * 100
    echo "bias_hold_drift_pct = $&drift_pct"
  else
    echo "the reference did not start"
  end
end
.endc
.end
