* delay of the comparator at 10 mV past each trip into 50 fF, trips from slow input ramps
.param vcm=0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
Vinn inn 0 {vcm}
Vinp inp inn pwl(0 -0.06 120u 0.06 240u -0.06)
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.control
foreach point 0.4 0.6 0.8
  alterparam vcm=$point
  reset

  * coarse trips at 1 mV/us from 60 mV below INN to 60 mV above and back
  alter @vinp[pwl] = [ 0 -0.06 120u 0.06 240u -0.06 ]
  tran 50n 240u 0 50n
  let difference = v(inp) - v(inn)
  meas tran coarse_rising find difference when v(out)=v(half) rise=1
  meas tran coarse_falling find difference when v(out)=v(half) fall=1
  let value = coarse_rising - 0.003
  set upfrom_value = "$&value"
  let value = coarse_rising + 0.0005
  set upto_value = "$&value"
  let value = coarse_falling + 0.003
  set downfrom_value = "$&value"
  let value = coarse_falling - 0.0005
  set downto_value = "$&value"

  * The coarse trips lag by the delay times 1 mV/us, up to 0.3 mV on ihp-sg13g2 and 1.2 mV on
  * sky130A, so each trip is found again in a window of 3.5 mV at 0.1 mV/us that begins 3 mV
  * before it. The windows start from 60 mV below INN, where the operating point has one branch.
  alter @vinp[pwl] = [ 0 -0.06 5u $upfrom_value 40u $upto_value 42u $downfrom_value 77u $downto_value ]
  tran 10n 77u 0 40n
  let difference = v(inp) - v(inn)
  meas tran rising find difference when v(out)=v(half) rise=1
  meas tran falling find difference when v(out)=v(half) fall=1
  let high = rising + 0.01
  let low = falling - 0.01
  let middle = $point + (rising + falling) / 2
  let halfway = v(half)[0]
  set above_value = "$&high"
  set below_value = "$&low"
  set middle_value = "$&middle"
  set half_value = "$&halfway"

  * steps of 1 ns from 10 mV below the lower trip to 10 mV above the upper one and back
  alter @vinp[pwl] = [ 0 $below_value 1u $below_value 1.001u $above_value 3u $above_value 3.001u $below_value ]
  tran 1n 4u 0 1n
  meas tran rise_delay trig v(inp) val=$middle_value rise=1 targ v(out) val=$half_value rise=1
  meas tran fall_delay trig v(inp) val=$middle_value fall=1 targ v(out) val=$half_value fall=1
  let rise_ns = rise_delay * 1e9
  let fall_ns = fall_delay * 1e9
  echo "delay_ns = $&rise_ns"
  echo "delay_ns = $&fall_ns"
end
.endc
.end
