* trip points of the comparator from slow input ramps
.param vcm=0.4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinn inn 0 {vcm}
Vinp inp inn pwl(0 -0.06 120u 0.06 240u -0.06)
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.control
foreach point 0.4 0.5 0.6 0.7 0.8
  alterparam vcm=$point
  reset

  * 1 mV/us up and down, so each trip lags by the delay times 1 mV/us
  tran 50n 240u 0 50n
  let halfway = v(vdd)[0] / 2
  set half_value = "$&halfway"
  meas tran rising find v(inp) when v(out)=$half_value rise=1
  meas tran falling find v(inp) when v(out)=$half_value fall=1
  let offset = floor(((rising + falling) / 2 - $point) * 1e6 + 0.5) / 1000
  let hysteresis = floor((rising - falling) * 1e6 + 0.5) / 1000
  echo "offset_mv = $&offset"
  echo "hyst_mv = $&hysteresis"
  if $point = 0.4
    echo "offset_0v4_mv = $&offset"
  end
  if $point = 0.6
    echo "offset_0v6_mv = $&offset"
  end
  if $point = 0.8
    echo "offset_0v8_mv = $&offset"
  end
end
.endc
.end
