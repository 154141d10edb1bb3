Transistor arrays
=================

``cusplib.primitives.mos_array`` draws matched groups of 5 V thick-oxide transistors (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) for input pairs and current mirrors. The array is built from units. A unit is an even number of gates side by side on one diffusion, with the drains inside and a source at each end, so neighbouring units share a source strip and any unit can stand next to any other. Each device is named by a capital letter, and the arrangement is given as rows of letters, one letter per unit. ``("ABBA", "BAAB")`` is a pair in two cross-coupled rows, and ``("BABBAB",)`` is a 1:2 mirror in one row. The generator refuses an arrangement in which the devices' centroids do not coincide exactly.

Every row starts and ends with a dummy gate whose gate and both sides are on the source, so the outer fingers see the same neighbours as the inner ones. A dummy is an off transistor with all three terminals shorted. lvs drops it (signoff drops shorted dummies before netgen compares), so the layout check is the dummies' only guard, through ``test_dummy_removed`` in ``tests/test_mos_array.py``.

Each source or drain strip is 0.29 um wide, a column of 0.17 um licons 0.06 um from either gate (licon.11 asks 0.055), with li and an mcon column over them. Its m1 runs down past the diffusion to an m2 bus of its net below the row, with a via at the crossing. Each gate runs up past the diffusion to a pad of poly licons under one npc bar for the whole row, and its m1 runs up to the gate bus of its device above the row. The pads are inset 0.23 um (li) and 0.20 um (m1) from the gate edges, so the source m1 that straps a dummy gate can rise beside them. This sets the shortest gate the generator draws at 0.79 um, where one poly licon still fits with its li enclosure. The longest is 20.2 um, where the last L bin of the kit's g5v0d10v5 models ends. Every net has one m1 spine left of the rows that joins its buses from row to row, and its pin is on its lowest bus, in m2.

A channel longer than one gate is drawn as gates in series. With ``series`` = k every finger becomes k gates side by side, joined by k - 1 inner strips of bare diffusion with no contact, so a unit of two fingers reads s, i, d, i, s for k = 2 (i for an inner strip). An inner strip is 0.21 um wide, the poly.2 space between two gates, because it needs neither licons nor the 0.25 um of diffusion past a gate's outer edge (poly.7), and both decks accept it. Every gate of a finger goes up to the same gate bus, and the dummies stay single gates on s. We need this for long mirrors, because the kit's models stop at L = 20.2 um. The reference amplifier's load, for example, is 8 chains of two 0.5 x 20 um gates per device, W/L = 4/40 and 160 um2 of gate.

The gate licons sit 0.235 um above the diffusion, which is licon.9 and psd.5a as Magic holds them towards p diffusion, so a pad is never closer than 0.11 um to psdm. The implant (nsdm or psdm) encloses each row's diffusion by 0.125 um. An NMOS row also gets hvntm 0.185 um around it (hvntm.3), as Magic draws it for its own devices. A tie row of tap under the other implant, with licons, li and m1, lies across the array between each two rows and is joined to the ring on the right. Magic's LU.2 and LU.3 ask for every diffusion to lie within 15 um of a tap, which 20 um fingers in two rows miss without it.

The NMOS array sits in a p-tap ring and the PMOS array in an n-well ring, both from ``guard_ring.add_ring``. hvi covers the whole cell, rings included, so the ring taps are mv taps. An mv n-tap needs 0.33 um of n-well around it (hvdifftap.19) in place of 0.18 um, so the n-well ring is drawn with a 1.07 um well band, and the PMOS array's n-well is one rectangle out to that band's outer edge. hvi is that rectangle for the PMOS (nwell.9 asks that hvi enclose every n-well that holds an mv device) and the p-tap's outer edge plus 0.185 um for the NMOS.

Parameters
----------

==========  ====  ================================================  =============
Parameter   Unit  Range                                             Default
==========  ====  ================================================  =============
device            ``nfet`` or ``pfet``                              ``nfet``
width_um    um    W of each finger, 0.42 or more, on the 5 nm grid  4
length_um   um    L, 0.79 to 20.2, on the 5 nm grid                 4
rows              strings of capital letters of one length          ``("ABBA",)``
fingers           gates per unit, even                              2
series            gates in series in each finger, 1 or more         1
diode             a letter whose drain all gates are tied to        none
name              any cell name                                     from the sizes
==========  ====  ================================================  =============

A cell with a diode is a mirror, a cell of two devices without one is a pair, and any other is an array. The name carries the kind, W, L, the rows and, where they differ from the defaults, the series count, the fingers and the diode, as in ``cusp_nmos_pair_w20p00_l6p25_abba_baab`` or ``cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab``. W and L are those of one gate.

