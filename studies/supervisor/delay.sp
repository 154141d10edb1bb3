delay: release delay on a 20 us power-up, with a second reference copy for the delay current

vsupply vdda 0 pwl(0 0 20u {vdd})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

* the same reference, its delay output into 1.5 V, to read the current that charges the capacitor
xcopy vdda 0 vref2 ibc2 ibd2 ibo2 sok2 cusp_reference
vcomp ibc2 0 1
vdelay ibd2 0 1.5
vout ibo2 0 1

.control
tran 0.1u 300u 0 0.5u
meas tran t_clear when v(xdut.clr)=1.65 fall=1
meas tran t_ok when v(xdut.sok)=1.65 rise=1
meas tran t_done when v(xdut.done)=1.65 rise=1
meas tran v_detect find v(xdut.dly) at=t_done
meas tran i_delay find i(vdelay) at=250u
let release_delay_us = 1e6 * (t_done - t_clear)
let from_ok_us = 1e6 * (t_done - t_ok)
let detect_v = v_detect
let delay_current_na = 1e9 * i_delay
echo "release_delay_us = $&release_delay_us"
echo "from_ok_us = $&from_ok_us"
echo "detect_v = $&detect_v"
echo "delay_current_na = $&delay_current_na"
.endc
.end
