hand: the trip bench's triangle with Vref read at each trip, for the hand check of the trips

vsupply vdda 0 pwl(0 0 20u {vdd} 300u {vdd} 400u 2.85 1m 2.85 16m 2.55 36m 2.95)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

.control
tran 10u 36m 0 10u
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_fall when v(rst_n)=0.3 fall=1 from=400u
meas tran t_rise when v(half)=0 rise=1 from=16m
meas tran vfall find v(vdda) at=t_fall
meas tran vrise find v(vdda) at=t_rise
* Vref 200 us (4 mV of VDDA) before each trip, because the tap switches kick it by a few mV as they flip
let before_fall = t_fall - 200u
let before_rise = t_rise - 200u
meas tran vref_fall find v(xdut.vref) at=before_fall
meas tran vref_rise find v(xdut.vref) at=before_rise
let vfall_v = vfall
let vrise_v = vrise
let vref_fall_v = vref_fall
let vref_rise_v = vref_rise
echo "vfall_v = $&vfall_v"
echo "vrise_v = $&vrise_v"
echo "vref_fall_v = $&vref_fall_v"
echo "vref_rise_v = $&vref_rise_v"
.endc
.end
