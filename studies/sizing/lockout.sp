lockout: VDDA from {vdd} down to 0.8 V at 0.01 V/ms, the regulation limit and the lockout's falling threshold

.param rate = 0.01
.param t1 = 0.2m
.param t2 = {t1 + (vdd - 0.8) / rate * 1m}
vsupply vdda 0 pwl(0 {vdd} {t1} {vdd} {t2} 0.8)
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1
vfinal final 0 0
bdistance distance 0 v=abs(v(vref)-v(final))
bhalf half 0 v=v(sok)-0.5*v(vdda)
vtimes times 0 {t2}

.control
op
let vref_top_v = v(vref)
let t_end = v(times)
set t_end = "$&t_end"
set vref_top = "$&vref_top_v"
alter vfinal dc = $vref_top
tran 0.1m $t_end 0 0.1m
meas tran t_reg when v(distance)=0.01 rise=1
meas tran reg_v find v(vdda) at=t_reg
meas tran t_down when v(half)=0 fall=1
meas tran lockout_v find v(vdda) at=t_down
let margin_low_mv = 1000 * (lockout_v - reg_v)
let margin_high_mv = 1000 * (2.5 - lockout_v)
echo "vref_top_v = $vref_top"
echo "reg_v = $&reg_v"
echo "lockout_v = $&lockout_v"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
.endc
.end
