* trip points of the comparator over the common mode
.param vcm=0.4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}
Vinn inn 0 {vcm}
Vinp inp inn 0
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.control
foreach point 0.4 0.5 0.6 0.7 0.8
  alterparam vcm=$point
  reset

  * upward and downward sweeps, each from the far side so it starts on one branch
  dc Vinp -0.06 0.06 0.0002
  meas dc rising when v(out)=v(half) rise=1
  * the next sweep opens a new plot, so the upper trip is kept in a control variable
  set upper = "$&rising"
  dc Vinp 0.06 -0.06 -0.0002
  meas dc falling when v(out)=v(half) fall=1

  * rounded to 1 uV, since exact symmetry leaves residues near 1e-16 that read as a missing prefix
  let offset = floor(($upper + falling) / 2 * 1e6 + 0.5) / 1000
  let hysteresis = floor(($upper - falling) * 1e6 + 0.5) / 1000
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