Ports
-----

=========  =====  ==========================================
Port       Layer  Description
=========  =====  ==========================================
da, db     met2   drain of device A, B and so on
ga, gb     met2   gate of device A, B and so on
s          met2   common source, and every dummy
vss        met1   p-tap ring and substrate of an NMOS array
vdd        met1   n-well ring and n-well of a PMOS array
=========  =====  ==========================================

A mirror has no gate ports, because every gate is tied to the diode's drain (da). The subcircuit lists every finger as one kit device, in row order, with its drain, gate, the source and the body, and every dummy with drain, gate and source on s. In a series finger each gate is a kit device at the drawn W and L, numbered from the drain, and the inner strips are local nets named after the finger and their place in it. The first A finger of the series mirror reads::

   xa1_1 da da a1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20
   xa1_2 a1_1 da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20

No line carries m=.

Cells
-----

==========================================  ===========================  ==============================  ==========
Cell                                        Devices                      Fingers of W x L (um)           Area (um2)
==========================================  ===========================  ==============================  ==========
cusp_nmos_pair_w20p00_l6p25_abba_baab       NMOS pair, 1000 um2 each     8 + 8 of 20 x 6.25              3647.6
cusp_pmos_pair_w20p00_l6p25_abba_baab       PMOS pair, 1000 um2 each     8 + 8 of 20 x 6.25              3730.7
cusp_nmos_mirror_w4p00_l4p00_ab_ba          NMOS 1:1 mirror, 2 x 2 quad  4 + 4 of 4 x 4                  546.27
cusp_pmos_mirror_w4p00_l4p00_babbab         PMOS 1:2 mirror, one row     4 + 8 of 4 x 4                  657.57
cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab  NMOS 1:1 mirror, two rows    8 + 8 of 2 in series, 0.5 x 20  4022.5
==========================================  ===========================  ==============================  ==========

