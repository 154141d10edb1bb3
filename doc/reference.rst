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
     - PTAT current of two units (about 160 nA at 27 C) out of a PMOS, for the comparator
   * - ib_delay
     - output
     - one unit (about 80 nA), for the release delay
   * - ib_out
     - output
     - one unit, for the output stage's pull-up
   * - supply_ok
     - output
     - VDDA-level logic, high once VDDA clears the amplifier's headroom by a margin

Core
----

The core is the two-leg bandgap of the plan. Q1 is the centre unit of the 3 x 3 PNP array (``cusp_pnp_w3p40_3x3``) and Q2 the eight units around it. R2a runs from vref to Q1's emitter (qa), and R2b with R1 from vref to Q2's emitter (qb). The amplifier holds qa and nb (the top of R1) equal, so R1 carries dVbe = Vt ln 8 and both legs carry the same current::

    Vref = Vbe1 + (R2 / R1) Vt ln 8,    R2 / R1 = 87 / 8

All three resistors are strings of equal 0.35 x 20 um res_high_po segments (R2 87 segments, R1 8), about 20.9 kOhm each, with their bodies and dummies on vss. A leg carries about 0.32 uA at 27 C. The ratio 87/8 was chosen for the least spread of Vref over the 15 corners. On an earlier form of the circuit, R2 of 84, 86, 87, 88 and 89 segments gave 19.6, 8.3, 8.1, 9.6 and 12.0 mV of spread. The reference study gives 10.1 mV on the netlist as it stands. A PMOS mirror feeds vref, so the mirror's ratio does not enter Vref.

Amplifier
---------

The inputs sit at one Vbe (0.45 V at 125 C), so the pair is PMOS: the library's ``cusp_pmos_pair_w20p00_l6p25_abba_baab``, 1000 um2 per side. Its well is tied to the tail. With the well on VDDA, the gate-to-well capacitance of the pair coupled a 0.9 V supply step into qa and nb, and Vref fell by 0.3 to 0.5 V during a 1 us edge. With the well on the tail the same step moves Vref by about 70 mV.

The pair's load is an NMOS mirror of W/L = 0.1 per side (``cusp_nmos_mirror_w0p50_l20p00_ab_ba``), drawn to keep the load's gm low against the pair's. At 80 nA per side it still runs at gm/Id of about 12 /V, so its gm is 0.61 of the pair's at the reference study's operating point, and its mismatch gives most of the trip sigma (see below). The output (amp) drives a second stage, an NMOS of 1/10 um, into the diode of the bias bank (pbias). Its size puts amp at the level of the load's diode (within 15 mV at every corner in the design runs), so that the pair's drains see the same voltage and the systematic offset is small. Two NMOS capacitors of 1.47 pF (``cusp_ncap_w20p00_l12p60_x2``) on amp set the dominant pole. The loop has 39 to 42 dB of gain and 75 degrees of phase margin at 46 to 53 kHz over the 15 corners, from an ac run with the loop broken at the second stage's gate.

Bias bank
---------

All PMOS units are 2/4 um on pbias: one diode, eight into vref, two into the tail, two to ib_comp and one each to ib_delay and ib_out. The tail passes through a 0.42/10 PMOS with its gate on vss. Without it the loop has a second stable state: once the core current is high, the tail pushes the load's diode voltage up until the pair's input device leaves saturation, the amplifier's output goes high and holds the current there, with Vref at VDDA. The limiter caps the tail current at a few uA, where the pair stays saturated. A transient from that state (Vref = 3.2 V, pbias = 0.3 V) returns to the working point at every corner.

Start-up
--------

With no current the core can rest at zero. The start node (st) is pulled up by a stack of eleven 0.42/20 PMOS with their gates on vss, and on a fast ramp by a 195 fF PMOS capacitor from VDDA (``cusp_pcap_w8p25_l8p25_x1``). While st is high, an NMOS follower lifts amp, which turns the second stage on and starts the core. Once Vref is up, a 2/2 NMOS with its gate on vref holds st low, and the follower is off. The stack draws about 0.1 to 0.2 uA for good, which is counted in the reference's current.

Low-supply lockout
------------------

The lockout is a copy of the amplifier's headroom. One unit of the bias bank feeds two copies of the tail limiter in series (so each carries the tail's voltage drop at half its current), then two fingers of the pair's device with their well on their source, into a copy of the load. Its gate is on a tap of R2a, 30 segments above qa, so the copy's gate sits at Vbe + (30/87)(Vref - Vbe). That tap adds a margin that grows with temperature. At 125 C the reference fails first by the headroom of the PMOS units that feed vref (VDDA must exceed Vref by about 0.1 V), not by the amplifier's, and the PTAT tap keeps the lockout above that.

The copy's current is mirrored into okb against half a unit from pbias. While VDDA is high enough, the copy's current wins and okb is low. When VDDA falls, the copy's tail leaves saturation first, its current drops below half a unit, okb goes high and supply_ok goes low. A strong NMOS on st also holds supply_ok low while the start-up is active.

On slow ramps of 0.01 V/ms in the reference study, the threshold lies at 1.51 V (fs_125) to 2.11 V (sf_m40). It is the same within 0.7 mV with VDDA falling and rising, so the lockout has no hysteresis. It sits 125 to 405 mV above the regulation limit, the least at fs_125, and 390 to 986 mV below 2.50 V, the least at sf_m40.

What the lockout does not do
----------------------------

supply_ok is a headroom signal. It says that the supply is high enough for the reference to regulate, not that Vref has settled. On a power-up the reference reaches its value some time after supply_ok rises (see the reference study). The supervisor must therefore not release on supply_ok alone, and its release delay must cover the reference's settling.

Nor is supply_ok low at every supply below the threshold. On a power-up at 0.33 V/ms it first goes high for 12 to 195 us during the start-up at 13 of the 15 corners, while Vref is still 0.36 to 0.98 V low. On a slow rise from a rest at 0.8 V, at ff_m40, sf_27, sf_m40 and sf_125, it goes high one to three times, first at 0.82 to 0.96 V, while okb is still low and the start node has not yet turned the clear transistor on.

Results and open points
-----------------------

``studies/reference/README.rst`` has the figures at the 15 corners and of 40 mismatch samples, with the run that made them and the hand checks. In short, Vref spreads by 10 mV over the corners, the lockout sits at least 125 mV above the regulation limit and 390 mV below 2.50 V at every corner, and the reference draws 1.0 to 1.4 uA. Three points are open. The mismatch sigma of Vref is 2.6 times the reference's share. On the supervisor's trip bench with the same 40 seeds, removing the amplifier load's mismatch alone takes the falling trip's sigma from 42.9 to 16.8 mV. The load therefore gives 85 % of the variance, and every other term together fits inside the design target of 21 mV (``studies/mismatch_split``). A 1 us supply edge moves Vref by up to 80 mV. On a 10 ms power-up, supply_ok rises before Vref has settled, and at 13 corners it first pulses high during the start-up.
