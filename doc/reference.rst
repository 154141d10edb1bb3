Reference and low-supply lockout
================================

``cusp_reference`` is the bandgap of the supervisor. It gives Vref (about 1.24 V), three PTAT bias currents for the comparator, the release delay and the output stage, and ``supply_ok``, which is high only while VDDA leaves the reference's amplifier enough headroom to regulate. The netlist is written by ``cusplib/supervisor/netlist.py`` from the reference part of ``design/supervisor_sizes.toml`` into ``build/spice/cusp_reference.spice``, together with the subcircuits of the primitive cells it uses.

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
     - PTAT current of one unit (about 60 nA at 27 C) out of a PMOS, for the comparator
   * - ib_delay
     - output
     - one unit, for the release delay
   * - ib_out
     - output
     - two units, for the output stage's pull-up and the release path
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

All PMOS units are 2/4 um on pbias: one diode, twelve into vref, two into the tail, two to ib_comp, one to ib_delay and three to ib_out. The core's two legs set the current of the twelve, so a unit carries about 56 nA at 27 C. The tail passes through a 0.42/10 PMOS with its gate on vss. Without it the loop has a second stable state: once the core current is high, the tail pushes the load's diode voltage up until the pair's input device leaves saturation, the amplifier's output goes high and holds the current there, with Vref at VDDA. The limiter caps the tail current at a few uA, where the pair stays saturated. A transient from that state (Vref = 3.2 V, pbias = 0.3 V) returns to the working point at every corner.

Start-up
--------

With no current the core can rest at zero. The start node (st) is pulled up by a stack of eleven 0.42/20 PMOS with their gates on vss, and on a fast ramp by a 195 fF PMOS capacitor from VDDA (``cusp_pcap_w8p25_l8p25_x1``). While st is high, an NMOS follower lifts amp, which turns the second stage on and starts the core. Once Vref is up, a 2/2 NMOS with its gate on vref holds st low, and the follower is off. The stack draws about 0.1 to 0.2 uA for good, which is counted in the reference's current.

Low-supply lockout
------------------

The lockout is a copy of the amplifier's headroom. One unit of the bias bank feeds two copies of the tail limiter in series (so each carries the tail's voltage drop at half its current), then two fingers of the pair's device with their well on their source, into an NMOS mirror. Its gate is on a tap of R2a, 34 segments above qa, so the copy's gate sits at Vbe + (34/85)(Vref - Vbe), about 232 mV above Vbe at 27 C. The tap scales with R2. The hand-sized reference had 30 segments (205 mV), and the sizing study chose 34. The tap adds a margin that grows with temperature. At 125 C the reference fails first by the headroom of the PMOS units that feed vref (VDDA must exceed Vref by about 0.1 V), not by the amplifier's, and the PTAT tap keeps the lockout above that.

The mirror is the 1:8 design's load, a 1:1 NMOS mirror of single 0.5/20 gates (``cusp_nmos_mirror_w0p50_l20p00_ab_ba``), not a copy of the new series load, whose diode sits about 9 mV higher. The copy's pair devices follow the amplifier's pair (16/9.25). The threshold with the smaller mirror lies well above the regulation limit at every corner (below), so a copy of the series load, with its 347 um2 per side, was not needed.

The copy's current is mirrored into okb against half a unit from pbias. While VDDA is high enough, the copy's current wins and okb is low. When VDDA falls, the copy's tail leaves saturation first, its current drops below half a unit, okb goes high and supply_ok goes low. A strong NMOS on st also holds supply_ok low while the start-up is active.

On slow ramps of 0.01 V/ms in the reference study (a6f8547), the threshold lies at 1.535 V (fs_125) to 2.138 V (sf_m40). It is the same within 1 mV with VDDA falling and rising, so the lockout has no hysteresis. It sits 248 to 457 mV above the regulation limit, the least at fs_125, and 362 to 964 mV below 2.50 V, the least at sf_m40. The hand-sized 1:24 reference had 238 and 355 mV there, and the 1:8 reference 125 and 390 mV.

What the lockout does not do
----------------------------

supply_ok is a headroom signal. It says that the supply is high enough for the reference to regulate, not that Vref has settled. On a power-up the reference reaches its value some time after supply_ok rises (see the reference study). The supervisor must therefore not release on supply_ok alone, and its release delay must cover the reference's settling.

Nor is supply_ok low at every supply below the threshold. On a power-up at 0.33 V/ms it first goes high for 12 to 45 us during the start-up at 13 of the 15 corners, and at fs_27 and fs_m40 it rises once and stays high, while Vref is still 0.29 to 0.86 V low. On a slow rise from a rest at 0.8 V at sf_125, it goes high two or three times, first at 0.85 to 0.96 V, while okb is still low and the start node has not yet turned the clear transistor on.

Results and open points
-----------------------

``studies/reference/README.rst`` has the figures at the 15 corners and of 40 mismatch samples, with the run that made them and the hand checks. In short, at the sizes of the study of record (8a1a432), Vref spreads by 8.0 mV over the corners, the lockout sits at least 221 mV above the regulation limit and 377 mV below 2.50 V at every corner, the loop has at least 64.9 degrees of phase margin inside the block, and the reference draws 0.89 to 1.27 uA besides its bias outputs. Vref has a mismatch sigma of 7.32 mV over the 40 samples (7.09 mV at the first study's sizes, 6.60 mV for the hand-sized 1:24 reference, 19.8 mV for the 1:8 one), and the supervisor's trip sigma is 16.56 and 17.18 mV. ``studies/mismatch_split`` splits the trip sigma at the first study's sizes (a6f8547). Two points are open. A 1 us supply edge moves Vref by up to 82 mV. On a 10 ms power-up, supply_ok rises before Vref has settled, and at 13 corners it first pulses high during the start-up.
