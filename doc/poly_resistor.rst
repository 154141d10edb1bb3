High-sheet poly resistor
========================

``cusplib.primitives.poly_resistor`` draws a sky130_fd_pr__res_high_po of body W by L. It follows the method of the gdsfactory cell (Source code for sky130.pcells.p_p_poly), redrawn with gdstk on our own layer map, in integer nanometres.

Geometry
--------

The body is W by L of poly, and the poly resistor marker (66/13) covers exactly the body. Magic takes the resistor as the marker less 0.08 um at each end and adds 0.16 um back, so the extracted L is the marker length. Each end carries a head of poly 2.12 um long with a row of licon slots, 0.19 by 2.0 um, 0.51 um apart and 0.06 um inside the poly at both ends of the slot.

The 0.08 um at each end is the poly past a contact that licon.8a asks for, which Magic reads as terminal. Magic holds the rest of the marker to P+ poly.1a (0.35 um) along the body as well as across it, so the shortest body is 0.35 + 2 x 0.08 = 0.51 um. The generator refuses a shorter L with a ``LayoutError`` that names the rule and the shortest L it can draw. Probe resistor_length of ``studies/limit_probes`` builds cells at W = 0.35 and 1.01 um in a copy with the limit lowered and runs ``signoff run --only drc,lvs`` on them. Magic flags ``xhrpoly resistor width < 0.35um (P+ poly.1a)`` at L = 0.50 and 0.505 um and nothing at 0.51 um, KLayout's deck flags none of them, and lvs matches at all three lengths.

The slot count is ceil(W / 0.70 um), reduced by one when the first slot would sit less than 0.06 um from the poly edge. The offset is rounded down to the 5 nm grid before that test, so an odd width such as 0.705 um gives 0.255 um on the left and 0.260 um on the right. The count steps at W = 0.70k - 0.39 um. At 1.00 um two slots would leave 0.055 um, so the head has one, and at 1.01 um they leave 0.060 um, so it has two.

li covers the head's slots with 0.08 um at both slot ends (li.5) and spans the poly width. The m1 head is 0.01 um larger than li on every side. The mcon array is fitted from the deck's rules, not from the reference's whole-margin test:

* mcons are 0.17 um at 0.19 um space (ct.1, ct.2);
* the array lies inside li (ct.4);
* m1 encloses it by 0.03 um on the sides (m1.4) and 0.06 um at both ends (m1.5, on two adjacent sides).

The array is centred on m1 and rounded down to the grid, and the enclosures are tested at the rounded position. The reference uses 0.17 um between mcons and compares the whole margin with 0.06 um. At W = 0.56 um (m1 head 0.58 um) it keeps two columns at 0.17 um, under ct.2. Two columns at 0.19 um need 0.53 + 2 x 0.03 = 0.59 um of m1, so we draw one. ``test_mcon_columns_against_reference`` keeps that case.

npc encloses all the poly by 0.095 um (rpm.5). rpm is 1.67 um wide up to W = 1.27 um and W + 0.4 um above it, as in the reference, and reaches 0.2 um past the heads (rpm.3). psdm encloses rpm by 0.125 um, which gives the resistor 0.11 um or more (rpm.4).

Parameters
----------

==========  ====  ================================  ============
Parameter   Unit  Range                             Default
==========  ====  ================================  ============
width_um    um    0.35 or wider, on the 5 nm grid   0.35
length_um   um    0.51 or longer, on the 5 nm grid  10
name              any cell name                     from W and L
==========  ====  ================================  ============

A cell is named after its drawn sizes. At the default L of 10 um the name carries W alone (cusp_res_hpo_w0p35), and at any other L it carries both (cusp_res_hpo_w0p35_l0p51 for L = 0.51 um). Each size is written to the nanometre with at least two decimals and a ``p`` for the point (0.705 um is ``0p705``, 20 um is ``20p00``), so two sizes never share a name. A string or divider that places several lengths of one width therefore gets one cell per length.

Ports
-----

=====  =====  ==========================================
Port   Layer  Description
=====  =====  ==========================================
r0     met1   head at the bottom (y below the body)
r1     met1   head at the top
=====  =====  ==========================================

The body terminal of the kit device is the substrate under the cell. It is a local net (``sub``) in the subcircuit and has no port, since the cell draws no tap.

Cells
-----

The two reference widths and the widths either side of the slot step have L = 10 um, so their figures compare like with like. The fifth cell is the shortest body, so that both decks, lvs and rmatch hold the generator's limit.

========================  ===========  =====  ============  ===========  ===========
Cell                      W x L (um)   Slots  Slot margin   mcon array   Area (um2)
========================  ===========  =====  ============  ===========  ===========
cusp_res_hpo_w0p35        0.35 x 10    1      0.080 um      1 x 6        28.589
cusp_res_hpo_w5p73        5.73 x 10    8      0.320 um      16 x 6       94.998
cusp_res_hpo_w1p00        1.00 x 10    1      0.405 um      3 x 6        28.589
cusp_res_hpo_w1p01        1.01 x 10    2      0.060 um      3 x 6        28.589
cusp_res_hpo_w0p35_l0p51  0.35 x 0.51  1      0.080 um      1 x 6        10.368
========================  ===========  =====  ============  ===========  ===========

The areas are those of ``signoff run signoff/cusplib.toml``. Magic extracts the cells at W = 0.35 and 5.73 um as the kit's fixed-width names (sky130_fd_pr__res_high_po_0p35 and _5p73, which call sky130_fd_pr__res_high_po at that W) and those at 1.00 and 1.01 um as sky130_fd_pr__res_high_po, each with the drawn W and L.

Layout check
------------

