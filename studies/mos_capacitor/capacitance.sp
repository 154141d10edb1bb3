MOS capacitor cells, small-signal capacitance against gate voltage at 27 C

* ngspice expands $PDK_ROOT from the environment, and stops when it is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* run.sh points these at the extracted netlists for its second run
.include build/spice/cusp_ncap_w20p00_l12p60_x2.spice
.include build/spice/cusp_pcap_w8p25_l8p25_x1.spice

* nfet form, g against vss; pfet form, g against vdd at 3.3 V
vgn gn 0 dc 3.3 ac 1
xn gn 0 cusp_ncap_w20p00_l12p60_x2
vdd vdd 0 dc 3.3
vgp gp 0 dc 0 ac 1
xp gp vdd cusp_pcap_w8p25_l8p25_x1

.control
set num_threads = 1
foreach gate 0 0.5 1 1.5 2 2.5 3 3.3
  alter vgn dc = $gate
  alter vgp dc = 3.3 - $gate
  ac lin 1 1e3 1e3
  let cn = -imag(i(vgn)) / (2 * pi * 1e3)
  let cp = -imag(i(vgp)) / (2 * pi * 1e3)
  echo "cv $gate $&cn $&cp"
end
.endc
.end
