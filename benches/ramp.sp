ramp: VDDA from 0 V to {vdd} in {ramp}, held, dipped to 2.55 V, then a slow rise 2.65 to 2.95 V at 20 mV/ms for the rising trip

.param ramp = 10u
.param t0 = {ramp + 500u}
vsupply vdda 0 pwl(0 0 {ramp} {vdd} {t0} {vdd} {t0 + 100u} 2.55 {t0 + 200u} 2.55 {t0 + 300u} 2.65 {t0 + 400u} 2.65 {t0 + 15.4m} 2.95)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

* the ramp time and the start of the dip as node voltages, for the control script
vramp ramptime 0 {ramp}
vdip diptime 0 {t0}

.control
op
let dip = v(diptime)
let ramp_end = v(ramptime)
let fine = ramp_end / 1000
set dip_start = "$&dip"
set fine_step = "$&fine"
set ramp_time = "$&ramp_end"
let rise_start = dip + 400u
set rise_from = "$&rise_start"
let stop = dip + 15.4m
set stop = "$&stop"

* whole run: low through the dip, the rising trip on the slow rise, and a first look at the release
tran 1u $stop 0 10u
* released: rst_n above half of VDDA
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_low when v(rst_n)=0.3 fall=1 from=$dip_start
meas tran t_rise when v(half)=0 rise=1 from=$rise_from
meas tran vrise find v(vdda) at=t_rise
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_first when v(half)=0 rise=1 from=t_v05 to=$dip_start
let dip_low_us = 1e6 * (t_low - $dip_start)
let vrise_v = vrise
set vrise = "$&vrise"
echo "dip_low_us = $&dip_low_us"
echo "vrise_v = $&vrise_v"

* The power-up again, with a step of at most ramp/1000, because a coarser step under-reads the peak on the fast
* ramps and moves the release by tens of microseconds. It runs 100 us past the later of the ramp's end and the
* first run's release.
let fine_stop = t_first + 100u
if fine_stop < $ramp_time + 100u
  let fine_stop = $ramp_time + 100u
end
set fine_stop = "$&fine_stop"
tran $fine_step $fine_stop 0 $fine_step
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_cross when v(vdda)=$vrise rise=1
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_rel when v(half)=0 rise=1 from=t_v05
meas tran peak max v(rst_n) from=0 to=t_cross
meas tran vrel find v(vdda) at=t_rel
let peak_below_rise_v = peak
let release_margin_mv = 1000 * (vrel - $vrise)
echo "peak_below_rise_v = $&peak_below_rise_v"
echo "release_margin_mv = $&release_margin_mv"
.endc
.end
