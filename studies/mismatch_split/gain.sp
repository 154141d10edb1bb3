gain: the reference's leg currents and one string segment at the operating point, for the hand offset gain

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* one segment of the strings alone, at about its voltage in the core
vseg seg 0 dc 10m
xseg seg 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

btemp tc 0 v=temper

.control
op
let segment_kohm = 1e-3 * 0.01 / (-i(vseg))
let r1_kohm = 12 * segment_kohm
let r2_kohm = 85 * segment_kohm
let leg_q2_ua = 1e3 * (v(xref.nb) - v(xref.qb)) / r1_kohm
let leg_q1_ua = 1e3 * (v(vref) - v(xref.qa)) / r2_kohm
let vt_mv = 1000 * 8.617333e-5 * (v(tc) + 273.15)
let vref_v = v(vref)
let vbe_v = v(xref.qa)
let dvbe_mv = 1000 * (v(xref.qa) - v(xref.qb))
echo "segment_kohm = $&segment_kohm"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "leg_q1_ua = $&leg_q1_ua"
echo "leg_q2_ua = $&leg_q2_ua"
echo "vt_mv = $&vt_mv"
echo "vref_v = $&vref_v"
echo "vbe_v = $&vbe_v"
echo "dvbe_mv = $&dvbe_mv"

* offset gain g = 1/(b - a) from the divider each leg makes with its emitter's r = Vt/I
let r_q1_kohm = vt_mv / leg_q1_ua
let r_q2_kohm = vt_mv / leg_q2_ua
let gain_a = r_q1_kohm / (r2_kohm + r_q1_kohm)
let gain_b = (r1_kohm + r_q2_kohm) / (r2_kohm + r1_kohm + r_q2_kohm)
let hand_gain = 1 / (gain_b - gain_a)
echo "hand_gain = $&hand_gain"
.endc
.end
