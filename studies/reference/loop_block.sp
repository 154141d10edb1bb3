loop_block: the reference's loop broken at the second stage's gate inside the whole block, released at {vdd}; loop gain and phase margin

vsupply vdda 0 {vdd}
xdut vdda 0 rst_n amp ampx cusp_supervisor_loop
cload rst_n 0 20f

* The loop is broken by a series source at the second stage's gate, so it stays closed at DC. The amplifier's
* output carries the compensation (about 6 pF), far below the gate's impedance at the crossover, so the voltage
* injection reads the loop gain within about 1 %. loop.sp's inductor break left the gate's load off the amplifier.
vinject ampx amp dc 0 ac 1

.control
* The operating point comes from 2 ms of transient from an instant power-up, as the block would start. Newton's
* method from zero found a dead reference or the unreleased latch at some corners and sizes.
optran 0 0 0 1u 2m 0

op
let pair_vsd_diode_v = v(xdut.xref.tail) - v(xdut.xref.la)
let pair_vsd_output_v = v(xdut.xref.tail) - v(amp)
let released_v = v(rst_n)
echo "pair_vsd_diode_v = $&pair_vsd_diode_v"
echo "pair_vsd_output_v = $&pair_vsd_output_v"
echo "released_v = $&released_v"
* an operating point with rst_n low is not the block at work, so its margin goes under another name
set margin = phase_margin_deg
if released_v < 0.5 * v(vdda)
  set margin = unreleased_margin_deg
end

* T = -v(amp) / v(ampx)
ac dec 40 1 100meg
let loop = -v(amp) / v(ampx)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=1
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=crossover_hz
let phase_margin_deg = 180 + crossing_deg
echo "$margin = $&phase_margin_deg"
meas ac inverted_hz when loop_deg=-180 fall=1
meas ac inverted_db find loop_db at=inverted_hz
let gain_margin_db = -inverted_db
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
