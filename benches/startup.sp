* start-up of the comparator and its bias reference from supply ramps and a supply dip
.param rise=1u dip_start=1 vd=0.05 bottom=0.5
Vdd vdd 0 pwl(0 0 {rise} {vdd} {dip_start} {vdd} {dip_start+1u} {bottom} {dip_start+101u} {bottom}
+ {dip_start+102u} {vdd})
Vss vss 0 0
Vinn inn 0 0.6
Vinp inp inn {vd}
Cload out 0 50f
Xdut vdd vss inp inn out comparator

* copy of MP1 outside the cell
* VBP is no port of the comparator, so the copy reads it as a net of the top cell, which the
* extracted netlist keeps by name. The copy is a diode held at an ideal copy of VBP, so it
* carries the current of MP1 without loading VBP. Its subcircuit comes from the
* configuration's [spice] include.
Egate copy_gate 0 xdut.vbp 0 1
Vcopy copy_drain copy_gate 0
Xcopy copy_drain copy_gate vdd vdd bias_mirror_copy

* gear integration, because the default trapezoidal rule stopped the 1 ms ramp of the
* extracted comparator at ss_cold with a timestep too small on OUT
.option method=gear

.control
* dip 50 us after a 10 us ramp, with 1 us edges and 100 us at 0.5 V
let dip_start = 50u
let dip_end = dip_start + 102u
let after = 10u
let hold = 100u
let floor = 50n

foreach difference 0.05 -0.05
  foreach event 1u 100u 1m dip
    alterparam vd=$difference
    strcmp ramp_run $event dip

    * A larger step moved the start of a reference held near its zero state, so only the
    * 1 ms ramp, which moves VDD by 0.02% a step, steps by 200 ns. OUT stopped the run with a
    * time step too small on ihp-sg13g2 on the 1 us ramp at 50 ns (schematic, ss_cold), on
    * the 100 us ramp at 100 ns (extracted, tt) and on the 1 ms ramp at 500 ns.
    let largest = 50n
    if $ramp_run = 0
      let edge = dip_end
      alterparam rise=10u
      alterparam dip_start=$&dip_start
    else
      let edge = $event
      alterparam rise=$event
      alterparam dip_start=1
      if edge < 5u
        let largest = 20n
      end
      if edge > 500u
        let largest = 200n
      end
    end
    reset
    save v(out) v(vdd) i(vcopy)

    * the runs with INP below INN stop just after the output check
    let check = edge + after
    let half = edge + hold / 2
    let finish = edge + hold
    if $difference < 0
      let finish = check + 1u
    end
    set check_value = "$&check"
    set half_value = "$&half"
    set finish_value = "$&finish"
    set largest_value = "$&largest"
    tran 10n $finish_value 0 $largest_value

    * high above 90% of VDD with INP above INN, low under 10% with INP below
    meas tran out_v find v(out) at=$check_value
    meas tran supply_v find v(vdd) at=$check_value
    let correct = out_v gt (0.9 * supply_v)
    if $difference < 0
      let correct = out_v lt (0.1 * supply_v)
    end
    echo "startup_ok = $&correct"

    * The reference is read with INP above INN only.
    if $difference > 0
      * A reference held in the zero state reaches 90% of its own final value, which is
      * near zero, so a final current under the floor counts as no start.
      meas tran check_a find i(vcopy) at=$check_value
      meas tran half_a find i(vcopy) at=$half_value
      meas tran final_a find i(vcopy) at=$finish_value
      let reference_ua = final_a * 1e6
      let reached_pct = check_a / final_a * 100
      let drift_pct = (final_a - half_a) / final_a * 100
      if final_a < floor
        let reached_pct = 0
        let drift_pct = (final_a - half_a) / floor * 100
        echo "the reference did not start"
      end
      echo "reference_pct = $&reached_pct"
      echo "reference_drift_pct = $&drift_pct"
      echo "reference_ua = $&reference_ua"

      * the reference must run before the dip, or the dip tests a first start
      if $ramp_run = 0
        set before_value = "$&dip_start"
        meas tran before_a find i(vcopy) at=$before_value
        let before_pct = before_a / final_a * 100
        echo "reference_before_dip_pct = $&before_pct"
      end
    end
  end
end
.endc
.end
