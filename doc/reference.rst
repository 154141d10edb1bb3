Reference and low-supply lockout
================================

``cusp_reference`` is the bandgap of the supervisor. It gives Vref (about 1.24 V), three PTAT bias currents for the comparator, the release delay and the output stage, and ``supply_ok``, which is high only while VDDA leaves the reference's amplifier enough headroom to regulate. ``cusplib/supervisor/circuit.py`` turns the reference part of ``design/supervisor_sizes.toml`` into a list of instances, and both views come from that list. ``cusplib/supervisor/netlist.py`` prints it into ``build/spice/cusp_reference.spice``, together with the subcircuits of the primitive cells it uses, and a copy is committed as ``design/cusp_reference.spice``. ``cusplib/supervisor/layout.py`` places and wires the same list (Layout, below).

Figures in this note that name no study come from ngspice runs on the kit's models made while the circuit was designed. Those runs were made outside the repository and were not kept. ``studies/reference`` remakes the figures that matter for the supervisor.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - vdda
     - supply
     - 3.3 V analog supply
   * - vss
     - ground
     - ground, substrate and the PNPs' collectors and bases
   * - vref
     - output
     - reference voltage, about 1.24 V; high impedance (about 1 MOhm), so it may only drive gates
   * - ib_comp
     - output
     - PTAT current of two units (about 111 nA at 27 C) out of a PMOS, for the comparator
   * - ib_delay
     - output
     - one unit (about 56 nA), for the release delay
   * - ib_out
     - output
     - three units, for the output stage's pull-up and the release path
   * - supply_ok
     - output
     - VDDA-level logic, high once VDDA clears the amplifier's headroom by a margin

Core
----

The core is the two-leg bandgap of the plan. Q1 is the centre unit of the 5 x 5 PNP array (``cusp_pnp_w3p40_5x5``) and Q2 the 24 units around it. R2a runs from vref to Q1's emitter (qa), and R2b with R1 from vref to Q2's emitter (qb). The amplifier holds qa and nb (the top of R1) equal, so R1 carries dVbe = Vt ln 24 and both legs carry the same current::

    Vref = Vbe1 + (R2 / R1) Vt ln 24,    R2 / R1 = 85 / 12

All three resistors are strings of equal 0.35 x 20 um res_high_po segments (R2 85 segments, R1 12), about 20.9 kOhm each, with their bodies and dummies on vss. A leg carries about 0.33 uA at 27 C. The earlier 1:8 core had R2/R1 = 87/8, chosen for the least spread of Vref over the 15 corners. 85/12 keeps (R2/R1) ln N within 0.5 % of that (22.51 against 22.61), so Vref and its spread stay where they were, and the leg current rises by about 2 %. The 1:24 ratio was taken for mismatch, not for Vref: it lowers the gain from the amplifier's input offset to Vref from 12.9 to 8.8 (see below). A PMOS mirror feeds vref, so the mirror's ratio does not enter Vref.

Amplifier
---------

The inputs sit at one Vbe (0.45 V at 125 C), so the pair is PMOS, 990 um2 per side in eight 16.5/7.5 units (``cusp_pmos_pair_w16p50_l7p50_abba_baab``, rows ABBA and BAAB). Its well is tied to the tail. With the well on VDDA, the gate-to-well capacitance of the pair coupled a 0.9 V supply step into qa and nb, and Vref fell by 0.3 to 0.5 V during a 1 us edge. With the well on the tail the same step moves Vref by about 75 mV.

The hand-sized 1:24 reference doubled the library's 1000 um2 pair by its length (20/12.5), not its width. Both halve the threshold mismatch's variance, and in weak inversion both keep the pair's gm. A longer pair has about 30 mV more Vsg, which raises the tail and adds to the pair's drain-source voltage, where a wider one has less Vsg and takes it away. At fs 125 C, the corner with the least headroom, the pair's Vsd was 200 mV with the longer pair and 108 mV with the wider one, and the loop gain 40 against 29 dB (loop deck of ``studies/reference`` on trial netlists, ``doc/supervisor.rst``). The sizing study then shrank the pair to 16.5/7.5 under a limit of 150 mV on that Vsd. It is 206 mV on the output side at fs 125 C, with 40.6 dB of loop gain (``studies/reference``, 8a1a432).

