reference: Vref at {vdd}, then VDDA from {vdd} down to 0.8 V at 0.1 V/ms for the regulation limit and the lockout

.param rate = 0.1
.param t1 = 0.1m
.param t2 = {t1 + (vdd - 0.8) / rate * 1m}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam rate = {rate}

vsupply vdda 0 pwl(0 {vdd} {t1} {vdd} {t2} 0.8)
xref vdda 0 vref ibc ibd ibo sok cusp_reference

* bias outputs into 1 V, near the gates of the diodes that they feed
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* Vref's distance from its value at {vdd}, and supply_ok against half of VDDA
vfinal final 0 0
bdistance distance 0 v=abs(v(vref)-v(final))
bhalf half 0 v=v(sok)-0.5*v(vdda)

.control
op
let vref_v = v(vref)
let iq_ua = -i(vsupply) * 1e6
let ib_comp_ua = i(vcomp) * 1e6
let ib_delay_ua = i(vdelay) * 1e6
let ib_out_ua = i(vout) * 1e6
echo "vref_v = $&vref_v"
echo "iq_ua = $&iq_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "ib_delay_ua = $&ib_delay_ua"
echo "ib_out_ua = $&ib_out_ua"
alter vfinal dc = $&vref_v

* one step per mV of VDDA at most
let step = 1e-6 / rate
tran $&step $&t2 0 $&step
meas tran t_reg when v(distance)=0.01 rise=1 from=$&t1 to=$&t2
meas tran regulation_v find v(vdda) at=t_reg
meas tran t_lockout when v(half)=0 fall=1 from=$&t1 to=$&t2
meas tran lockout_v find v(vdda) at=t_lockout
let lockout_margin_mv = 1000 * (lockout_v - regulation_v)
echo "regulation_v = $&regulation_v"
echo "lockout_v = $&lockout_v"
echo "lockout_margin_mv = $&lockout_margin_mv"
.endc
.end
