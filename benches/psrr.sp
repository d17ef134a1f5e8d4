* rejection of a 1 MHz supply ripple at the trip points
Vdd vdd 0 dc {vdd} sin({vdd} 0 1meg 0 0 0)
Vss vss 0 0
Vhalf half 0 {vdd/2}
Vinn inn 0 0.6
Vinp inp inn pwl(0 -0.02 2u -0.02 42u 0.02 44u 0.02 84u -0.02)
Cload out 0 50f
Xdut vdd vss inp inn out comparator

* gear integration, as in the start-up bench
.option method=gear

.control
* coarse trips without ripple, from 20 mV below INN to 20 mV above and back at 1 mV/us
tran 10n 84u 0 200n
let difference = v(inp) - v(inn)
meas tran coarse_rising find difference when v(out)=v(half) rise=1
meas tran coarse_falling find difference when v(out)=v(half) fall=1
let supply = v(vdd)[0]
set supply_value = "$&supply"
let value = coarse_falling - 0.002
set start_value = "$&value"
let value = coarse_rising - 0.0012
set upfrom_value = "$&value"
let value = coarse_rising + 0.0003
set upto_value = "$&value"
let value = coarse_falling + 0.0012
set downfrom_value = "$&value"
let value = coarse_falling - 0.0003
set downto_value = "$&value"
alter @vinp[pwl] = [ 0 $start_value 2u $upfrom_value 17u $upto_value 19u $downfrom_value 34u $downto_value ]

* windows of 1.5 mV at 0.1 mV/us, since the coarse trips lag by the delay times 1 mV/us
tran 10n 34u 0 40n
let difference = v(inp) - v(inn)
meas tran rising find difference when v(out)=v(half) rise=1
meas tran falling find difference when v(out)=v(half) fall=1

* the trips and the shift are kept in control variables, since each run opens a new plot
set upper_value = "$&rising"
set lower_value = "$&falling"
set shift_value = 0
foreach angle 0 45 90 135 180 225 270 315
  alter @vdd[sin] = [ $supply_value 0.02 1meg 0 0 $angle ]
  tran 10n 34u 0 40n
  let difference = v(inp) - v(inn)
  meas tran rising find difference when v(out)=v(half) rise=1
  meas tran falling find difference when v(out)=v(half) fall=1
  let shift = $shift_value
  let shift_up = abs(rising - $upper_value)
  let shift_down = abs(falling - $lower_value)
  if shift_up gt shift
    let shift = shift_up
  end
  if shift_down gt shift
    let shift = shift_down
  end
  set shift_value = "$&shift"
end

* shifts under 5 uV read as 5 uV, the step error of the trips at a 40 ns step
let shift = $shift_value
if shift lt 5u
  let shift = 5u
end
let rejection = 20 * log10(0.02 / shift)
echo "psrr_db = $&rejection"
.endc
.end