The pair's load is an NMOS mirror of W/L = 0.18 per side, each side eight chains of two 0.9/20 gates in series (``cusp_nmos_mirror_w0p90_l20p00_s2_abba_baab``, 288 um2 per side). A low W/L keeps the load's gm low against the pair's, and a large area keeps its threshold mismatch low. The hand-sized reference had 0.5/20 gates (W/L = 0.1 per side, 160 um2), four times the area of the 1:8 design's at the same W/L. The sizing study traded some of the low W/L for more area, with the trip sigma as its limit (the first study took 1.4/15.5 and the study of record 0.9/20). A longer single gate is not possible (the kit's models stop at L = 20.2 um). The series chain's upper gate sits above vss with its body on vss, so the diode needs about 9 mV more Vgs than single gates of the same W/L (at 80 nA and tt 27 C, from a short ngspice run of the two cells), which comes off the pair's Vsd.

The output (amp) drives a second stage, an NMOS of 1/10 um, into the diode of the bias bank (pbias). Its size puts amp near the level of the load's diode, so that the pair's drains see the same voltage and the systematic offset is small. Five NMOS capacitors of 1.47 pF (``cusp_ncap_w20p00_l12p60_x2``) on amp set the dominant pole. The loop matters inside the block, where the comparator's gate hangs on vref and the bias outputs feed the block's mirrors. Broken at the second stage's gate inside cusp_supervisor, it has 40.3 to 45.8 dB of gain and 64.9 to 67.2 degrees of phase margin at 20.2 to 23.2 kHz over the 15 corners, and the reference alone 67.1 to 68.4 degrees (``studies/reference``, loop_block and loop decks, 8a1a432). The sizing study holds the margin in the block to 60 degrees with 20 fF of wiring on every net, and the chosen sizes have 64.7 degrees there. The first study held the reference alone to 60 degrees, and its point had 57.1 degrees in the block.

Bias bank
---------

All PMOS units are 2/4 um on pbias: one diode, twelve into vref, two into the tail, two to ib_comp, one to ib_delay and three to ib_out, and the lockout's copy of the tail is one more. The core's two legs set the current of the twelve, so a unit carries about 56 nA at 27 C. The tail passes through a 0.42/10 PMOS with its gate on vss. Without it the loop has a second stable state: once the core current is high, the tail pushes the load's diode voltage up until the pair's input device leaves saturation, the amplifier's output goes high and holds the current there, with Vref at VDDA. The limiter caps the tail current at a few uA, where the pair stays saturated. A transient from that state (Vref = 3.2 V, pbias = 0.3 V) returns to the working point at every corner.

The layout draws all 22 units as one transistor row (``cusp_pmos_row_reference_bank``), in an order that spreads every branch evenly along it, with each pair of neighbours sharing its source strip on vdda. A common-centroid mos_array with a letter per branch was drawn first. With these unit counts only quarter-width fingers (four of 0.5/4 a unit) give every branch the even number of array units that a shared centroid needs, and they cost three ways. Their threshold is lower than that of a whole 2/4 unit (Vsg 0.958 against 1.025 V at 56 nA and tt 27 C, in a probe of the layout review that was not kept), so the lockout's 2/8 reference carried less than half a unit and the lockout threshold fell by 80 to 126 mV over tt 27 C, fs 125 C, sf -40 C and ff -40 C, to 74 mV above the regulation limit at fs 125 C. The 88 fingers put 330 fF of wiring on pbias, and one run of the block's step deck at tt 27 C took 12.1 s against 9.1 s with whole units, under the same load. Taking only the core's twelve units out of the array as whole devices, as the layout review suggested, made their threshold differ from the diode's quarter fingers, which raised the other branches' currents and moved the loop's crossover from 22.8 to 53.7 kHz on the schematic. Whole units in one row keep every device as the sizing study sized it.

Start-up
--------

With no current the core can rest at zero. The start node (st) is pulled up by a stack of eleven 0.42/20 PMOS with their gates on vss, and on a fast ramp by a 195 fF PMOS capacitor from VDDA (``cusp_pcap_w8p25_l8p25_x1``). While st is high, an NMOS follower lifts amp, which turns the second stage on and starts the core. Once Vref is up, a 2/2 NMOS with its gate on vref holds st low, and the follower is off. The stack draws about 0.1 to 0.2 uA for good, which is counted in the reference's current.

Low-supply lockout
------------------

The lockout is a copy of the amplifier's headroom. One unit of the bias bank feeds two copies of the tail limiter in series (so each carries the tail's voltage drop at half its current), then two fingers of the pair's device with their well on their source, into an NMOS mirror. Its gate is on a tap of R2a, 34 segments above qa, so the copy's gate sits at Vbe + (34/85)(Vref - Vbe), about 232 mV above Vbe at 27 C. The tap scales with R2. The hand-sized reference had 30 segments (205 mV), and the sizing study chose 34. The tap adds a margin that grows with temperature. At 125 C the reference fails first by the headroom of the PMOS units that feed vref (VDDA must exceed Vref by about 0.1 V), not by the amplifier's, and the PTAT tap keeps the lockout above that.

