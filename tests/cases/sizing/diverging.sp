diverging: a transient that stops with the time step too small

vsupply vdda 0 pwl(0 0 1n {vdd})
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

.control
option itl4=1 reltol=1e-9 abstol=1e-20 vntol=1e-15
tran 1p 1u 0 1p
meas tran vref_end find v(vref) at=1u
let vref_v = vref_end
echo "vref_v = $&vref_v"
.endc
.end
