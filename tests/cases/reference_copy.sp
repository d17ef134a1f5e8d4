* current of MP1 of cmp_bias against its copy in the start-up bench
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vinn inn 0 0.6
Vinp inp inn 0.05
Cload out 0 50f
Xdut vdd vss inp inn out comparator
Egate copy_gate 0 xdut.vbp 0 1
Vcopy copy_drain copy_gate 0
Xcopy copy_drain copy_gate vdd vdd bias_mirror_copy
.option method=gear

.control
* the device vector of MP1 depends on the kit, so the test names it in mp1_current
save i(vcopy) $mp1_current
tran 10n 30u 0 50n
meas tran copy_a find i(vcopy) at=30u
meas tran mp1_a find $mp1_current at=30u
let copy_ua = copy_a * 1e6
let mp1_ua = mp1_a * 1e6
echo "copy_ua = $&copy_ua"
echo "mp1_ua = $&mp1_ua"
.endc
.end
