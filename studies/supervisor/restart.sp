restart: VDDA from {vdd} to 0 V in 1 us, 300 us off, back up to 2.75 V in {tr}; done before the delay has run

.param tr = 400u
.param ton = {701u + tr}
vsupply vdda 0 pwl(0 0 20u {vdd} 400u {vdd} 401u 0 701u 0 {ton} 2.75 {ton + 1m} 2.75)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f
vstart restart 0 701u
vrampup rampup 0 {tr}

.control
op
let restart_time = v(restart)
set from = "$&restart_time"
tran 0.2u 2.2m 0 0.5u
* from VDDA = 1.0 V on the re-ramp, below which nothing has bias, while the delay capacitor is below 1 V
meas tran t_one when v(vdda)=1.0 rise=1 from=$from
let early = (time ge t_one) and (v(xdut.dly) lt 1.0)
let done_early_v = vecmax(early * v(xdut.done))
meas tran peak max v(rst_n) from=$from
let peak_v = peak
echo "done_early_v = $&done_early_v"
echo "peak_v = $&peak_v"
.endc
.end
