cycle: a power cycle; VDDA up to {vdd} and released, down to 0 V in 1 us, off 10 us, then up to 2.75 V in 10 us

vsupply vdda 0 pwl(0 0 20u {vdd} 300u {vdd} 301u 0 311u 0 321u 2.75 600u 2.75)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

.control
tran 0.1u 600u 0 0.5u
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_up when v(half)=0 rise=1 from=t_v05 to=300u
meas tran off_peak max v(rst_n) from=310u to=311u
meas tran cycle_peak max v(rst_n) from=311u to=600u
let released_us = 1e6 * t_up
let off_v = off_peak
let cycle_peak_v = cycle_peak
echo "released_us = $&released_us"
echo "off_v = $&off_v"
echo "cycle_peak_v = $&cycle_peak_v"
.endc
.end
