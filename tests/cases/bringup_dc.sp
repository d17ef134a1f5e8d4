* comparator bring-up, operating points and trip sweeps
{models}
.temp {temp}
{cells}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinn INN 0 0.6
Vinp INP 0 0.65
Xdut VDD VSS INP INN OUT comparator
Cout OUT 0 50f

.control
set wr_singlescale

* both output states, 50 mV either side of 0.6 V
alter Vinp dc=0.65
op
{currents_high}
echo supply_high_a = $&i_supply
echo out_high_v = $&v(OUT)
alter Vinp dc=0.55
op
{currents_low}
echo supply_low_a = $&i_supply
echo out_low_v = $&v(OUT)

* tail and drain nodes with the inputs balanced at each common mode
{headroom}

* trips, each sweep starting outside the hysteresis so that it follows one branch
{sweeps}
.endc
.end
