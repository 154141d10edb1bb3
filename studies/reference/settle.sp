settle: Vref after a 1 mV step of the amplifier's input offset, the closed-loop check of the loop deck

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok nb nbx cusp_reference_vos
vos nbx nb pwl(0 0 100u 0 100.01u 1m)
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

.control
tran 0.02u 400u
meas tran vref_start find v(vref) at=99u
meas tran vref_end find v(vref) at=399u
let step_mv = 1000 * (vref_end - vref_start)
let ten = vref_start + 0.1 * (vref_end - vref_start)
let ninety = vref_start + 0.9 * (vref_end - vref_start)
meas tran vref_far min v(vref) from=100u to=399u
let overshoot_pct = 100 * (vref_end - vref_far) / (vref_start - vref_end)
meas tran t_ten when v(vref)=$&ten fall=1 from=100u
meas tran t_ninety when v(vref)=$&ninety fall=1 from=100u
let rise_us = 1e6 * (t_ninety - t_ten)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "rise_us = $&rise_us"
.endc
.end
