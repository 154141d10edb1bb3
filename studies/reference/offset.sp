offset: Vref against an offset source in series with the amplifier's input on nb

vsupply vdda 0 {vdd}
xref vdda 0 vref ibc ibd ibo sok nb nbx cusp_reference_vos
vos nbx nb dc 0
vcomp ibc 0 1
vdelay ibd 0 1
vout ibo 0 1

.control
* three points, each solved from the last, so that every point stays in the working state
dc vos -1m 1m 1m
let vref_sweep = v(vref)
let dvref_dvos = (vref_sweep[2] - vref_sweep[0]) / 2e-3
let dvref_dvos_low = (vref_sweep[1] - vref_sweep[0]) / 1e-3
let dvref_dvos_high = (vref_sweep[2] - vref_sweep[1]) / 1e-3
echo "dvref_dvos = $&dvref_dvos"
echo "dvref_dvos_low = $&dvref_dvos_low"
echo "dvref_dvos_high = $&dvref_dvos_high"
.endc
.end