The pairs are at the input-pair size of the mismatch budget, 1000 um2 of gate per device. The series mirror is the load planned for the reference amplifier. It is 369.4 um long and 10.9 um high, because each of its rows holds 16 gates of 20 um and two dummies. In ``signoff run signoff/cusplib.toml`` all five pass drc in both decks and lvs, and the areas above are from that run. signoff's lvs compares sizes within 1 % after parallel devices are merged and shorted dummies dropped (``signoff help drawn``). It merges no transistors in series. Its items read 20, 20, 12, 14 and 36 devices, which are the device lines of our subcircuits, dummies included. In the series mirror each chain has inner nets of its own, so no two gates are in parallel and netgen matches all 32 active gates one by one, with the inner strips that Magic extracts as unnamed nets against the subcircuit's local nets. What netgen compared is in its report (``netgen.out`` in each cell's folder under ``build/signoff/cusplib/cells``):

==========================================  ============================  ============================================
Cell                                        netgen devices                What they are
==========================================  ============================  ============================================
cusp_nmos_pair_w20p00_l6p25_abba_baab       8 (6 ports, 2 transistors)    8 fingers of each device as one transistor
cusp_pmos_pair_w20p00_l6p25_abba_baab       8 (6 ports, 2 transistors)    8 fingers of each device as one transistor
cusp_nmos_mirror_w4p00_l4p00_ab_ba          6 (4 ports, 2 transistors)    4 fingers of each device as one transistor
cusp_pmos_mirror_w4p00_l4p00_babbab         6 (4 ports, 2 transistors)    4 and 8 fingers as one transistor each
cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab  36 (4 ports, 32 transistors)  every series gate as a transistor of its own
==========================================  ============================  ============================================

Probe pair_width of ``studies/limit_probes`` sets the NMOS pair's built schematic to W = 20.5 um and leaves the layout at 20 um. lvs fails on W for both devices, 164 against 160 um after the eight fingers of each are merged.

Layout check
------------

``mos_array.check`` reads the built GDS and the cell's netlist from the ``spice`` folder next to the ``gds`` folder, runs the ring check of the ring that the netlist's devices need, and then its own. It traces nets through diffusion, poly, li, m1 and m2 and their contacts and vias, and names them by their labels. Each gate (poly over diffusion) becomes a finger of the device given by its gate net and the nets on its two sides. A strip on no named net that lies between exactly two gates of one gate net is an inner strip, and it joins those gates into a series finger, whose ends are the named nets at either side of the chain. In the netlist, a local net that is the drain or source of exactly two transistors and nothing else joins them in the same way. A finger is then counted by its gate net, its two end nets and its number of gates, on both sides, so a chain one gate short or long is a device that the other side lacks. The source rail is the one net that every active finger of the netlist has at one end. The check fails when:

* the first or last gate of a row is not a dummy with its gate and both sides on the source rail;
* a device, or the dummies, has a different number of fingers drawn than the netlist lists, or the layout holds a device that the netlist does not (a missing series gate, or an inner strip contacted to a bus, leaves one gate between two named nets and a chain short);
* the centroids of two devices, averaged over their drawn gates, lie more than one 5 nm grid step apart in x or in y;
* a gate or either of its sides is on a net that no label names, other than an inner strip of a series finger, or a gate is in a chain with such a gate;
* a local net of the netlist is the drain or source of one transistor alone, joins transistors of two gate nets, or closes a chain into a loop;
* no gate is drawn at all;
* the netlist holds no active transistor, or its active devices do not share exactly one source net;
* the GDS or the netlist is missing or unreadable, the netlist has no complete subcircuit of the cell, a line in it is not a transistor of this kit, or it mixes NMOS and PMOS.

The check does not compare the drawn W and L of a finger with the netlist. lvs through ``signoff`` does, within 1 %.

``tests/test_mos_array.py`` removes a dummy at each end of each row, builds a pair with a finger out of order (``BABA`` in the first row, which puts A 6.54 um right of B), drops and repeats a finger in the netlist, and moves one finger's gate via to the other device's bus. It moves device A's centroid by 5 and 10 nm in x alone, in y alone, and by unequal amounts in both orders (10 and 5 nm, 5 and 10 nm), so that the greater of the two offsets is the one judged: 5 nm passes and 10 nm fails. Each of the check's other messages has a test of its own with the exact text, among them the missing ring (the ring's tap deleted, the tie row left), no active transistor, no source net or two, no gate, and a gate on an unnamed net.

For series fingers the tests build the library's series mirror, a series pair and the shortest and narrowest PMOS with three gates per finger, which all pass. On the mirror they remove each dummy, remove either gate of a chain, make one chain a gate shorter and another a gate longer in the netlist, and contact an inner strip to the s bus and to the da bus. On the pair they take the licons off the source strip between an A and a B unit, which leaves it between a ga and a gb gate, and all four gates of the two chains beside it are reported. A mirror in the order ``BABA``, ``BAAB`` puts A 40.5 um right of B, half a unit of two chains. series = 0, -1, 1.5, 2.0, True, "2" and None are refused before anything is drawn. ``test_series_one_is_unchanged`` builds the four arrays of the library with the default and with series = 1 and compares a digest of each (a hash of the subcircuit, a count and hash of the shapes on each layer, and the labels) with ``tests/cases/mos_array_series_one.digest``, which was taken from the GDS and subcircuits built before series fingers were added.

Mirror ratios
-------------

The ``mirror`` bench (``benches/mirror.sp``) drives a current into each extracted mirror's diode and holds the output at the diode's voltage, so channel-length modulation drops out and the ratio is that of the drawn W/L. By hand from the drawn sizes, the NMOS quad is 4 fingers of 4 x 4 um against 4, a ratio of 1, the PMOS mirror is 8 fingers against 4, a ratio of 2, and the series mirror is 8 chains of two 0.5 x 20 um gates against 8, a ratio of 1. The bench runs at 1 uA and then again at 100 nA, which is near the supervisor's branch current. The series mirror runs at 100 nA alone, the current that the reference amplifier's load will carry. At 100 nA gm/Id is higher, so the same threshold mismatch gives a larger ratio error. The PMOS diode is then at 87 % of its weak-inversion gm/Id and the NMOS diode at 53 % (worked out below), so the NMOS is still in moderate inversion. The rows are stretch rows at tt_27, printed only, and each ratio also has a row for its sigma over 30 fixed-seed mismatch samples.

=======  ===============  ========  =========  =========  ==========  ===========  =======
Current  Mirror           Ratio     Error      gm/Id      Sigma, 30   Sigma, 300   Sigma
                                                          samples     samples      by hand
=======  ===============  ========  =========  =========  ==========  ===========  =======
1 uA     NMOS 1:1 quad    1.000046  0.0046 %   16.8 /V    1.85 %      2.51 %       2.44 %
1 uA     PMOS 1:2         2.000198  0.0099 %   13.8 /V    2.35 %      2.41 %       2.54 %
100 nA   NMOS 1:1 quad    1.000005  0.0005 %   18.0 /V    1.99 %      2.69 %       2.61 %
100 nA   PMOS 1:2         2.000027  0.0014 %   18.9 /V    3.20 %      3.28 %       3.47 %
100 nA   NMOS 1:1 series  1.000025  0.0025 %   10.7 /V    1.16 %      1.03 %       0.98 %
=======  ===============  ========  =========  =========  ==========  ===========  =======

The ratio, error, gm/Id and 30-sample sigma are from ``signoff run signoff/cusplib.toml`` at tt_27 (the ratio is worked out from the printed error). The 300-sample sigma is from ``signoff sim signoff/cusplib.toml mirror --corner tt_27 --samples 300``, run once outside CI. The hand figures are worked out below from the kit's mismatch parameters and the signoff run's gm/Id. gm/Id is that of each diode, from a 1 % step of its input current.

Hand check of the mismatch sigma. The kit varies only the threshold of these devices, by sw_mm_vth0 / sqrt(W L) per finger, with W and L in um. The kit's nfet_g5v0d10v5 and pfet_g5v0d10v5 mismatch parameters give 8.2 mV um and 12.0 mV um, and the PMOS value is marked there as an estimate. A 4 x 4 um finger then has 2.05 mV (NMOS) and 3.0 mV (PMOS). A device averages its fingers to one over the square root of their number, so the difference between A and B has 1.45 mV for the NMOS quad and sqrt(1.5^2 + 1.06^2) = 1.84 mV for the PMOS mirror. The ratio sigma is gm/Id times that difference. At 1 uA this gives 2.44 % and 2.54 %, and at 100 nA it gives 2.61 % and 3.47 %.

We also worked out the weak-inversion limit, where gm/Id reaches 1/(n kT/q) and kT/q is 25.9 mV at 27 C. We took n from the kit's BSIM4 model of a 4 x 4 um finger, in the bin for L from 2 to 4 um that ngspice picks, as n = 1 + (nfactor Cdep + cit) / Cox, with nfactor binned to the finger's size, Cdep at zero body bias and Cox from toxe. This gives n = 1.14 and 33.9 /V for the NMOS, and n = 1.78 and 21.7 /V for the PMOS. At that limit the 100 nA sigma would be 4.91 % (NMOS) and 3.99 % (PMOS). The PMOS diode at 100 nA is at 87 % of its limit, but the NMOS diode is at only 53 %. The NMOS model has minv = 0 and voff + voffl / Leff = -0.32 V, so its current follows exp(Vgst / (2 n kT/q)) down to a Vgs of about 0.27 V, and the full slope appears only below that. A scratch sweep of one finger at Vds = 1 V, not kept, showed gm/Id rising towards the limit only at a few pA per finger. Taking n from the measured gm/Id instead (2.14 and 2.05) just gives back the bench estimate.

With 300 samples the measured sigma reads 0.92 to 1.08 times the true one (95 % of draws). The 300-sample run lies 3 % above the bench estimate for the NMOS and 6 % below it for the PMOS, at 100 nA as at 1 uA (3 % and 5 %), so the estimate from the bench's gm/Id holds. A factor of 2 either way falls far outside. The weak-inversion limit overstates the sigma of these devices. It is 1.82 times the 300-sample NMOS figure and 1.22 times the PMOS one. The 30-sample figures in CI can read 0.74 to 1.26 times the true sigma. The NMOS sits near the low edge at both currents (0.76 of the estimate at 100 nA) because each sample keeps its mismatch from the 1 uA part to the 100 nA part. For the same reason, the 100 nA sigma over the 1 uA sigma from the same samples follows the gm/Id ratio closely. It is 1.074 (30 samples) and 1.070 (300 samples) for the NMOS against a gm/Id ratio of 1.072, and 1.359 and 1.359 for the PMOS against 1.367.

The series mirror has W/L = 4/40 per device, so at 100 nA it carries 1 uA per square and runs in moderate inversion, at a gm/Id of 10.7 /V against the quad's 18.0 /V. By hand, each 0.5 x 20 um gate has 8.2 / sqrt(10) = 2.59 mV. We weight the two gates of a chain equally, which is exact in weak inversion, where the chain's current goes as 1/(1/I1 + 1/I2). A chain then has 1.83 mV and the 8 chains of a device 0.65 mV, which is 8.2 mV um over the square root of the device's 160 um2. The difference between A and B has 0.92 mV, and 10.7 /V times that is 0.98 %. The 300-sample run gives 1.03 %, 5 % above the estimate and inside the 8 % that 300 samples allow. The 30-sample figure of the signoff run, 1.16 %, is 1.18 times the estimate, inside the 0.74 to 1.26 of 30 samples. The lower gm/Id and the larger area (160 against 64 um2 per device) together give the series mirror less than half the quad's sigma at 100 nA. Its systematic error of 0.0025 % is five times the quad's and still negligible against the sigma.
