startup: VDDA from 0 V to {vdd} in {ramp}; Vref when supply_ok first rises, against its settled value

.param ramp = 10u
vsupply vdda 0 pwl(0 0 {ramp} {vdd})
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* the ramp time as a node voltage, for the control script
vramp ramptime 0 {ramp}

* supply_ok counts as high once it is 0.2 V above half of VDDA
bok okmargin 0 v=v(sok)-0.5*v(vdda)

.control
op
let ramp_time = v(ramptime)
let stop = 1.2 * ramp_time + 200u
let step = ramp_time / 2000
let settle_at = stop - 10u
set settle = "$&settle_at"
tran $&step $&stop
meas tran t_ok when v(okmargin)=0.2 rise=1
meas tran lockout_up_v find v(vdda) at=t_ok
meas tran vref_at_ok find v(vref) at=t_ok
meas tran vref_settled find v(vref) at=$settle
meas tran vref_peak max v(vref)
let startup_error_mv = 1000 * (vref_at_ok - vref_settled)
let startup_peak_v = vref_peak
echo "startup_error_mv = $&startup_error_mv"
echo "startup_peak_v = $&startup_peak_v"
echo "startup_lockout_v = $&lockout_up_v"
.endc
.end
