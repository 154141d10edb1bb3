hold: for each level, VDDA from 0 V to the level in 1 ms and held 100 ms, up to {vdd}, and after the release down to the level in 1 us and held 100 ms

* Each level is one transient of the same deck (alterparam and reset, one model load). The brown-out edge comes
* 900 us after VDDA leaves the first hold; the release must come between the two, or the measure fails and the
* run is void, so a block that never recovers can't pass on a low rst_n.
.param level = 1.0
vsupply vdda 0 pwl(0 0 1m {level} 101m {level} 101.1m {vdd} 102m {vdd} 102.001m {level} 202m {level})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

bhalf half 0 v=v(rst_n)-0.5*v(vdda)

.control
foreach lev 1.0 1.5 1.9 2.2 2.5
  alterparam level = $lev
  reset
  tran 10u 202m 0 50u
  meas tran peak_first max v(rst_n) from=0 to=101m
  meas tran t_rel when v(half)=0 rise=1 from=101m to=102m
  meas tran peak_second max v(rst_n) from=102.011m to=202m
  let recover_us = 1e6 * (t_rel - 101m)
  let first_v = peak_first
  let second_v = peak_second
  echo "hold_level_v = $lev"
  echo "recover_us = $&recover_us"
  echo "peak_v = $&first_v"
  echo "peak_v = $&second_v"
end
.endc
.end
