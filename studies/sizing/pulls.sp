pulls: the hold stack against the release sink, released at {vdd}

vsupply vdda 0 pwl(0 0 20u {vdd})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 20f

* the release sink's unit count, for the control script
.param sink = 8
vsink sinkcount 0 {sink}

.control
save v(vdda) v(rst_n) v(sinkcount) @m.xdut.xhs1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xodio1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1u 2m 0 5u
meas tran stack find @m.xdut.xhs1.msky130_fd_pr__pfet_g5v0d10v5[id] at=2m
meas tran unit find @m.xdut.xodio1.msky130_fd_pr__nfet_g5v0d10v5[id] at=2m
meas tran rst_end find v(rst_n) at=2m
meas tran units find v(sinkcount) at=2m
let hold_stack_na = 1e9 * abs(stack)
let release_sink_na = 1e9 * abs(unit) * units
let hold_pull_ratio = hold_stack_na / release_sink_na
let rst_end_v = rst_end
echo "hold_stack_na = $&hold_stack_na"
echo "release_sink_na = $&release_sink_na"
echo "hold_pull_ratio = $&hold_pull_ratio"
echo "rst_end_v = $&rst_end_v"
.endc
.end
