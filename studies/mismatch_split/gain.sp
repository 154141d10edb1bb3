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
let r1_kohm = 8 * segment_kohm
let r2_kohm = 87 * segment_kohm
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
.endc
.end