The mirror is the 1:8 design's load, a 1:1 NMOS mirror of single 0.5/20 gates (``cusp_nmos_mirror_w0p50_l20p00_a_b_b_a``, in four rows of one unit), not a copy of the series load, whose diode sits about 9 mV higher. The copy's pair devices follow the amplifier's pair (16.5/7.5). The threshold with the smaller mirror lies well above the regulation limit at every corner (below), so a copy of the series load, with its 288 um2 per side, was not needed.

The copy's current is mirrored into okb against half a unit from pbias. While VDDA is high enough, the copy's current wins and okb is low. When VDDA falls, the copy's tail leaves saturation first, its current drops below half a unit, okb goes high and supply_ok goes low. A strong NMOS on st also holds supply_ok low while the start-up is active.

On slow ramps of 0.01 V/ms in the reference study (a6f8547), the threshold lies at 1.535 V (fs_125) to 2.138 V (sf_m40). It is the same within 1 mV with VDDA falling and rising, so the lockout has no hysteresis. It sits 248 to 457 mV above the regulation limit, the least at fs_125, and 362 to 964 mV below 2.50 V, the least at sf_m40. The hand-sized 1:24 reference had 238 and 355 mV there, and the 1:8 reference 125 and 390 mV.

What the lockout does not do
----------------------------

supply_ok is a headroom signal. It says that the supply is high enough for the reference to regulate, not that Vref has settled. On a power-up the reference reaches its value some time after supply_ok rises (see the reference study). The supervisor must therefore not release on supply_ok alone, and its release delay must cover the reference's settling.

Nor is supply_ok low at every supply below the threshold. On a power-up at 0.33 V/ms it first goes high for 12 to 45 us during the start-up at 13 of the 15 corners, and at fs_27 and fs_m40 it rises once and stays high, while Vref is still 0.29 to 0.86 V low. On a slow rise from a rest at 0.8 V at sf_125, it goes high two or three times, first at 0.85 to 0.96 V, while okb is still low and the start node has not yet turned the clear transistor on.

Layout
------

The layout is drawn by ``cusplib/supervisor/layout.py`` (``python -m cusplib.supervisor.layout build``, part of ``make gds``) from the instance list that the netlist is printed from, so a device or net can't be in one view and missing from the other. Every primitive cell is placed as a subcell, and the loose transistors go into transistor rows (``doc/mos_row.rst``). The start-up stack is the library's ``cusp_pmos_row_w0p42_l20p00_n11_stack``, and the layout checks that the stack in the circuit is that cell before it places it. The bias bank is a row of its own (Bias bank, above). The tail limiter, the lockout's limiters, its reference and the inverter's PMOS share a row on vdda, the lockout's two pair copies have a row with its well on ls, and the five NMOS (second stage, sense, kick, inverter, clear) share a third.

The cells are placed in four bands from the bottom up, 3 um apart, because n-wells on different nets under hvi need 2 um (nwell.8). A band is a list of columns, and a column can hold cells stacked on each other.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Band
     - Cells from left to right
   * - 1
     - start-up stack
   * - 2
     - amplifier load, lockout mirror
   * - 3
     - NMOS row, bias bank and the PMOS row on vdda stacked in one column, input pair, lockout pair copies, two compensation capacitors
   * - 4
     - R1, R2b, PNP array, R2a, kick capacitor, three compensation capacitors

