ramp: VDDA from 0 V to {vdd} in {ramp}, held, dipped to 2.55 V, then a slow rise 2.65 to 2.95 V at 20 mV/ms for the rising trip

.param ramp = 10u
.param t0 = {ramp + 500u}
vsupply vdda 0 pwl(0 0 {ramp} {vdd} {t0} {vdd} {t0 + 100u} 2.55 {t0 + 200u} 2.55 {t0 + 300u} 2.65 {t0 + 400u} 2.65 {t0 + 15.4m} 2.95)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

* the start of the dip as a node voltage, for the control script
vdip diptime 0 {t0}

* released: rst_n above half of VDDA
bhalf half 0 v=v(rst_n)-0.5*v(vdda)

.control
op
let dip = v(diptime)
set dip_start = "$&dip"
let rise_start = dip + 400u
set rise_from = "$&rise_start"
let stop = dip + 15.4m
tran 1u $&stop 0 10u
* low through the dip, then the rising trip on the slow rise
meas tran t_low when v(rst_n)=0.3 fall=1 from=$dip_start
meas tran t_rise when v(half)=0 rise=1 from=$rise_from
meas tran vrise find v(vdda) at=t_rise
* the power-up ramp alone: the first time VDDA reaches the rising trip, and the first release
meas tran t_cross when v(vdda)=vrise rise=1
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_rel when v(half)=0 rise=1 from=t_v05 to=$dip_start
meas tran peak max v(rst_n) from=0 to=t_cross
meas tran vrel find v(vdda) at=t_rel
let dip_low_us = 1e6 * (t_low - $dip_start)
let peak_below_rise_v = peak
let release_margin_mv = 1000 * (vrel - vrise)
let vrise_v = vrise
echo "dip_low_us = $&dip_low_us"
echo "vrise_v = $&vrise_v"
echo "peak_below_rise_v = $&peak_below_rise_v"
echo "release_margin_mv = $&release_margin_mv"
.endc
.end
