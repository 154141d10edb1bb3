step: VDDA up to {vdd} and released, then down to 2.4 V in 1 us with rst_n loaded by 1 pF; assertion delay

vsupply vdda 0 pwl(0 0 20u {vdd} 400u {vdd} 401u 2.4 600u 2.4)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

.control
tran 0.1u 600u 0 1u
* released: rst_n above half of VDDA
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_up when v(half)=0 rise=1 from=t_v05 to=400u
meas tran t_low when v(rst_n)=0.3 fall=1 from=400u
meas tran t_half when v(half)=0 fall=1 from=400u
let released_us = 1e6 * t_up
let delay_us = 1e6 * (t_low - 400u)
let delay_half_us = 1e6 * (t_half - 400u)
echo "released_us = $&released_us"
echo "delay_us = $&delay_us"
echo "delay_half_us = $&delay_half_us"
.endc
.end
