* comparator bring-up, delay at 10 mV past each trip into 50 fF
{models}
.temp {temp}
{cells}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vinn INN 0 {common_mode}
Vinp INP 0 PWL(0 {low} 200n {low} 201n {high} 1.2u {high} 1.201u {low})
Xdut VDD VSS INP INN OUT comparator
Cout OUT 0 50f

.control
tran 0.5n 2.2u
meas tran rise_s trig v(INP) val={middle} rise=1 targ v(OUT) val={half} rise=1
meas tran fall_s trig v(INP) val={middle} fall=1 targ v(OUT) val={half} fall=1
echo delay_rise_s = $&rise_s
echo delay_fall_s = $&fall_s

* crossing of the decision nodes after each step
let decision = v(xdut.OP) - v(xdut.ON)
meas tran crossing_rise_s trig v(INP) val={middle} rise=1 targ decision val=0 rise=1 td=200n
meas tran crossing_fall_s trig v(INP) val={middle} fall=1 targ decision val=0 fall=1 td=1.2u
echo crossing_rise_s = $&crossing_rise_s
echo crossing_fall_s = $&crossing_fall_s
.endc
.end
