settle_block: Vref inside the whole block after a 1 mV step of the amplifier's input offset, the closed-loop check of loop_block

vsupply vdda 0 {vdd}
xdut vdda 0 rst_n nb nbx cusp_supervisor_vos
cload rst_n 0 20f
vos nbx nb pwl(0 0 100u 0 100.01u 1m)

.control
* operating point from 2 ms of transient from an instant power-up, as in loop_block.sp
optran 0 0 0 1u 2m 0
tran 0.02u 400u
meas tran vref_start find v(xdut.vref) at=99u
meas tran vref_end find v(xdut.vref) at=399u
let step_mv = 1000 * (vref_end - vref_start)
let ten = vref_start + 0.1 * (vref_end - vref_start)
let ninety = vref_start + 0.9 * (vref_end - vref_start)
meas tran vref_far min v(xdut.vref) from=100u to=399u
let overshoot_pct = 100 * (vref_end - vref_far) / (vref_start - vref_end)
meas tran t_ten when v(xdut.vref)=$&ten fall=1 from=100u
meas tran t_ninety when v(xdut.vref)=$&ninety fall=1 from=100u
let rise_us = 1e6 * (t_ninety - t_ten)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "rise_us = $&rise_us"
.endc
.end
