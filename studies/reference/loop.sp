loop: the reference's loop broken at the second stage's gate, loop gain and phase margin

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok amp ampx cusp_reference_loop
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

* The inductor closes the loop for the operating point and opens it for ac; the test signal enters through the
* capacitor. The amplifier's output resistance is near 1 GOhm, so the inductor is far larger than usual.
lbreak amp ampx 1e12
cinject ampx inject 1
vinject inject 0 dc 0 ac 1

.control
op
let pair_vsd_diode_v = v(xref.tail) - v(xref.la)
let pair_vsd_output_v = v(xref.tail) - v(amp)
echo "pair_vsd_diode_v = $&pair_vsd_diode_v"
echo "pair_vsd_output_v = $&pair_vsd_output_v"

* T = -v(amp) / v(ampx), with v(ampx) = 1
ac dec 40 1 100meg
let loop = -v(amp)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossing_deg
echo "phase_margin_deg = $&phase_margin_deg"
meas ac inverted_hz when loop_deg=-180 fall=1
meas ac inverted_db find loop_db at=inverted_hz
let gain_margin_db = -inverted_db
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
