vref: Vref of the reference alone at {vdd}, for its mismatch samples

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok cusp_reference
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
