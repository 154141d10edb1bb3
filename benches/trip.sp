trip: VDDA up to {vdd} and released, a fast triangle to find the trips, then a slow one through each of them; falling and rising trips

* The first run sweeps 2.85 to 2.55 to 2.95 V at 20 mV/ms, where the comparator lags the ramp by about 3 mV a trip.
* The second run, after alterparam and reset on the same sample, comes down fast to 12 mV above the first falling
* trip and sweeps 24 mV through it at {slow} mV/ms, then goes up at 20 mV/ms to 12 mV below the first rising trip
* and sweeps 24 mV through that at {slow} mV/ms. Each trip must fall inside its slow sweep, or its measure fails and
* the run is void. At 2 mV/ms the release delay adds about 0.1 mV to the rising trip.
.param slow = 2
.param search = 1
.param fall0 = 2.7
.param rise0 = 2.8
.param f1 = {fall0 + 0.012}
.param f2 = {fall0 - 0.012}
.param r1 = {rise0 - 0.012}
.param r2 = {rise0 + 0.012}
.param tf = {1m + 0.024 / slow}
.param tr = {tf + (r1 - f2) / 20}
.param te = {tr + 0.024 / slow}
vsupply vdda 0 pwl(0 0 20u {vdd} 300u {vdd} 400u {search > 0 ? 2.85 : f1} 1m {search > 0 ? 2.85 : f1}
+ {search > 0 ? 16m : tf} {search > 0 ? 2.55 : f2} {search > 0 ? 36m : tr} {search > 0 ? 2.95 : r1}
+ {search > 0 ? 36.001m : te} {search > 0 ? 2.95 : r2})
* the slow rate in mV/ms, for the control script
vrate rate 0 {slow}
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
let fast_fall_v = vfall
let fast_rise_v = vrise
echo "released_us = $&released_us"
echo "fast_fall_v = $&fast_fall_v"
echo "fast_rise_v = $&fast_rise_v"

meas tran slow find v(rate) at=0
alterparam search = 0
alterparam fall0 = $&fast_fall_v
alterparam rise0 = $&fast_rise_v
reset
let window = 0.024 / slow
let window_fall = 1m + window
let window_rise = window_fall + (fast_rise_v - fast_fall_v) / 20
let stop = window_rise + window + 0.5m
set window_fall = "$&window_fall"
set window_rise = "$&window_rise"
set stop = "$&stop"
tran 10u $stop 0 10u
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_fall when v(rst_n)=0.3 fall=1 from=1m to=$window_fall
meas tran t_rise when v(half)=0 rise=1 from=$window_rise to=$stop
meas tran vfall find v(vdda) at=t_fall
meas tran vrise find v(vdda) at=t_rise
let vfall_v = vfall
let vrise_v = vrise
let hyst_mv = 1000 * (vrise - vfall)
echo "vfall_v = $&vfall_v"
echo "vrise_v = $&vrise_v"
echo "hyst_mv = $&hyst_mv"
.endc
.end
