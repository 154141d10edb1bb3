mirror: current ratios of the extracted mirrors at 1 uA and 100 nA, each output held at its input's voltage

* Holding the output at the diode's voltage leaves out channel-length modulation, so the ratio is that of the
* drawn W/L: 1 for the NMOS quad and the series NMOS mirror, 2 for the PMOS 1:2 mirror.
vdd vdd 0 {vdd}

* NMOS 1:1, 1 uA into the diode
iinn 0 nin 1u
xnmos nin nout 0 0 cusp_nmos_mirror_w4p00_l4p00_ab_ba
eoutn nout 0 nin 0 1

* PMOS 1:2, 1 uA out of the diode
iinp pin 0 1u
xpmos pin pout vdd vdd cusp_pmos_mirror_w4p00_l4p00_babbab
eoutp pout 0 pin 0 1

* NMOS 1:1 of two 0.5 x 20 um gates in series per finger, the reference amplifier's load, at 100 nA only
iins 0 sin 100n
xseries sin sout 0 0 cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab
eouts sout 0 sin 0 1

.control
* The diode voltages of the first op at each current are kept in the const plot, which every later plot sees, so the
* gm/Id steps subtract them without naming a plot by its number.
setplot const
let nmos_vgs = 0
let pmos_vsg = 0
let nmos_vgs_100n = 0
let pmos_vsg_100n = 0
let series_nmos_vgs_100n = 0

op
let nmos_ratio = -i(eoutn) / 1u
let nmos_error_pct = 100 * (nmos_ratio - 1)
let nmos_vgs = v(nin)
let pmos_ratio = i(eoutp) / 1u
let pmos_error_pct = 100 * (pmos_ratio / 2 - 1)
let pmos_vsg = v(vdd) - v(pin)
echo "nmos_ratio = $&nmos_ratio"
echo "nmos_error_pct = $&nmos_error_pct"
echo "nmos_vgs = $&nmos_vgs"
echo "pmos_ratio = $&pmos_ratio"
echo "pmos_error_pct = $&pmos_error_pct"
echo "pmos_vsg = $&pmos_vsg"

* gm/Id of each diode from a 1 % step of its input current, for the hand check of the mismatch sigma
alter iinn dc = 1.01u
alter iinp dc = 1.01u
op
let nmos_gm_per_id = ln(1.01) / (v(nin) - nmos_vgs)
let pmos_gm_per_id = ln(1.01) / (v(vdd) - v(pin) - pmos_vsg)
echo "nmos_gm_per_id = $&nmos_gm_per_id"
echo "pmos_gm_per_id = $&pmos_gm_per_id"

* 100 nA, near the supervisor's branch current, where these devices are close to weak inversion
alter iinn dc = 100n
alter iinp dc = 100n
op
let nmos_ratio_100n = -i(eoutn) / 100n
let nmos_error_pct_100n = 100 * (nmos_ratio_100n - 1)
let nmos_vgs_100n = v(nin)
let pmos_ratio_100n = i(eoutp) / 100n
let pmos_error_pct_100n = 100 * (pmos_ratio_100n / 2 - 1)
let pmos_vsg_100n = v(vdd) - v(pin)
let series_nmos_ratio_100n = -i(eouts) / 100n
let series_nmos_error_pct_100n = 100 * (series_nmos_ratio_100n - 1)
let series_nmos_vgs_100n = v(sin)
echo "nmos_ratio_100n = $&nmos_ratio_100n"
echo "nmos_error_pct_100n = $&nmos_error_pct_100n"
echo "nmos_vgs_100n = $&nmos_vgs_100n"
echo "pmos_ratio_100n = $&pmos_ratio_100n"
echo "pmos_error_pct_100n = $&pmos_error_pct_100n"
echo "pmos_vsg_100n = $&pmos_vsg_100n"
echo "series_nmos_ratio_100n = $&series_nmos_ratio_100n"
echo "series_nmos_error_pct_100n = $&series_nmos_error_pct_100n"
echo "series_nmos_vgs_100n = $&series_nmos_vgs_100n"

* gm/Id at 100 nA, 1 % step
alter iinn dc = 101n
alter iinp dc = 101n
alter iins dc = 101n
op
let nmos_gm_per_id_100n = ln(1.01) / (v(nin) - nmos_vgs_100n)
let pmos_gm_per_id_100n = ln(1.01) / (v(vdd) - v(pin) - pmos_vsg_100n)
let series_nmos_gm_per_id_100n = ln(1.01) / (v(sin) - series_nmos_vgs_100n)
echo "nmos_gm_per_id_100n = $&nmos_gm_per_id_100n"
echo "pmos_gm_per_id_100n = $&pmos_gm_per_id_100n"
echo "series_nmos_gm_per_id_100n = $&series_nmos_gm_per_id_100n"
.endc

.end
