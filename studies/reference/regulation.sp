regulation: VDDA from {vdd} down to 0.8 V and back at 0.01 V/ms, a rise from the operating point at 0.8 V, and a power-up from 0 V at 0.33 V/ms

* One supply shape for the three runs: held at top, down to low, held for settle, up to {vdd} at rate (V/ms), held
.param top = {vdd}
.param low = 0.8
.param rate = 0.01
.param settle = 5
.param t1 = 0.2m
.param t2 = {t1 + max((top - low) / rate * 1m, 10u)}
.param t3 = {t2 + settle}
.param t4 = {t3 + (vdd - low) / rate * 1m}
.param t5 = {t4 + 2m}
.csparam low = {low}
.csparam rate = {rate}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t3 = {t3}
.csparam t4 = {t4}
.csparam t5 = {t5}

vsupply vdda 0 pwl(0 {top} {t1} {top} {t2} {low} {t3} {low} {t4} {vdd} {t5} {vdd})
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* Vref's distance from its value at the top, and supply_ok against half of VDDA
vfinal final 0 0
bdistance distance 0 v=abs(v(vref)-v(final))
bhalf half 0 v=v(sok)-0.5*v(vdda)

.control
* final value: Vref at {vdd} before the ramp
op
let vref_top_v = v(vref)
set vref_top = "$&vref_top_v"
alter vfinal dc = $vref_top

* brown-out to 0.8 V and back, one step per mV of VDDA at most
let step = 1e-6 / rate
tran $&step $&t5 0 $&step

* falling: regulation limit and lockout
meas tran t_reg when v(distance)=0.01 rise=1 from=$&t1 to=$&t2
meas tran vdda_reg find v(vdda) at=t_reg
meas tran t_down when v(half)=0 fall=1 from=$&t1 to=$&t2
meas tran vdda_down find v(vdda) at=t_down
meas tran t_down_last when v(half)=0 fall=last from=$&t1 to=$&t2
meas tran vdda_down_last find v(vdda) at=t_down_last

* the last second at 0.8 V
let t_second = t3 - 1
meas tran vref_second find v(vref) at=$&t_second
meas tran vref_low find v(vref) at=$&t3
meas tran half_low find v(half) at=$&t3

* rising: first rise, last rise and regulation regained
meas tran t_up_first when v(half)=0 rise=1 from=$&t3 to=$&t4
meas tran vdda_up_first find v(vdda) at=t_up_first
meas tran vref_up_first find v(vref) at=t_up_first
meas tran t_up when v(half)=0 rise=last from=$&t3 to=$&t4
meas tran vdda_up find v(vdda) at=t_up
meas tran vref_up find v(vref) at=t_up
meas tran t_reg_up when v(distance)=0.01 fall=last from=$&t3 to=$&t5
meas tran vdda_reg_up find v(vdda) at=t_reg_up
let reg_v = vdda_reg
let lockout_v = vdda_down
let down_spread_mv = 1000 * (vdda_down - vdda_down_last)
let low_vref_v = vref_low
let low_drift_mv = 1000 * (vref_low - vref_second)
let low_ok_margin_v = half_low
let up_first_v = vdda_up_first
let up_first_error_mv = 1000 * (vref_up_first - $vref_top)
let lockout_up_v = vdda_up
let lockout_up_error_mv = 1000 * (vref_up - $vref_top)
let reg_up_v = vdda_reg_up

* rises of supply_ok on the way up
let n = length(time)
let last = n - 1
let before = n - 2
let above = v(half) gt 0
let ahead = above[1,$&last]
let behind = above[0,$&before]
let later = time[1,$&last]
let inside = (later gt t3) * (later lt t4)
let up_rises = mean(((ahead - behind) gt 0.5) * inside) * length(inside)
let up_pulse_mv = 0
if vdda_up_first < vdda_up - 0.001
  meas tran t_up_drop when v(half)=0 fall=1 from=t_up_first
  meas tran vdda_up_drop find v(vdda) at=t_up_drop
  let up_pulse_mv = 1000 * (vdda_up_drop - vdda_up_first)
end

* margins
let margin_low_mv = 1000 * (lockout_v - reg_v)
let highest = lockout_v
if lockout_up_v > highest
  let highest = lockout_up_v
end
let margin_high_mv = 1000 * (2.5 - highest)

echo "vref_top_v = $vref_top"
echo "reg_v = $&reg_v"
echo "lockout_v = $&lockout_v"
echo "down_spread_mv = $&down_spread_mv"
echo "low_vref_v = $&low_vref_v"
echo "low_drift_mv = $&low_drift_mv"
echo "low_ok_margin_v = $&low_ok_margin_v"
echo "up_first_v = $&up_first_v"
echo "up_first_error_mv = $&up_first_error_mv"
echo "lockout_up_v = $&lockout_up_v"
echo "lockout_up_error_mv = $&lockout_up_error_mv"
echo "up_pulse_mv = $&up_pulse_mv"
echo "up_rises = $&up_rises"
echo "reg_up_v = $&reg_up_v"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"

