late_drop: VDDA up to {vdd} in 20 us, then down to 2.75 V in 1 us at {tstep}, during the release delay

.param tstep = 44u
vsupply vdda 0 pwl(0 0 20u {vdd} {tstep} {vdd} {tstep + 1u} 2.75 600u 2.75)
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f
vstep steptime 0 {tstep}

.control
op
let step_end = v(steptime) + 1u
set from = "$&step_end"
tran 0.1u 600u 0 0.5u
* rst_n with VDDA at 2.75 V, between the two trips, after a power-up that had not yet released
meas tran peak max v(rst_n) from=$from
let late_peak_v = peak
echo "late_peak_v = $&late_peak_v"
.endc
.end