The PNP array sits between the two R2 strings, with R1 beside R2b, and the pair above its load. The three rows on pbias are stacked together, so that its wiring stays short. The load is drawn in four rows (AB, BA, BA, AB) and the lockout's mirror in four rows of one unit (A, B, B, A), both common-centroid, so that no row is longer than the stack (268 um). The sizes file holds these arrangements. They leave the devices of the netlist as they were, and add two dummies a row.

The cells use m1 and m2 inside, and every array has m2 buses across its whole width, so the block's wiring runs above them. Each pin gets an m3 drop at a free place along it, with a via stack from m1 or m2, up to its net's m4 track. A track lies at the mean height of its net's pins, as close to it as the other tracks allow, and runs from the net's leftmost to its rightmost drop. The drops of pins narrower than two drops are placed first, because they have one place each. vdda and vss have 1 um tracks, the other nets 0.4 um. The ports are labelled on their m4 tracks in the top cell. The plan put signals on m1 and m2 with m3 straps for the supplies, which the arrays' m2 buses leave no room for. The ports therefore lie inside the cell, and the block's top cell will need them brought to its edge (design review, Review of the reference's layout).

Area
~~~~

The cell is 304.5 x 118.8 um (36170 um2 in lvs). The placed cells add up to 23470 um2, so the floorplan's space and wiring add 54 % (``layout.area_table``). The plan's line for the reference was about 15000 um2, and the block's stretch row is 30000 um2. The first floorplan, with the bank as an array and the compensation in a fifth band, was 296.3 x 144.7 um (42882 um2).

.. list-table::
   :header-rows: 1
   :widths: 60 10 15 15

   * - Placed cell
     - Count
     - um2 each
     - um2
   * - cusp_nmos_mirror_w0p90_l20p00_s2_ab_ba_ba_ab (load)
     - 1
     - 4685
     - 4685
   * - cusp_pmos_pair_w16p50_l7p50_abba_baab (pair)
     - 1
     - 3786
     - 3786
   * - cusp_ncap_w20p00_l12p60_x2 (compensation)
     - 5
     - 656
     - 3281
   * - cusp_nmos_mirror_w0p50_l20p00_a_b_b_a (lockout mirror)
     - 1
     - 1804
     - 1804
   * - cusp_rstring_w0p35_l20p00_n85_t0_85 (R2b)
     - 1
     - 1707
     - 1707
   * - cusp_rstring_w0p35_l20p00_n85_t0_34_85 (R2a)
     - 1
     - 1707
     - 1707
   * - cusp_pmos_row_w0p42_l20p00_n11_stack (start-up)
     - 1
     - 1408
     - 1408
   * - cusp_pnp_w3p40_5x5
     - 1
     - 1381
     - 1381
   * - cusp_pmos_row_reference_bank (bias bank)
     - 1
     - 1193
     - 1193
   * - cusp_pmos_row_reference_bias
     - 1
     - 852
     - 852
   * - cusp_pmos_row_reference_lockout
     - 1
     - 776
     - 776
   * - cusp_nmos_row_reference
     - 1
     - 422
     - 422
   * - cusp_rstring_w0p35_l20p00_n12_t0_12 (R1)
     - 1
     - 328
     - 328
   * - cusp_pcap_w8p25_l8p25_x1 (kick)
     - 1
     - 141
     - 141

Sign-off
~~~~~~~~

``signoff run signoff/cusplib.toml`` judges ``cusp_reference`` against ``build/spice/cusp_reference.spice``. On the layout of 6ebd9b5, drc found no violation in the KLayout deck or in Magic's rules, and lvs matched 345 devices and the 7 ports, with device sizes (signoff compares them within 1 %). pex gave 2855 fF of wiring and no resistors, because Magic's resistance extraction splits the PNP array (three PNPs where the schematic has two) and the cell is extracted with capacitance only (``parasitics = "c"``). The cause of that split was not found. Wire resistance matters little here, since the nets carry 50 nA to 0.3 uA and sit near 1 MOhm. The layout check (``python -m cusplib.check library build``) runs every placed cell's own check on the block's GDS. The fault ``reference_ring_deleted`` removes the tap of R1's ring in the layout code, and that check catches it (``cusp_rstring_w0p35_l20p00_n12_t0_12: no p-tap ring``).

The bench ``benches/reference.sp`` runs on the extracted cell at the configuration's three corners and gives four stretch rows. It reads Vref at VDDA = vdd with the bias outputs into 1 V, then ramps VDDA down to 0.8 V at 0.1 V/ms for the regulation limit (Vref 10 mV from its value at vdd) and the lockout threshold (supply_ok through half of VDDA). ``studies/reference/extracted.sh`` runs the same deck at the 15 corners on the extraction and on the schematic. Six of them:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Vref, schematic (V)
     - Vref, extracted (V)
     - Regulation, schematic (V)
     - Regulation, extracted (V)
     - Lockout, schematic (V)
     - Lockout, extracted (V)
   * - tt_27
     - 1.2395
     - 1.2395
     - 1.4724
     - 1.4882
     - 1.8580
     - 1.8515
   * - tt_m40
     - 1.2356
     - 1.2356
     - 1.7300
     - 1.7428
     - 2.0400
     - 2.0329
   * - tt_125
     - 1.2346
     - 1.2345
     - 1.3143
     - 1.3169
     - 1.5940
     - 1.5881
   * - ff_125
     - 1.2330
     - 1.2330
     - 1.3016
     - 1.3037
     - 1.5390
     - 1.5327
   * - fs_125
     - 1.2345
     - 1.2345
     - 1.3091
     - 1.3107
     - 1.5090
     - 1.5022
   * - sf_m40
     - 1.2328
     - 1.2328
     - 1.8081
     - 1.8209
     - 2.1220
     - 2.1151

Vref agrees within 0.1 mV at every one of the 15 corners, inside the 2 mV that the layout was held to. The extracted regulation limit lies 1.6 to 16.2 mV higher and the lockout 5.9 to 7.2 mV lower. Part of that is the slope: at 0.02 V/ms at tt_27, on the first floorplan, the regulation limit was 1.424 V on the schematic against 1.434 V extracted.

Extraction against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``studies/reference/extracted.py`` takes the netlist of ``signoff extract signoff/cusplib.toml cusp_reference``, moves the second stage's gate to a new port ampx for the loop study, and puts the extracted reference into the block's schematic netlists (``cusp_supervisor`` and ``cusp_supervisor_loop``), so that ``loop.sp``, ``loop_block.sp`` and the step bench run on it through ``studies/reference/extracted.toml``. From ``extracted.sh`` on the layout of 6ebd9b5, at the 15 corners:

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Schematic
     - Extracted reference
   * - Reference alone, phase margin (deg)
     - 67.13 (ff_m40) to 68.40
     - 58.16 (ff_m40) to 59.64
   * - Inside the block, phase margin (deg)
     - 64.90 (ff_m40) to 67.24
     - 56.10 (ff_27) to 58.77
   * - Block's assertion delay, step bench (us)
     - 3.89 to 5.14 (sf_m40)
     - 6.20 to 7.73 (sf_m40)
   * - Lockout above the regulation limit (mV)
     - 199.9 (fs_125) to 394.1
     - 191.5 (fs_125) to 370.8

The loop loses about 9 degrees on the extraction, alone and inside the block, and falls under the 60 degrees that the sizing study held it to inside the block. The assertion delay grows by about 2.5 us at every corner, to 7.73 us at sf_m40 against the row's 10 us and the study's 6.67 us. Both come from the arrays' own wiring, which the study's 20 fF a net on the nets outside the cells did not cover.

The wiring capacitance of the loop's nets, from the same extraction:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Net
     - Total (fF)
     - To vss (fF)
     - Largest coupling (fF)
   * - amp (amplifier output and compensation)
     - 342.5
     - 170.0
     - 111.4 to la
   * - la (load diode)
     - 522.9
     - 372.3
     - 111.4 to amp
   * - pbias (bank gate)
     - 117.7
     - 18.6
     - 43.9 to vdda
   * - vref
     - 67.0
     - 20.4
     - 16.9 to pbias
   * - nb
     - 119.5
     - 13.6
     - 43.3 to tail
   * - qa
     - 107.2
     - 12.0
     - 37.2 to tail
   * - qb
     - 34.5
     - 33.3
     - 0.5 to qa
   * - tail (the pair's well)
     - 598.2
     - 442.4
     - 43.3 to nb

The next runs were made on the floorplan before the rows on pbias were stacked together (58.3 degrees alone at tt_27, 8.24 us at sf_m40). With every wiring capacitor removed, the extracted netlist gives 67.5 degrees at tt_27, the schematic's 67.7, so the devices and the wiring's topology agree and the loss is the capacitance. Removing one net's capacitors at a time at tt_27 gave back 5.0 degrees for la, 3.4 for pbias, 2.6 for vref and 1.4 for amp, and under 0.5 for any other net. In the step bench at sf_m40, removing pbias's capacitors took the delay from 8.24 to 5.36 us, and removing every capacitor to 5.16 us (the schematic's 5.14). pbias must follow VDDA down a 1 us edge, or the bank's units turn off and the comparator loses its bias. Its capacitance to vdda helps it follow, and that to vss, vref and the other nets holds it back.

These numbers moved the layout three times. The bank as a seven-letter array of quarter fingers gave 53.1 degrees alone at tt_27 (54.2 at ff_m40), with 330 fF on pbias. Moving vref's bus away from pbias in the array gave 54.4, and between the buses of ib_delay and ib_comp 55.0. The bank as a row of whole units gave 58.3, with 131 fF on pbias, and stacking the rows on pbias together 58.8, with 118 fF. A column of m1 in place of the gate-wide m1 from each gate pad to its bus in mos_array took 17 fF off la and 0.2 degrees onto the margin, and was not kept. The rest waits for the study on the extracted capacitances (step 10 of the plan), which can weigh the load's size, the compensation and the bank's bias against them. Two more compensation capacitors written into the extracted netlist of the first floorplan, in a probe that was not kept, gave 63.0 degrees alone at ff_m40 with the crossover at 15.7 kHz, but a slower loop lengthens the assertion delay, so the two limits pull against each other.

The la to amp coupling is a hand check of the extraction. Magic's m2 sidewall term is 50 aF/um over the spacing plus 0.3 um, so the adjacent 0.32 um buses of da and db, 0.28 um apart, couple by about 86 aF/um. They run 4 x 205 um in the load and 2 x 79 um in the pair, about 980 um, which gives 84 fF, against the 111 fF that Magic reports with the strips' m1 and the pads. The sum of every capacitor in the extracted netlist is 2855 fF, signoff's wiring figure.

Simulation time
~~~~~~~~~~~~~~~

ngspice alone, on one core, on the decks that signoff wrote, with other runs on the machine:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck and corner
     - Schematic (s)
     - Extracted (s)
     - Ratio
   * - reference, tt_27
     - 4.7
     - 6.5
     - 1.4
   * - reference, ss_125_rhigh
     - 4.6
     - 5.5
     - 1.2
   * - reference, ff_m40_rlow
     - 5.8
     - 7.3
     - 1.3
   * - step in the block, sf_m40
     - 11.3
     - 18.0
     - 1.6
   * - loop_block, ff_m40
     - 11.4
     - 11.4
     - 1.0

The extracted reference simulates 1.0 to 1.6 times as long as its schematic, inside the factor of three that the CI budget allows for.

Results and open points
-----------------------

``studies/reference/README.rst`` has the figures at the 15 corners and of 40 mismatch samples, with the run that made them and the hand checks. In short, at the sizes of the study of record (8a1a432), Vref spreads by 8.0 mV over the corners, the lockout sits at least 221 mV above the regulation limit and 377 mV below 2.50 V at every corner, the loop has at least 64.9 degrees of phase margin inside the block, and the reference draws 0.89 to 1.27 uA besides its bias outputs. Vref has a mismatch sigma of 7.32 mV over the 40 samples (7.09 mV at the first study's sizes, 6.60 mV for the hand-sized 1:24 reference, 19.8 mV for the 1:8 one), and the supervisor's trip sigma is 16.56 and 17.18 mV. ``studies/mismatch_split`` splits the trip sigma at the first study's sizes (a6f8547). On the extracted layout, Vref is the schematic's to 0.1 mV, but the loop has 56.1 to 58.8 degrees of phase margin inside the block and the block's assertion delay rises to 7.73 us (Layout, above). Three points are open. The extracted margin and delay miss the study's 60 degrees and 6.67 us until the sizes close on the extracted capacitances. A 1 us supply edge moves Vref by up to 82 mV. On a 10 ms power-up, supply_ok rises before Vref has settled, and at 13 corners it first pulses high during the start-up.
