defaults: a 0.33 V/ms power-up, with good and done read while supply_ok is still low

vsupply vdda 0 pwl(0 0 10m 3.3)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

.control
tran 10u 10m 0 10u
let okhalf = v(xdut.sok) - 0.5 * v(vdda)
let okstart = v(xdut.sok) - 0.1 * v(vdda)
* from VDDA = 1.0 V, where transistors start to conduct, until supply_ok first starts to rise (10 % of VDDA)
meas tran t_one when v(vdda)=1.0 rise=1
meas tran t_ok when v(okhalf)=0 rise=1 from=t_one
meas tran t_start when v(okstart)=0 rise=1 from=t_one
meas tran v_ok find v(vdda) at=t_ok
meas tran good_max max v(xdut.good) from=t_one to=t_start
meas tran done_max max v(xdut.done) from=t_one to=t_start
meas tran vref_at_ok find v(xdut.vref) at=t_ok
let ok_rise_v = v_ok
let good_low_v = good_max
let done_low_v = done_max
let vref_ok_v = vref_at_ok
echo "ok_rise_v = $&ok_rise_v"
echo "good_low_v = $&good_low_v"
echo "done_low_v = $&done_low_v"
echo "vref_ok_v = $&vref_ok_v"
.endc
.end
