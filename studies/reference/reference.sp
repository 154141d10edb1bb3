reference: Vref, supply current and a 0.9 V supply step

* Supply in two parts: vstep is 0 V for op, and drops VDDA to 2.4 V in 1 us during tran
vsupply vin 0 {vdd}
vstep vdda vin pwl(0 0 200u 0 201u {2.4 - vdd} 400u {2.4 - vdd} 401u 0)
xref vdda 0 vref ibc ibd ibo sok cusp_reference

* Bias outputs into 1 V, near the gate of the diode each one will feed
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* Die temperature in C, for the hand value of Vref
btemp tc 0 v=temper

.control
* operating point at {vdd}
op
let vref_v = v(vref)
let iq_ua = -i(vsupply) * 1e6
let ib_comp_ua = i(vcomp) * 1e6
let ib_delay_ua = i(vdelay) * 1e6
let ib_out_ua = i(vout) * 1e6
let iq_core_ua = iq_ua - ib_comp_ua - ib_delay_ua - ib_out_ua
let vbe_v = v(xref.qa)
let dvbe_mv = 1000 * (v(xref.qa) - v(xref.qb))
let vref_trip_v = 2.25 * vref_v

* hand value: Vbe of Q1 plus R2/R1 = 85/12 times Vt ln 24
let vt = 8.617333e-5 * (v(tc) + 273.15)
let hand_vref_v = vbe_v + 85 / 12 * vt * ln(24)
let hand_error_pct = 100 * (vref_v / hand_vref_v - 1)
echo "vref_v = $&vref_v"
echo "vref_trip_v = $&vref_trip_v"
echo "iq_ua = $&iq_ua"
echo "iq_core_ua = $&iq_core_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "ib_delay_ua = $&ib_delay_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "vbe_v = $&vbe_v"
echo "dvbe_mv = $&dvbe_mv"
echo "hand_vref_v = $&hand_vref_v"
echo "hand_error_pct = $&hand_error_pct"

* VDDA from {vdd} to 2.4 V in 1 us and back
tran 0.05u 600u
meas tran vref_before find v(vref) at=199u
meas tran vref_low min v(vref) from=200u to=400u
meas tran vref_high max v(vref) from=400u to=600u
meas tran vref_held find v(vref) at=399u
meas tran sok_low min v(sok) from=200u to=600u
let step_dip_mv = 1000 * (vref_low - vref_before)
let step_rise_mv = 1000 * (vref_high - vref_held)
let step_held_mv = 1000 * (vref_held - vref_before)
echo "step_dip_mv = $&step_dip_mv"
echo "step_rise_mv = $&step_rise_mv"
echo "step_held_mv = $&step_held_mv"
echo "step_supply_ok_v = $&sok_low"
.endc
.end
