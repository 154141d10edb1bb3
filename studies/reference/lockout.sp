lockout: the parts of the lockout's threshold from the operating point at {vdd}, for the hand value

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1
btemp tc 0 v=temper

.control
op
let vt = 8.617333e-5 * (v(tc) + 273.15)
let tap_v = v(xref.ltap)
let copy_vsg = v(xref.ls) - v(xref.ltap)
let limiter_drop = v(xref.lsrc) - v(xref.ls)
let tail_vsd = v(vdda) - v(xref.lsrc)
* At the threshold the copy carries half a unit. Its pair device loses n Vt ln 2 of Vsg (n = 1.3 taken for weak
* inversion), the limiters carry half their drop, and the tail copy in triode has Vt ln 2 across it.
let hand_lockout_v = tap_v + copy_vsg - 1.3 * vt * ln(2) + limiter_drop / 2 + vt * ln(2)
echo "tap_v = $&tap_v"
echo "copy_vsg = $&copy_vsg"
echo "limiter_drop = $&limiter_drop"
echo "tail_vsd = $&tail_vsd"
echo "hand_lockout_v = $&hand_lockout_v"
.endc
.end