* up from the operating point at 0.8 V, after 1 s there
alterparam top = $&low
alterparam settle = 1
reset
let step = 1e-6 / rate
tran $&step $&t5 0 $&step

meas tran vref_cold_start find v(vref) at=$&t2
meas tran vref_cold find v(vref) at=$&t3
meas tran half_cold find v(half) at=$&t3
meas tran t_cold_first when v(half)=0 rise=1 from=$&t3 to=$&t4
meas tran vdda_cold_first find v(vdda) at=t_cold_first
meas tran vref_cold_first find v(vref) at=t_cold_first
meas tran okb_cold_first find v(xref.okb) at=t_cold_first
meas tran st_cold_first find v(xref.st) at=t_cold_first
meas tran t_cold when v(half)=0 rise=last from=$&t3 to=$&t4
meas tran vdda_cold find v(vdda) at=t_cold
let cold_vref_v = vref_cold
let cold_drift_mv = 1000 * (vref_cold - vref_cold_start)
let cold_ok_margin_v = half_cold
let cold_first_v = vdda_cold_first
let cold_first_error_mv = 1000 * (vref_cold_first - $vref_top)
let cold_lockout_v = vdda_cold

* rises of supply_ok on the way up
let n = length(time)
let last = n - 1
let before = n - 2
let above = v(half) gt 0
let ahead = above[1,$&last]
let behind = above[0,$&before]
let later = time[1,$&last]
let inside = (later gt t3) * (later lt t4)
let cold_rises = mean(((ahead - behind) gt 0.5) * inside) * length(inside)
let cold_pulse_mv = 0
if vdda_cold_first < vdda_cold - 0.001
  meas tran t_cold_drop when v(half)=0 fall=1 from=t_cold_first
  meas tran vdda_cold_drop find v(vdda) at=t_cold_drop
  let cold_pulse_mv = 1000 * (vdda_cold_drop - vdda_cold_first)
end

echo "cold_vref_v = $&cold_vref_v"
echo "cold_drift_mv = $&cold_drift_mv"
echo "cold_ok_margin_v = $&cold_ok_margin_v"
echo "cold_first_v = $&cold_first_v"
echo "cold_first_error_mv = $&cold_first_error_mv"
echo "cold_first_okb_v = $&okb_cold_first"
echo "cold_first_st_v = $&st_cold_first"
echo "cold_pulse_mv = $&cold_pulse_mv"
echo "cold_rises = $&cold_rises"
echo "cold_lockout_v = $&cold_lockout_v"

* power-up from 0 V at 0.33 V/ms
alterparam top = 0
alterparam low = 0
alterparam settle = 0.1m
alterparam rate = 0.33
reset
let step = 1e-6 / rate
tran $&step $&t5 0 $&step

* Below about 0.65 V supply_ok can follow VDDA through leakage, so a rise counts only above 0.8 V.
meas tran t_floor when v(vdda)=0.8 rise=1
meas tran half_floor find v(half) at=t_floor
meas tran t_first when v(half)=0 rise=1 from=t_floor
meas tran vdda_first find v(vdda) at=t_first
meas tran vref_first find v(vref) at=t_first
meas tran okb_first find v(xref.okb) at=t_first
meas tran st_first find v(xref.st) at=t_first
meas tran t_last when v(half)=0 rise=last from=t_floor
meas tran vdda_last find v(vdda) at=t_last
meas tran vref_last find v(vref) at=t_last
meas tran vref_end find v(vref) at=$&t5
let floor_ok_margin_v = half_floor
let first_rise_v = vdda_first
let first_rise_error_mv = 1000 * (vref_first - $vref_top)
let last_rise_v = vdda_last
let last_rise_error_mv = 1000 * (vref_last - $vref_top)
let powerup_end_mv = 1000 * (vref_end - $vref_top)

* rises of supply_ok above 0.8 V
let n = length(time)
let last = n - 1
let before = n - 2
let above = v(half) gt 0
let ahead = above[1,$&last]
let behind = above[0,$&before]
let later = time[1,$&last]
let inside = (later gt t_floor) * (later lt t5)
let powerup_rises = mean(((ahead - behind) gt 0.5) * inside) * length(inside)
let first_pulse_us = 0
if vdda_first < vdda_last - 0.001
  meas tran t_drop when v(half)=0 fall=1 from=t_first
  let first_pulse_us = 1e6 * (t_drop - t_first)
end

echo "floor_ok_margin_v = $&floor_ok_margin_v"
echo "first_rise_v = $&first_rise_v"
echo "first_rise_error_mv = $&first_rise_error_mv"
echo "first_okb_v = $&okb_first"
echo "first_st_v = $&st_first"
echo "first_pulse_us = $&first_pulse_us"
echo "powerup_rises = $&powerup_rises"
echo "last_rise_v = $&last_rise_v"
echo "last_rise_error_mv = $&last_rise_error_mv"
echo "powerup_end_mv = $&powerup_end_mv"
.endc
.end
