step: VDDA up to {vdd} and released, then down to 2.4 V in 1 us with rst_n loaded by 1 pF; assertion delay

* From the edge on, the corners of vgrid, a source that drives nothing else, cap the time step at {grid}; halving
* grid moves delay_us by less than 0.02 us at sf -40 C. A 1 us step read the delay in jumps of about 0.8 us.
.param grid = 50n
vsupply vdda 0 pwl(0 0 20u {vdd} 400u {vdd} 401u 2.4 430u 2.4)
vgrid grid 0 pulse(0 1 400u {grid} {grid} {grid} {4 * grid})
rgrid grid 0 1meg
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

.control
tran 0.1u 430u 0 1u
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
