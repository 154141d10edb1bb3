trip: VDDA up to {vdd} and released, then a triangle 2.85 to 2.55 to 2.95 V at 20 mV/ms; falling and rising trips

vsupply vdda 0 pwl(0 0 20u {vdd} 300u {vdd} 400u 2.85 1m 2.85 16m 2.55 36m 2.95)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

.control
tran 10u 36m 0 10u
* released: rst_n above half of VDDA
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_up when v(half)=0 rise=1 from=t_v05 to=300u
meas tran t_fall when v(rst_n)=0.3 fall=1 from=400u
meas tran t_rise when v(half)=0 rise=1 from=16m
meas tran vfall find v(vdda) at=t_fall
meas tran vrise find v(vdda) at=t_rise
let released_us = 1e6 * t_up
let vfall_v = vfall
let vrise_v = vrise
let hyst_mv = 1000 * (vrise - vfall)
echo "released_us = $&released_us"
echo "vfall_v = $&vfall_v"
echo "vrise_v = $&vrise_v"
echo "hyst_mv = $&hyst_mv"
.endc
.end
