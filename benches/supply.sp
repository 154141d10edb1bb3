supply: VDDA up to {vdd} in 20 us, rst_n released and settled; current into VDDA

vsupply vdda 0 pwl(0 0 20u {vdd})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

.control
tran 1u 2m 0 5u
* released: rst_n above half of VDDA
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_up when v(half)=0 rise=1 from=t_v05 to=1m
meas tran isup avg i(vsupply) from=1.5m to=2m
meas tran rst_end find v(rst_n) at=2m
let released_us = 1e6 * t_up
let iq_ua = -1e6 * isup
let rst_end_v = rst_end
echo "released_us = $&released_us"
echo "iq_ua = $&iq_ua"
echo "rst_end_v = $&rst_end_v"
.endc
.end
