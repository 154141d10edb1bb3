step_vref: the step bench's brown-out edge, 3.3 to 2.4 V in 1 us, with Vref and the comparator's input read through the edge

vsupply vdda 0 pwl(0 0 20u {vdd} 400u {vdd} 401u 2.4 600u 2.4)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 1p

.control
tran 0.1u 600u 0 1u
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_low when v(rst_n)=0.3 fall=1 from=400u
meas tran t_half when v(half)=0 fall=1 from=400u

* Vref's dip, and when Vref first comes within 1 mV of its least
meas tran vref_before find v(xdut.vref) at=399u
meas tran vref_least min v(xdut.vref) from=400u to=410u
let near_least = vref_least + 1m
meas tran t_dip when v(xdut.vref)=near_least fall=1 from=400u

* When Vref first rises above the comparator's input (sel), so that the comparator sees the brown-out. The
* difference is taken here and not by a B source, which would change the time steps from the step bench's.
let drive = v(xdut.vref) - v(xdut.sel)
meas tran t_drive when drive=0 rise=1 from=400u

let delay_us = 1e6 * (t_low - 400u)
let delay_half_us = 1e6 * (t_half - 400u)
let vref_before_v = vref_before
let vref_dip_mv = 1000 * (vref_least - vref_before)
let dip_us = 1e6 * (t_dip - 400u)
let drive_us = 1e6 * (t_drive - 400u)
echo "delay_us = $&delay_us"
echo "delay_half_us = $&delay_half_us"
echo "vref_before_v = $&vref_before_v"
echo "vref_dip_mv = $&vref_dip_mv"
echo "dip_us = $&dip_us"
echo "drive_us = $&drive_us"
.endc
.end
