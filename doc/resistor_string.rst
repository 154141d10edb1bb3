Resistor string
===============

``cusplib.primitives.resistor_string`` draws a string of equal sky130_fd_pr__res_high_po segments for dividers. The bodies stand side by side at one pitch, all of one W and L, and each is drawn as in the poly_resistor primitive, with the same heads, slots and mcon arrays. Series joints are m1 bars across neighbouring heads, alternately at the top and at the bottom, so the current runs up one body and down the next. A segment may be folded into several stripes joined at their heads, and a tap can be brought out only between segments.

Each end of the row carries a dummy body, so the outer active stripes see the same neighbours as the inner ones. The two heads of a dummy are joined by an m1 bar over its body and strapped to the ring, so a dummy sits at VSS with no current. The whole string lies in one npc, one rpm and one psdm, because a separate npc per stripe (0.54 um wide) leaves gaps under npc.2 (0.27 um) at any pitch below 0.81 um. A p-tap guard ring from ``guard_ring`` surrounds it, and ties the substrate under the bodies (the kit device's third terminal) to VSS.

Pitch
-----

The smallest pitch is set by the heads, not by the bodies. Between neighbouring heads the generator keeps poly.2 (0.21 um), li.3 (0.17 um), m1.2 (0.14 um between the m1 heads, which are 0.01 um wider than li) and licon.2c, 0.51 um between slots side by side. At W = 0.35 um each head has one slot 0.08 um from either poly edge, so licon.2c asks for 0.51 - 2 x 0.08 = 0.35 um between bodies and the pitch is 0.70 um. At W = 1.00 um (one slot, 0.405 um margin) poly.2 governs and the pitch is 1.21 um. A larger pitch can be asked for, and a smaller one is refused with a ``LayoutError``.

Neither deck that signoff runs checks licon.2c. Probe string_pitch of ``studies/limit_probes`` builds the six-segment string in a copy whose pitch limit is lowered and runs ``signoff run --only drc,lvs`` on it. Both decks pass it at a 0.56 um pitch (0.37 um between slots) and flag poly.2 at 0.555 um. The string check below holds licon.2c instead.

Parameters
----------

==========  ====  =========================================  ==================
Parameter   Unit  Range                                      Default
==========  ====  =========================================  ==================
segments          1 or more                                  6
stripes           stripes per segment, 1 or more             1
width_um    um    0.35 or wider, on the 5 nm grid            0.35
length_um   um    0.51 or longer, on the 5 nm grid           10
taps              segment counts, 0 and ``segments`` among   (0, segments)
pitch_um    um    the smallest pitch or more                 the smallest
name              any cell name                              from the sizes
==========  ====  =========================================  ==================

Tap k is the node after k segments, counted from tap0. A cell is named after W, the segment count (``n2x2`` for two segments of two stripes), the taps and, where they differ from the defaults, L and the pitch, as in ``cusp_rstring_w0p35_n6_t0_4_6``.

Ports
-----

=========  =====  ===================================================================
Port       Layer  Description
=========  =====  ===================================================================
tap0       met1   bottom head of the first stripe
tapk       met1   the m1 joint after k segments, for every k asked for
tapn       met1   far head of the last stripe, at the bottom for an even stripe count
vss        met1   bottom side of the p-tap ring; dummies and substrate
=========  =====  ===================================================================

The subcircuit lists every stripe as a kit device from tap0 to tapn, with internal nets ``n1``, ``n2`` and so on, the body terminals on vss and both dummies with all three terminals on vss. lvs does not see the dummies. signoff merges series resistors and drops shorted dummies before netgen compares the netlists (``signoff help drawn``), so the netlists in netgen's report hold one resistor for each run of segments between two ports and no dummy. The layout check is the dummies' only guard, through ``test_dummy_missing`` and ``test_dummy_not_strapped`` in ``tests/test_resistor_string.py``.

Cells
-----

==================================  ======================  ===========  ==========  ===========
Cell                                Segments x stripes      Taps         Pitch (um)  Area (um2)
==================================  ======================  ===========  ==========  ===========
cusp_rstring_w0p35_n6_t0_4_6        6 x 1, W x L 0.35 x 10  0, 4, 6      0.70        135.42
cusp_rstring_w0p35_n2x2_t0_1_2      2 x 2, W x L 0.35 x 10  0, 1, 2      0.70        111.66
==================================  ======================  ===========  ==========  ===========

The areas are from ``signoff run signoff/cusplib.toml``, where both cells pass drc in both decks and lvs. signoff's lvs item reads "8 devices and 4 ports match" for the six-segment string and "6 devices and 4 ports match" for the folded one, which are the device lines of our subcircuits. What netgen compared is in its report (``netgen.out`` in each cell's folder under ``build/signoff/cusplib/cells``):

