failing: a measure of a node that the circuit doesn't have

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

.control
op
let missing_v = v(nowhere)
echo "missing_v = $&missing_v"
.endc
.end
