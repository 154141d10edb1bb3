offsets: Vref in the block and the comparator's input at its decision, released at {vdd}, for the mismatch samples

vsupply vdda 0 {vdd}
xdut vdda 0 rst_n cin vref bad cusp_supervisor_cmp
cload rst_n 0 20f

* A loop around the comparator holds bad at half of VDDA: cin above vref pulls bad down, so cin rises with bad.
* With the comparator's gain A, cin - vref reads its offset to within 1 / (1 + A / 100).
bloop cin 0 v = v(vref) + 0.01 * (v(bad) - 0.5 * v(vdda))

.control
* operating point from 2 ms of transient from an instant power-up, as in loop_block.sp
optran 0 0 0 1u 2m 0
op
let vref_v = v(vref)
let decision_v = v(cin)
let offset_mv = 1000 * (v(cin) - v(vref))
let bad_v = v(bad)
echo "vref_v = $&vref_v"
echo "decision_v = $&decision_v"
echo "offset_mv = $&offset_mv"
echo "bad_v = $&bad_v"
.endc
.end
