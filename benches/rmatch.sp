rmatch: extracted res_high_po cells against the kit model, 1 V across each

* The kit model at twice the length gives the heads' share, 2 R(L) - R(2L),
* so sheet_ohm_sq is the body alone, per drawn square.

* W = 0.35 um
vcell1 cell1 0 1
xcell1 cell1 0 cusp_res_hpo_w0p35
vkit1 kit1 0 1
xkit1 kit1 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
vlong1 long1 0 1
xlong1 long1 0 0 sky130_fd_pr__res_high_po w=0.35 l=20

* W = 5.73 um
vcell2 cell2 0 1
xcell2 cell2 0 cusp_res_hpo_w5p73
vkit2 kit2 0 1
xkit2 kit2 0 0 sky130_fd_pr__res_high_po w=5.73 l=10
vlong2 long2 0 1
xlong2 long2 0 0 sky130_fd_pr__res_high_po w=5.73 l=20

* W = 1.00 um
vcell3 cell3 0 1
xcell3 cell3 0 cusp_res_hpo_w1p00
vkit3 kit3 0 1
xkit3 kit3 0 0 sky130_fd_pr__res_high_po w=1.00 l=10
vlong3 long3 0 1
xlong3 long3 0 0 sky130_fd_pr__res_high_po w=1.00 l=20

* W = 1.01 um
vcell4 cell4 0 1
xcell4 cell4 0 cusp_res_hpo_w1p01
vkit4 kit4 0 1
xkit4 kit4 0 0 sky130_fd_pr__res_high_po w=1.01 l=10
vlong4 long4 0 1
xlong4 long4 0 0 sky130_fd_pr__res_high_po w=1.01 l=20

* W = 0.35 um, shortest body
vcell5 cell5 0 1
xcell5 cell5 0 cusp_res_hpo_w0p35_l0p51
vkit5 kit5 0 1
xkit5 kit5 0 0 sky130_fd_pr__res_high_po w=0.35 l=0.51
vlong5 long5 0 1
xlong5 long5 0 0 sky130_fd_pr__res_high_po w=0.35 l=1.02

.control
op
let widths = vector(5)
let widths[0] = 0.35
let widths[1] = 5.73
let widths[2] = 1.00
let widths[3] = 1.01
let widths[4] = 0.35
let lengths = vector(5)
let lengths[0] = 10
let lengths[1] = 10
let lengths[2] = 10
let lengths[3] = 10
let lengths[4] = 0.51
let n = 1
while n <= 5
  let width = widths[n - 1]
  let length = lengths[n - 1]
  let cell_ohm = -1 / i(vcell{$&n})
  let kit_ohm = -1 / i(vkit{$&n})
  let long_ohm = -1 / i(vlong{$&n})
  let error_pct = 100 * (cell_ohm - kit_ohm) / kit_ohm
  let sheet_ohm_sq = (cell_ohm - (2 * kit_ohm - long_ohm)) * width / length
  echo "cell_w_um = $&width"
  echo "cell_l_um = $&length"
  echo "cell_ohm = $&cell_ohm"
  echo "kit_ohm = $&kit_ohm"
  echo "error_pct = $&error_pct"
  echo "sheet_ohm_sq = $&sheet_ohm_sq"
  let n = n + 1
end
.endc

.end
