hold: VDDA held 100 ms at levels from 1.0 to 2.5 V after a 1 ms power-up and after a brown-out from {vdd}; and a 0.33 V/ms power-up stalled below the rising trip

* Each case is one transient of the same deck (alterparam and reset, one model load). After the first hold VDDA
* returns to {vdd}, and the release must come within 900 us, or the measure fails and the run is void, so a block
* that never recovers can't pass on a low rst_n. The brown-out edge and the second hold follow in the level cases.
.param level = 1.0
.param stall = 0
.param trise = {stall > 0 ? level / 330 : 1m}
vsupply vdda 0 pwl(0 0 {trise} {level} {trise + 100m} {level} {trise + 100.1m} {vdd} {trise + 101m} {vdd}
+ {trise + 101.001m} {level} {trise + 201m} {level})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

.control
* levels
foreach lev 1.0 1.5 1.9 2.2 2.5
  alterparam level = $lev
  reset
  tran 10u 202m 0 50u
  * released: rst_n above half of VDDA
  let half = v(rst_n) - 0.5 * v(vdda)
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

* The stalls start from the VDDA at which supply_ok first rises on the same ramp, about 1.2 to 2.1 V over the
* corners. The search starts at VDDA = 1.0 V, because below it supply_ok can sit partly up on leakage while the
* block has no bias.
alterparam stall = 1
alterparam level = 3.3
reset
tran 10u 10m 0 10u
let half = v(rst_n) - 0.5 * v(vdda)
let okhalf = v(xdut.sok) - 0.5 * v(vdda)
meas tran t_one when v(vdda)=1.0 rise=1
meas tran t_ok when v(okhalf)=0 rise=1 from=t_one
meas tran v_ok find v(vdda) at=t_ok
let ok_rise_v = v_ok
echo "ok_rise_v = $&ok_rise_v"
let stall_low = v_ok + 0.02
let stall_high = v_ok + 0.1
set stalls = ( $&stall_low $&stall_high 1.9 2.0 2.1 )

foreach lev $stalls
  alterparam level = $lev
  reset
  let hold_end = $lev / 330 + 100m
  let stop = hold_end + 1m
  set hold_end = "$&hold_end"
  set stop = "$&stop"
  tran 10u $stop 0 10u
  let half = v(rst_n) - 0.5 * v(vdda)
  meas tran peak_stall max v(rst_n) from=0 to=$hold_end
  meas tran t_rel when v(half)=0 rise=1 from=$hold_end to=$stop
  let recover_us = 1e6 * (t_rel - $hold_end)
  let stall_v = peak_stall
  echo "stall_level_v = $lev"
  echo "recover_us = $&recover_us"
  echo "peak_v = $&stall_v"
end
.endc
.end
