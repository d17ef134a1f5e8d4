* supply current of the comparator in both output states at three common-mode levels
.param vcm=0.6 vd=-0.05
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinn inn 0 {vcm}
Vinp inp inn {vd}
Cload out 0 50f
Xdut vdd vss inp inn out comparator

.control
foreach level 0.4 0.6 0.8
  foreach difference -0.05 0.05
    alterparam vcm=$level
    alterparam vd=$difference
    reset
    op
    let supply = -i(Vdd) * 1e6
    echo "idd_ua = $&supply"
  end
end
.endc
.end
