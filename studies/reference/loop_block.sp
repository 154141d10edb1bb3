loop_block: the reference's loop broken at the second stage's gate inside the whole block, released at {vdd}; loop gain and phase margin

vsupply vdda 0 {vdd}
xdut vdda 0 rst_n amp ampx cusp_supervisor_loop
cload rst_n 0 20f

* As in loop.sp, the inductor closes the loop for the operating point and opens it for ac, and the test signal
* enters through the capacitor. Here the reference's bias outputs feed the block's own loads and vref drives the
* comparator's gate. The block's latches allow an operating point with rst_n low as well as released (released_v
* tells which). ac runs first, and op after a reset, so that both start from the same guess: an op solved after
* another analysis found a dead reference at ss -40 C in a probe at 6 compensation units and 3 units of ib_comp.
lbreak amp ampx 1e12
cinject ampx inject 1
vinject inject 0 dc 0 ac 1

.control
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
reset
op
let pair_vsd_diode_v = v(xdut.xref.tail) - v(xdut.xref.la)
let pair_vsd_output_v = v(xdut.xref.tail) - v(amp)
let released_v = v(rst_n)
echo "pair_vsd_diode_v = $&pair_vsd_diode_v"
echo "pair_vsd_output_v = $&pair_vsd_output_v"
echo "released_v = $&released_v"
.endc
.end