Neither deck that signoff runs checks the rpm enclosures. sky130A_mr.drc checks rpm width, space and grid only, and Magic regrows rpm from its own resistor layers when it reads a GDS. ``poly_resistor.check`` reads the built GDS and fails when:

* a head lacks its licon slots (count and size) or its mcon array (count);
* rpm encloses any poly, heads included, by less than 0.2 um (rpm.3);
* psdm encloses the resistor poly by less than 0.11 um (rpm.4), or npc by less than 0.095 um (rpm.5);
* rpm is under 1.27 um wide (rpm.1a);
* the GDS is missing or unreadable, or has no such cell.

``make layout-check`` runs it on every built cell. The planted fault ``tests/faults/rpm_enclosure_cut.patch`` moves rpm 0.01 um towards the bottom head. The check reports 0.190 um there for all five resistor cells and for both resistor strings, which draw their implants with the same function. signoff's drc finds no violation in the same layouts, so that entry stays open under a 'tool:' row.

Resistance
----------

The ``rmatch`` bench (``benches/rmatch.sp``) puts 1 V across each extracted cell and across the kit model at the drawn W and L. The extraction has wire resistance (``parasitics = "rc"``). ``sheet_ohm_sq`` is the body alone per drawn square. The kit model at twice the length gives the heads' share, 2 R(L) - R(2L), which is taken from the extracted resistance before dividing by L/W.

These figures are from ``signoff run signoff/cusplib.toml`` with the five cells (run logs in ``build/signoff/cusplib/spec/rmatch``). The four cells at L = 10 um read the same as in the run before the fifth cell was added.

========================  ============  ==========  ===========  ==========  ============
Cell                      Corner        R cell (Ω)  R model (Ω)  error (%)   sheet (Ω/sq)
========================  ============  ==========  ===========  ==========  ============
cusp_res_hpo_w0p35        tt_27         10950.3     10912.7      0.344       349.5
cusp_res_hpo_w5p73        tt_27         639.56      639.18       0.060       324.8
cusp_res_hpo_w1p00        tt_27         3630.03     3627.98      0.057       325.0
cusp_res_hpo_w1p01        tt_27         3594.48     3592.42      0.057       325.0
cusp_res_hpo_w0p35_l0p51  tt_27         1508.25     1470.73      2.551       374.0
cusp_res_hpo_w0p35        ss_125_rhigh  12745.0     12707.5      0.295       408.4
cusp_res_hpo_w5p73        ss_125_rhigh  766.42      766.04       0.050       391.7
cusp_res_hpo_w1p00        ss_125_rhigh  4314.27     4312.21      0.048       388.5
cusp_res_hpo_w1p01        ss_125_rhigh  4272.43     4270.37      0.048       388.5
cusp_res_hpo_w0p35_l0p51  ss_125_rhigh  1707.22     1669.71      2.247       432.8
cusp_res_hpo_w0p35        ff_m40_rlow   9416.34     9378.83      0.400       299.7
cusp_res_hpo_w5p73        ff_m40_rlow   533.41      533.03       0.072       269.5
cusp_res_hpo_w1p00        ff_m40_rlow   3053.32     3051.26      0.067       272.2
cusp_res_hpo_w1p01        ff_m40_rlow   3023.10     3021.04      0.068       272.1
cusp_res_hpo_w0p35_l0p51  ff_m40_rlow   1325.44     1287.93      2.913       324.1
========================  ============  ==========  ===========  ==========  ============

The extracted cell is the kit device plus Magic's resistance of li, mcon and m1 in the heads, which adds about 38 Ω at W = 0.35 um and 2 Ω at the wider cells. That wiring does not depend on L, so it is the whole of the error at the shortest body, 37.5 Ω over 1470.7 Ω at tt_27. It is largest at W = 0.35 um, where the head holds one mcon column, so no cell of the generator's range comes nearer the 5 % limit than the shortest body at this width. The quoted 300 Ω/sq lies between the low-resistance and typical figures. The kit's typical body sheet is 325 Ω/sq, and at W = 0.35 um its effective width is 0.326 um, so a drawn square there reads 7 % higher.

Hand check of sheet_ohm_sq at W = 0.35 um, tt_27. The extracted W is 0.35 um and L is 10 um, and the cell measures 10950.3 Ω, so R x W / L = 383.3 Ω/sq. That includes the heads and the kit's length offset. The kit model gives each part at this width. The effective width is weff = 0.35 - 0.001 - 0.0672 x (0.69 - 0.35) = 0.3262 um, the head is 345.83 / (weff + 0.1558) = 717.6 Ω, and the 0.247 um length offset adds 325 x 0.247 / 0.3262 = 246.1 Ω. The body is then 10950.3 - 717.6 - 246.1 = 9986.6 Ω, or 349.5 Ω/sq, which equals the bench's figure. The plain R x W / L differs from it by 10 %, so either form would catch a factor of 2.

Hand check of the shortest body at tt_27. Its heads are drawn as at L = 10 um, so the extracted cell should carry the same 37.6 Ω of wiring over the kit model (10950.3 - 10912.7). The kit model at L = 0.51 um is the head, 717.6 Ω, and the body with its length offset, 324.5 x (0.51 + 0.247) / 0.3262 = 753.1 Ω, or 1470.7 Ω together. The sheet of 324.5 Ω/sq is the 10 um cell's 349.5 Ω/sq less its 1.3 Ω/sq of wiring, times weff / W. So error_pct should be 37.6 / 1470.7 = 2.56 %, against 2.551 % from the bench. The body per drawn square should be 348.2 + 37.6 x 0.35 / 0.51 = 374.0 Ω/sq, against 374.0 from the bench.
