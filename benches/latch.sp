* effective ratio of the decision stage fed by two currents
.param itot=2u
Vss vss 0 0
Vshare share 0 pwl(0 -0.5 2m 0.5 4m -0.5)
Bop vss op i={itot*(1-v(share))/2}
Bon vss on i={itot*(1+v(share))/2}
Xdut op on vss cmp_latch

.control
foreach total 2 4 8
  alterparam itot={$total}u
  reset

  * a slow ramp of the current share up and back, so each flip shows where its branch ends
  tran 200n 4m 0 200n
  let difference = v(op) - v(on)
  meas tran up find v(share) when difference=0 cross=1
  meas tran down find v(share) when difference=0 cross=2
  let ratio_up = (1 + up) / (1 - up)
  let ratio_down = (1 - down) / (1 + down)
  echo "r_eff_up_{$total}ua = $&ratio_up"
  echo "r_eff_down_{$total}ua = $&ratio_down"
end
.endc
.end
