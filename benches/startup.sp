* start-up of the comparator from supply ramps of 1 us, 10 us and 1 ms
.param ramp=1u vd=0.05
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vinn inn 0 0.6
Vinp inp inn {vd}
Cload out 0 50f
Xdut vdd vss inp inn out comparator

* gear integration, because the default trapezoidal rule stopped the 1 ms ramp of the
* extracted comparator at ss_cold with a timestep too small on OUT
.option method=gear

.control
foreach difference 0.05 -0.05
  foreach rise 1u 10u 1m
    alterparam vd=$difference
    alterparam ramp=$rise
    reset

    * the output is read 10 us after the ramp, so the run goes 1 us further
    let check = $rise + 10u
    let finish = $rise + 11u
    let largest = $rise / 1000
    if largest < 50n
      let largest = 50n
    end
    set check_value = "$&check"
    set finish_value = "$&finish"
    set largest_value = "$&largest"
    tran 10n $finish_value 0 $largest_value
    meas tran out_v find v(out) at=$check_value
    meas tran supply_v find v(vdd) at=$check_value
    meas tran bias_nr_v find v(xdut.xbias.nr) at=$check_value

    * high above 90% of VDD with INP above INN, low under 10% with INP below
    let correct = out_v gt (0.9 * supply_v)
    if $difference < 0
      let correct = out_v lt (0.1 * supply_v)
    end
    let reference_mv = bias_nr_v * 1000
    echo "startup_ok = $&correct"
    echo "bias_nr_mv = $&reference_mv"
  end
end
.endc
.end
