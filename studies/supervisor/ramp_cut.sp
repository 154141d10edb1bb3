ramp_cut: the ramp bench's power-up alone at a step of ramp/1000 for 500 us, against a rising trip given as a parameter

.param ramp = 10u
.param vrise = 2.8178
vsupply vdda 0 pwl(0 0 {ramp} {vdd} {ramp + 500u} {vdd})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f
vramp ramptime 0 {ramp}
vtrip trip 0 {vrise}

.control
op
let ramp_time = v(ramptime)
let rise_trip = v(trip)
set trip_v = "$&rise_trip"
let stop = ramp_time + 500u
let fine = ramp_time / 1000
tran $&fine $&stop 0 $&fine
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_cross when v(vdda)=$trip_v rise=1
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_rel when v(half)=0 rise=1 from=t_v05
meas tran peak max v(rst_n) from=0 to=t_cross
meas tran vrel find v(vdda) at=t_rel
let peak_below_rise_v = peak
let release_margin_mv = 1000 * (vrel - $trip_v)
echo "peak_below_rise_v = $&peak_below_rise_v"
echo "release_margin_mv = $&release_margin_mv"
.endc
.end