==================================  ============================  ===================================================
Cell                                netgen devices                What they are
==================================  ============================  ===================================================
cusp_rstring_w0p35_n6_t0_4_6        6 (4 ports, 2 resistors)      segments 1 to 4 as one resistor, 5 and 6 as another
cusp_rstring_w0p35_n2x2_t0_1_2      6 (4 ports, 2 resistors)      each segment's two stripes as one resistor
==================================  ============================  ===================================================

Layout check
------------

``resistor_string.check`` reads the built GDS and runs the poly_resistor check on every body (slots and mcon array of every head, counted, and the rpm, psdm and npc enclosures), the p-tap ring check, and its own checks. It fails when:

* the resistors differ in W, in L or in pitch, or do not line up at both ends;
* two slots side by side are closer than 0.51 um (licon.2c);
* the outermost body at either end does not have both heads on the m1 that carries the vss label, which is how a missing dummy shows;
* a head of an inner body is on vss.

A head that loses one mcon still connects through the others, so Magic extracts the same netlist and lvs cannot see it. The mcon count in the check does. The planted fault ``tests/faults/string_via_opened.patch`` removes the whole mcon array of one head of the six-segment string, which lvs catches, and ``tests/faults/guard_ring_deleted.patch`` builds that string without its ring, which the ring check catches.

Tap ratios
----------

The ``rstring`` bench (``benches/rstring.sp``) puts 1 V across each extracted string, tap0 and vss at 0 V, and prints each inner tap's ratio and its error against k / n, and each string's resistance. The rows are stretch rows, measured and printed only. Every stripe carries the same head wiring, so the wiring cancels in the ratio, and what is left is the m1 of the tap's own joint bar, a fraction of an ohm against 65.7 kΩ.

The figures below are from ``signoff run signoff/cusplib.toml`` in CI (run logs in ``build/signoff/cusplib/spec/rstring`` and ``spec/rmatch``). The last two columns compare each string with its stripe count times the extracted cusp_res_hpo_w0p35 of the rmatch bench at the same corner (10950.3, 12745 and 9416.34 Ω). The strings read 1 to 1.7 Ω low, within 0.003 % at every corner, which is the size of the rounding of the single cell's printed value, so the joints add nothing measurable.

==============  ===================  ================  ================  ==============  =============================  ==========================
Corner          Six-segment, tap 4   Folded, tap 1     Six-segment (Ω)   Folded (Ω)      Six-segment against 6 stripes  Folded against 4 stripes
==============  ===================  ================  ================  ==============  =============================  ==========================
tt_27           -0.000105 %          -1.2e-8 %         65700.1           43800.2         -0.0026 %                      -0.0023 %
ss_125_rhigh    -0.000090 %          -2.5e-8 %         76468.8           50979.3         -0.0016 %                      -0.0014 %
ff_m40_rlow     -0.000122 %          -1.6e-8 %         56496.7           37664.5         -0.0024 %                      -0.0023 %
==============  ===================  ================  ================  ==============  =============================  ==========================

With mismatch, from the 30 fixed-seed samples at tt_27 of the same run:

======================  ==================  =============
Tap                     Sigma, 30 samples   Sigma by hand
======================  ==================  =============
six-segment, tap 4      0.395 %             0.36 %
folded, tap 1           0.645 %             0.62 %
======================  ==================  =============

Hand check of the mismatch sigma. The kit gives the body a sigma of 2.06 % / sqrt(W L) and the head 6.3 % / sqrt(W), with W and L in um. At W = 0.35 um and L = 10 um the body is 10211 Ω (325 Ω/sq over weff = 0.3262 um and leff = 10.247 um) with a sigma of 1.10 %, or 112.4 Ω, and the head is 717.6 Ω with a sigma of 10.6 %, or 76.4 Ω. One stripe then has a sigma of 135.9 Ω, 1.24 % of 10929 Ω. For tap k of n equal parts, each of sigma s, the ratio's sigma is s sqrt(k (n - k) / n^3) of full scale. The six-segment tap gives 1.24 % x sqrt(8 / 216) = 0.239 % of full scale, or 0.36 % of 4/6. A folded segment is two stripes, so s = 1.24 % / sqrt(2), and tap 1 of 2 gives 0.311 % of full scale, or 0.62 % of 1/2. The bench's 0.395 % and 0.645 % lie within the spread of a 30-sample sigma (about 13 %), and both a factor of 2 and the ratio taken from the wrong end (2/6 in place of 4/6, which would give 0.72 %) fall outside it.
