* delay of the comparator at 10 mV past each trip into 50 fF
.param vcm=0.6 below=-0.02 above=0.02
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
Vinn inn 0 {vcm}
Vinp inp inn dc 0 pwl(0 {below} 1u {below} 1.001u {above} 3u {above} 3.001u {below})
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.control
foreach point 0.4 0.6 0.8
  alterparam vcm=$point
  reset

  * trip points first, each sweep from the far side
  dc Vinp -0.06 0.06 0.0002
  meas dc rising when v(out)=v(half) rise=1
  set upper = "$&rising"
  dc Vinp 0.06 -0.06 -0.0002
  meas dc falling when v(out)=v(half) fall=1
  let high = $upper + 0.01
  let low = falling - 0.01
  let middle = $point + ($upper + falling) / 2
  let halfway = v(half)[0]
  set above_value = "$&high"
  set below_value = "$&low"
  set middle_value = "$&middle"
  set half_value = "$&halfway"

  * steps of 1 ns from 10 mV below the lower trip to 10 mV above the upper one and back
  alterparam vcm=$point
  alterparam above=$above_value
  alterparam below=$below_value
  reset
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
