Supply supervisor
=================

``cusp_supervisor`` holds ``rst_n`` low while VDDA is below its trip and releases it once VDDA has stayed above the rising trip for the release delay. A res_high_po divider gives two taps of VDDA, a comparator compares the selected tap with the bandgap reference of ``cusp_reference``, and an output stage drives rst_n. The netlist is written by ``cusplib/supervisor/netlist.py`` from ``design/supervisor_sizes.toml`` into ``build/spice/cusp_supervisor.spice``, with the reference and every primitive subcircuit it uses. Every device is a kit device, either inside a primitive cell or named directly, and the netlist has no ideal element and no m=.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 3.3 V analog supply, also the monitored voltage
   * - VSS
     - ground
     - ground and substrate
   * - rst_n
     - output
     - low while VDDA is below the trip; VDDA-domain push-pull, for 20 fF to 1 pF

Divider and tap selection
-------------------------

The divider is three strings of the resistor-string primitive, all of 0.35 x 24 um res_high_po stripes with end dummies and bodies on VSS:

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Part
     - Stripes
     - Nodes
   * - lower
     - 6 segments of 8 in series, 48 in all
     - VSS to tap_lo
   * - hysteresis
     - 2
     - tap_lo to tap_hi
   * - upper
     - 59
     - tap_hi to VDDA

Every stripe is the same resistor, so the trips are ratios of stripe counts and the sheet resistance and its temperature coefficient drop out::

    falling trip = Vref x 109 / 50 = 2.18 Vref
    rising trip  = Vref x 109 / 48 = 2.27 Vref

With Vref = 1.242 V this is 2.708 and 2.820 V, 113 mV of hysteresis.

While the reset holds, the pull-down's gate (hold) is high and turns on the 5 V NMOS pass gate from tap_lo to the comparator's input (sel). Once released, hold is low, its inverter (relx) turns on the pass gate from tap_hi instead. The pass gates' sources sit at about 1.2 V and their gates at VDDA, so they need no PMOS half. Switching to the lower tap on reset is positive feedback, so the output never chatters at the trip.

Comparator
----------

The input pair is the library's NMOS pair (``cusp_nmos_pair_w5p00_l5p00_abba_baab``, 200 um2 per side) with sel on one side and vref on the other, into a PMOS mirror (``cusp_pmos_mirror_w2p00_l10p00_ab_ba``). The second stage is eight 2/10 PMOS, twice the mirror's output device, into an NMOS sink, so that its current at balance matches the sink and the systematic offset is small. ib_comp of the reference (two units, about 111 nA at 27 C) feeds an NMOS diode whose mirrors give the tail and the sink the same current. The second stage's output (bad) is high while sel is below vref. good is the NOR of bad and the inverse of supply_ok (see below).

Release
-------

rst_n is released only when four conditions hold together:

* good, the comparator's decision;
* done, the expired release delay;
* supply_ok from the reference's lockout, which shows that VDDA leaves the reference enough headroom to regulate;
* the reference's current, because the path that releases hold is a mirror of ib_out.

The release path is three 5 V NMOS in series (gates good, done and supply_ok) above eight units of the ib_out mirror. Pulling hold down needs only the stack's current, so the mirror's capacity sets no supply current once released.

The conditions only guard each other if each of them sits in its not-released state while nothing has bias. supply_ok does. While Vref is low, the reference's start node is high and its clear transistor holds supply_ok at VSS. The comparator and the delay's detector have no such state. Without ib_comp neither the sink nor the second stage drives bad, and without ib_out the detector leaves done_n near the threshold of the gate that reads it. A reading of the first schematic found good and done both high while dly was still at 0 V, at fs -40 C on a 0.33 V/ms ramp that stalled at 2.0 V (its runs were not kept). So good is the NOR of bad and sokb, an inverter's output from supply_ok, and done is the NOR of done_n and clr. Both are low whenever supply_ok is low, with or without bias, and done is also low while good is low, through clr. While clr is high, a PMOS driven from its inverse also pulls done_n to VDDA. Without it, done_n could still sit low when clr fell. On a re-ramp to 2.75 V after 300 us at 0 V, good and supply_ok rose together at about 1.5 V at sf 125 C, while Vref was still low and the detector's pull-up had no bias yet. done_n was at 0.3 to 0.5 V, below the NOR's threshold, and done rose to 1.4 V with dly at 0.01 V (the restart deck of ``studies/supervisor``). The gates add no static current, and they load bad and done_n with one more gate each, so the trips at tt 27 C moved by less than 0.1 mV (trip bench before and after the gates on good and done).

A weak pull on bad or on done_n was the other way to give them a default. To hold its node without bias the pull must be about as strong as the hold stack, and once biased it then fights the comparator's sink or the detector and moves the trip or the delay. The logic gates need no such sizing.

This gives no default against a comparator that has bias but reads a low Vref as a good supply. That case is the lockout's and the delay's, and the hold bench stalls a slow power-up just above the VDDA at which supply_ok first rises at each corner to test it.

Release delay
-------------

ib_delay (one unit, 55 nA at 27 C and 42 to 71 nA over the corners) charges a 1.32 pF NMOS capacitor (dly, two 20 x 11.35 um fingers). An NMOS clears it while clr is high, and clr is the NAND of good and supply_ok, so the delay restarts on every brown-out and whenever the lockout drops. done falls with clr at once, through its NOR, and done_n is set high while clr is high, so each run of the delay starts from a high done_n. The detector is a follower on dly, sunk by one unit of the ib_out mirror, into a 0.42/20 NMOS against one unit of the output bias. done therefore needs dly at about two NMOS gate voltages at a set current (2.42 V at tt 27 C, 2.17 to 2.65 V over the corners). Capacitor voltages of two gate drops can't be reached while VDDA is low. The first form read dly with an inverter, whose threshold follows VDDA. At 125 C with VDDA held at 1.0 V, it tripped at dly = 0.4 V while the reference was still starting and the comparator read a low Vref as a good supply, and rst_n rose to 0.44 V in the hold bench.

Once done is high, a 0.42/1 NMOS on the follower's output joins the detector's 0.42/20 NMOS in holding done_n low, through a second NMOS on done. The detector therefore lets go well below the level at which it set, so done has hysteresis. Without it the detector alone could assert the reset. At fs -40 C, with dly charged to VDDA, a dip of VDDA to 2.55 V for 5 us pulled dly down with VDDA to where the follower and the detector's NMOS no longer held done, while the comparator had not tripped yet. rst_n fell for about 3 us (20 fF) and rose again as soon as VDDA came back, because dly was still charged (design review row 31). With the hysteresis the same dip gives no reset at all, and a dip that the comparator sees clears dly through clr and gives a reset of the whole delay (see `Short dips`_). The hold path needs the follower's output up, so it can't set done before dly has charged.

Three other forms were tried and dropped. A latch that held done_n low while released (relx, the inverse of hold, high) or while done was high, with dly emptied once released, made a loop through the release path that could set itself while clr was low, without the detector. In the study's runs one form released at VDDA = 1.66 V on a 10 ms power-up at ff 27 C, and another at 1.37 V at ss 125 C. A pulse coupled from hold onto an NMOS that cleared dly made the detector and the release path oscillate at ff 125 C, and the block never released in the dip bench.

From clr falling to done rising the delay is 51.7 us at tt 27 C and 38.5 to 69.7 us over the 15 corners, and measured from supply_ok rising it is 52.1 to 86.4 us, since the comparator settles after supply_ok (delay deck of ``studies/supervisor`` at the 15 corners, on 8a1a432). The first study's point gave 46.3 us at tt 27 C and 32.6 to 61.9 us, and the hand-sized one 23.4 to 44.6 us. Twelve core units give every unit 11/12 of the first study's current. A first capacitor of 1.47 pF gave 25.3 to 49.7 us with the hand-sized bias and was cut by 10 %.

Assertion bypasses the delay. good, done and supply_ok each drive a PMOS from VDDA to hold besides the release path, so hold rises as soon as any of them falls.

The release follows done at once, so the comparator must already report a good supply when the delay expires. A fall of VDDA in the last few microseconds of the delay can come too late for it. At sf 125 C a drop from 3.3 to 2.75 V at 44 or 47 us of a 20 us power-up lets rst_n rise with VDDA at 2.75 V, below the rising trip but above the falling one, so the block then sits inside its hysteresis (the late_drop deck of ``studies/supervisor``, design review row L8). No row of the specification covers it, and it is left open.

Output stage
------------

A 2/1 NMOS pulls rst_n down while hold is high. hold is pulled to VDDA in every design by a series stack of eleven 0.42/20 PMOS with their gates on VSS, which needs no bias, and the three PMOS switches above add to it. The pull-up is two 2/4 PMOS units on pbo, a PMOS diode fed from the ib_out mirror, so rst_n can only rise while the reference gives current.

On a fast power-up the stack is far too slow, and the output PMOS, whose gate would start at VSS, could lift rst_n. A PMOS capacitor from VDDA to hold (50 fF) turns the pull-down on with the ramp, and one from VDDA to pbo (195 fF) keeps the pull-up off until the bias is real (design review row 13).

Brown-out dump
--------------

After a fast fall of VDDA to 1.0 V at -40 C nothing in the block has bias. The comparator's output, done and supply_ok all keep their last values (design review R2), and the release path keeps hold low. In the first schematic rst_n stayed at VDDA until supply_ok fell 40 to 50 us later. The block therefore keeps a reservoir: a 0.73 pF NMOS capacitor (res) charged from VDDA through a PMOS diode. Two 2/0.5 PMOS with their sources on res and their gates on VDDA conduct once VDDA falls more than about a PMOS threshold below res. They dump the reservoir into hold, which turns the pull-down on, and into clr, which clears the delay and so opens the release path. At sf -40 C a 1 us fall to 1.0 V is the exception. There the dump does not overcome the release path, so rst_n stays high until done falls, and the brownout_hold row fails. The diode's and the switches' wells sit on res, the highest node after the fall. In steady state res sits below VDDA and the switches are off. A step to 2.4 V (the step bench) leaves them nearly off, and the comparator asserts the reset there in any case.

hold can't rise much above VDDA, because the drains of its pull-ups sit in wells on VDDA. After a fall to 0 V the review saw hold at about 0.3 V, with the pull-down off, while rst_n rested on the pull-up's drain diode. A design review case (VDDA from 3.3 V to 0 V in 1 us, 10 us off, then up to 2.75 V in 10 us) lifted rst_n to 0.24 V on the second ramp at sf -40 C in the cycle deck of ``studies/supervisor``. A third switch therefore dumps the reservoir into kill, the gate of a second 2/1 NMOS pull-down on rst_n. kill has no junction to VDDA, and a 0.42/4 NMOS with its gate on VDDA bleeds it to VSS whenever VDDA is up. With it, the same power cycle gives at most 0.021 V at the 15 corners.

Short dips
----------

A dip of VDDA below the falling trip that is shorter than the assertion delay may or may not assert the reset, depending on how far the comparator gets. What must never happen is a reset shorter than the release delay, which can leave a microcontroller half reset. The dip bench (``benches/dip.sp``) dips VDDA from 3.3 V to 2.55 V and to 2.4 V for 2, 5, 10 and 20 us with 1 us edges, each 200 us after the one before, at the 15 corners with 20 fF and with 1 pF on rst_n. For each dip that takes rst_n to 0.3 V it prints how long rst_n stays low, and the project's own row reset_pulse holds that to at least 20 us. The 20 us dip to 2.4 V must assert, because a step to 2.4 V asserts within 10 us, so its measure voids the run if it doesn't.

In the sign-off of 8a1a432 every assertion lasted at least 28.9 us (fs 27 C, 20 fF), against 20 us, and 190 dips asserted over the 30 runs. With two units of ib_comp the comparator is fast enough that a 5 us dip to 2.55 V asserts at every corner, and a 2 us dip to 2.4 V at five corners (tt, ss, ff and fs at 125 C, and fs 27 C). A 2 us dip to 2.55 V asserts at none. ``studies/supervisor/dips.py`` reads the table from the runs:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Shortest dip to 2.55 V that asserts
     - Shortest dip to 2.4 V that asserts
     - Least low time, 20 fF and 1 pF (us)
   * - tt 27 C
     - 5 us
     - 5 us
     - 54.4, 59.1
   * - tt -40 C
     - 5 us
     - 5 us
     - 66.6, 72.4
   * - tt 125 C
     - 5 us
     - 2 us
     - 41.4, 45.2
   * - ss 27 C
     - 5 us
     - 5 us
     - 55.8, 60.3
   * - ss -40 C
     - 5 us
     - 5 us
     - 68.8, 73.5
   * - ss 125 C
     - 5 us
     - 2 us
     - 42.9, 46.5
   * - ff 27 C
     - 5 us
     - 5 us
     - 53.2, 57.9
   * - ff -40 C
     - 5 us
     - 5 us
     - 63.9, 71.3
   * - ff 125 C
     - 5 us
     - 2 us
     - 39.9, 43.8
   * - sf 27 C
     - 5 us
     - 5 us
     - 50.0, 54.6
   * - sf -40 C
     - 5 us
     - 5 us
     - 58.3, 66.4
   * - sf 125 C
     - 5 us
     - 5 us
     - 40.6, 44.3
   * - fs 27 C
     - 5 us
     - 2 us
     - 28.9, 33.6
   * - fs -40 C
     - 5 us
     - 5 us
     - 72.2, 78.0
   * - fs 125 C
     - 5 us
     - 2 us
     - 45.2, 48.8

The shortest reset is not the whole delay. At fs 27 C a 2 us dip to 2.4 V leaves the comparator's output sagging as VDDA returns, clr pulses high for a few tens of nanoseconds, and the clear takes dly only part way down (to about 1.4 V), so rst_n stays low for 28.9 us against the 55.7 us of that corner's delay. The row holds, and the hysteresis on done keeps the reset from being a runt, but a reset that starts from a partly charged capacitor remains possible on a dip that the comparator only just sees. A probe with a 4 um clear transistor emptied dly and still released after 24 us, which was not followed up, so the case is open.

Start-up and low supply
-----------------------

Below about 1 V the block has no bias. hold follows VDDA through its capacitor and the stack, and the pull-up is off, so rst_n stays low. Between about 1 V and the lockout threshold (1.5 to 2.1 V), the reference may be starting or out of regulation, and the comparator may read a low Vref as a good supply. supply_ok is low there in steady state, so good and done are low too. supply_ok can still pulse high for 12 to 195 us while the reference starts, and after a rest at 0.8 V at four corners it goes high at 0.82 to 0.96 V (``studies/reference``). done can't rise in either case, because VDDA can't bring dly to its two gate drops, and the delay restarts when supply_ok falls again. Once VDDA clears the lockout, the delay still restarts until the comparator reports VDDA above the rising trip, and after that it runs its whole length (see `Release delay`_) before the release.

Sizing
------

The reference's amplifier, its bias bank and the lockout's tap are sized by the sizing study (``studies/sizing``). Optuna proposes points of a space that holds the PNP ratio, the load's series count, the lockout's tap on R2, the pair's and the load's W and L, the compensation count and the bias units. Each point runs the supply, loop, lockout, pulls, trip, step and ramp benches at the 15 corners, and the comparator's decision on the 40 mismatch seeds at tt 27 C, in three stages, and a point that misses a stage's limits stops there. Every row of the specification judges it with a margin, and so do four design constraints: the reference loop's phase margin inside the block, the pair's headroom at fs 125 C, the lockout above the regulation limit, and the hold stack against the release path. The study's netlists carry a wiring allowance of 20 fF on every net outside the primitive cells, and the assertion delay is held to 6.67 us with it. The study writes the chosen sizes into ``design/supervisor_sizes.toml`` (``python -m cusplib.sizing.study --write``), and its trials are in ``studies/sizing/results.rst``.

The first study (the middle column) met its limits on the schematic alone. Measured again with the loop broken inside the block and the allowance in the circuit, its point had 57.29 degrees of phase margin at ff -40 C, drew 0.2623 of the release sink into the hold stack at ff -40 C, a corner where it had not been judged, and took 8.77 us to assert at sf -40 C (design review rows 26, 27 and 29). The study of record ran again with those limits, and 19 of its 48 points were feasible.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Size or figure
     - Hand-sized (first study's trial 0)
     - First study (trial 39)
     - Study of record (trial 20)
   * - PNP ratio, load series count
     - 1:24, 2
     - 1:24, 2
     - 1:24, 2
   * - pair W/L (um), area per side
     - 20/12.5, 2000 um2
     - 16/9.25, 1184 um2
     - 16.5/7.5, 990 um2
   * - load W/L (um), area per side
     - 0.5/20, 160 um2
     - 1.4/15.5, 347 um2
     - 0.9/20, 288 um2
   * - compensation capacitors
     - 4
     - 4
     - 5
   * - bias units into core, ib_comp, ib_delay, ib_out
     - 8, 2, 1, 1
     - 11, 1, 1, 2
     - 12, 2, 1, 3
   * - lockout tap on R2 (segments above qa)
     - 30
     - 34
     - 34
   * - iq at the worst corner (ss 125 C), study
     - 3.603 uA
     - 3.384 uA
     - 3.735 uA
   * - area of the parts
     - 27783 um2
     - 24741 um2
     - 25350 um2

The margins cost 0.35 uA of supply current at ss 125 C (3.735 against 3.384 uA in the study) and 609 um2 of parts. Twelve core units give every unit a little less current, and the comparator's second unit and ib_out's third take it back and more. The comparator's bias halves its slewing time, so the assertion delay at sf -40 C fell from 7.87 to 5.14 us without the allowance, and is 6.07 us with it. The fifth compensation capacitor and the shorter pair bring the phase margin inside the block to 64.7 degrees with the allowance (65.0 without), and ib_out's third unit widens the release sink, so the hold stack draws 0.190 of it at ff -40 C. The predicted trip sigma is 16.31 mV and the trip bench reads 16.56 and 17.18 mV on the 40 seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design limit (study, with the allowance)
     - Limit
     - First study's point
     - Study of record
   * - phase margin inside the block, worst corner
     - at least 60 deg
     - 57.29 deg (ff -40 C)
     - 64.73 deg (ff 27 C)
   * - hold_pull, worst corner
     - at most 0.25
     - 0.2623 (ff -40 C)
     - 0.190 (ff -40 C)
   * - assertion delay, sf -40 C
     - at most 6.67 us
     - 8.77 us (the fifth review's probe, not kept)
     - 6.07 us
   * - assertion delay without the allowance (sign-off)
     - at most 10 us
     - 7.87 us
     - 5.14 us
   * - predicted trip sigma
     - at most 17 mV
     - 16.73 mV
     - 16.31 mV
   * - trip sigma on the trip bench, falling and rising
     - at most 21 mV
     - 16.72, 17.41 mV
     - 16.56, 17.18 mV


Results on the schematic
------------------------

From ``signoff run signoff/supervisor.toml -j 6`` on the netlist of 8a1a432 (the study of record's sizes), which judged each row as ROW/schematic at the 15 corners (the ramp rows at four ramps each, the hold row at five levels with two holds each and five stalled ramps, the reset_pulse row at two loads). Its spec check took 633 s of wall time on six cores, while ``.ci/run`` ran on the other two. Every ROW/schematic item passed, and the ten rows stay open because the block has no layout. brownout_hold nevertheless fails on the schematic at sf -40 C after the 1 us fall to 1.0 V, where rst_n stays high for about 12 us. The hold bench's 50 us time step does not resolve that, so its figure below is too low:

.. list-table::
   :header-rows: 1
   :widths: 22 16 20 22 20

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - trip_fall
     - 2.60 to 2.80 V
     - 2.6870 V
     - sf 125 C
     - 2.6870 to 2.7044 V
   * - hysteresis
     - 50 to 150 mV
     - 113.3 mV
     - fs 27 C
     - 112.6 to 113.3 mV
   * - trip_fall_sigma
     - at most 25 mV
     - 16.56 mV
     - tt 27 C, 40 samples
     -
   * - trip_rise_sigma
     - at most 25 mV
     - 17.18 mV
     - tt 27 C, 40 samples
     -
   * - iq
     - at most 8 uA
     - 3.74 uA
     - ss 125 C
     - 3.01 to 3.74 uA
   * - assert_delay
     - at most 10 us
     - 5.14 us
     - sf -40 C
     - 3.89 to 5.14 us
   * - ramp_low
     - at most 0.3 V
     - 0.090 V
     - fs -40 C, 10 us
     - 0.003 to 0.090 V
   * - ramp_release
     - at least 0 mV
     - 31.1 mV
     - ff 125 C, 10 ms
     - 31.1 to 498.2 mV
   * - brownout_hold
     - at most 0.3 V
     - 0.034 V as read; fails at sf -40 C after a 1 us fall to 1.0 V
     - tt -40 C as read
     - 0.0001 to 0.034 V as read
   * - reset_pulse
     - at least 20 us
     - 28.9 us
     - fs 27 C, 20 fF
     - 28.9 to 102.1 us

In the same run the block recovered 74 to 175 us after VDDA left each hold level or stall. The first study's point (a6f8547, the benches of 37cee83) gave trips of 2.6781 to 2.6971 V, 117.5 to 118.7 mV of hysteresis, 16.72 and 17.41 mV of trip sigma, 3.38 uA, 7.87 us and 36.5 mV of release margin. The hysteresis is 5 mV smaller because the trip bench now sweeps each trip at 2 mV/ms (see `Cross-checks`_), and the falling trip rose by about 9 mV with Vref, which the new sizes raised by 3.7 mV at tt 27 C. The assertion delay fell from 7.87 to 5.14 us at sf -40 C with two units of ib_comp, and the step bench now reads it at a 50 ns step. The divider kept its stripe counts (6 x 8, 2 and 59).

The stalled ramps rise at 0.33 V/ms and stop 20 and 100 mV above the VDDA at which supply_ok first rises on the same ramp at that corner, and at 1.9, 2.0 and 2.1 V, for 100 ms each. supply_ok first rose at these levels:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - supply_ok rises at (V)
     - Stalls (V)
     - Highest rst_n in the stalls (mV)
     - Release after the stall (us)
   * - fs -40 C (highest)
     - 2.095
     - 2.115, 2.195, 1.9, 2.0, 2.1
     - 2.3
     - 143 to 159
   * - ss -40 C
     - 2.032
     - 2.052, 2.132, 1.9, 2.0, 2.1
     - 2.5
     - 141 to 151
   * - ff 125 C (lowest, highest peak)
     - 1.188
     - 1.208, 1.288, 1.9, 2.0, 2.1
     - 12.6
     - 112 to 136
   * - sf 125 C
     - 1.218
     - 1.238, 1.318, 1.9, 2.0, 2.1
     - 8.1
     - 109 to 128

Over the 15 corners supply_ok first rose at 1.19 to 2.09 V, and rst_n stayed at or below 12.6 mV in every stall. The first study's point had 1.18 to 2.09 V and 10.5 mV.

The rising trip sits 112.6 to 113.3 mV above the falling one at every corner, and the release on a 10 ms ramp comes 31.1 mV or more above the rising trip. That is the comparator's settling and the delay, about 100 us in all, times the ramp's 0.33 V/ms.

Mismatch
--------

The trip sigma rows pass at the study of record's sizes: 16.56 and 17.18 mV over 40 samples at tt 27 C against 25 mV (the sign-off of 8a1a432). The layout of the reference redrew its load and lockout mirror in four rows, which orders and adds dummies in their subcircuits but changes no active device. The 40 samples fall differently on the reordered devices, and the sign-off of 6ebd9b5 reads 15.41 and 16.12 mV, with every other row of the schematic as at 8a1a432. The first study's point read 16.72 and 17.41 mV, and the split below was made on it and was not run again. The hand-sized 1:24 reference read 14.85 and 15.49 mV, and 16.89 and 17.61 mV on a second draw of 40 (seed 777). ``studies/mismatch_split`` splits the sigma on the same 40 seeds. A study copy of the netlist carries mult = 1e6 on one group's kit devices, which in the kit's models shrinks only their mismatch, and the trip bench runs again. A group's share is sqrt(s_all^2 - s_without^2), and its own figure is the sigma of its per-sample difference from the baseline. From ``studies/mismatch_split/run.sh`` on the netlist of a6f8547, for the falling and the rising trip, with the own figures of the hand-sized reference (ede7452) beside them:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 22 16

   * - Mismatch removed from
     - Sigma left (mV)
     - Share (mV)
     - Own (mV, % of variance)
     - Own on ede7452 (mV)
   * - nothing
     - 16.72 / 17.41
     -
     -
     - 14.85 / 15.49 in all
   * - reference load
     - 12.14 / 12.65
     - 11.49 / 11.96
     - 8.90 / 9.25 (28 %)
     - 9.55 / 9.91
   * - reference pair
     - 11.48 / 12.03
     - 12.15 / 12.58
     - 9.58 / 9.97 (33 %)
     - 7.37 / 7.67
   * - R2/R1
     - 15.87 / 16.50
     - 5.25 / 5.56
     - 3.55 / 3.66 (4 %)
     - 3.54 / 3.70
   * - PNP
     - 16.99 / 17.67
     - -3.02 / -3.04
     - 1.40 / 1.40 (1 %)
     - 1.37 / 1.42
   * - comparator pair and load
     - 15.66 / 16.30
     - 5.84 / 6.10
     - 5.03 / 5.29 (9 %)
     - 4.29 / 4.48
   * - divider
     - 16.55 / 17.24
     - 2.38 / 2.43
     - 1.88 / 1.97 (1 %)
     - 1.79 / 1.92
   * - everything else
     - 16.62 / 17.28
     - 1.76 / 2.07
     - 0.72 / 0.85 (0.2 %)
     - 0.88 / 0.94

The own figures add to 77 % of the variance, and the load x pair cross term (a correlation of 0.31 on these seeds, as before) is most of the rest. The offset gain from the amplifier's input to Vref is 8.77 by hand and -8.754 simulated. The study traded the pair's area for the load's: the pair's own share rose from 7.37 to 9.58 mV with 59 % of its area, and the load's fell from 9.55 to 8.90 mV with twice its area at a higher W/L. The comparator's share rose from 4.29 to 5.03 mV with its bias halved, although its devices kept their sizes.

Before the sizing study, five forms of the 1:24 reference were tried before the two new primitives were in, each on a netlist from the netlist writer in which a probe script stood in for the 5 x 5 array and the series mirror. Its subcircuits held the same devices and connections as those of the cells that landed later, and only the names of the chains' inner nets differ. All have the 5 x 5 array, the load at 0.5/20 in chains of two, rows ABBA and BAAB, and four compensation capacitors. The trip sigma is from the trip bench on the 40 fixed seeds, and the headroom and gain at fs 125 C from the loop deck of ``studies/reference``. The runs were kept under ``build/`` and are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 18 18

   * - Form
     - R2/R1, tap
     - Trip sigma (mV)
     - Pair Vsd at fs 125 C (mV)
     - Loop gain at fs 125 C (dB)
   * - pair 1000 um2 (20/6.25)
     - 92/13, 32
     - not run
     - 154 / 165
     - 36.5
   * - pair 1000 um2 (20/6.25)
     - 85/12, 30
     - 17.07 / 17.77
     - 153 / 164
     - 36.2
   * - pair 2000 um2, twice the width (four rows of 20/6.25)
     - 85/12, 30
     - 14.07 / 14.64
     - 108 / 119
     - 29.0
   * - pair 2000 um2, twice the width
     - 92/13, 32
     - 15.17 / 15.79
     - 110 / 120
     - 29.5
   * - pair 2000 um2, twice the length (20/12.5), taken
     - 85/12, 30
     - 14.85 / 15.49
     - 200 / 211
     - 40.0

The taken form gives the same figures as the sign-off run above, as its netlist holds the same circuit. A longer pair raises its Vsg and with it the tail, so its drain-source voltage grows where a wider one loses it. R2/R1 = 85/12 restores the leg current (2 % above the 1:8 design's, where 92/13 would lose 4 %), and with the wider pair it read 1.1 mV less than 92/13 on the same seeds.

The 1:8 reference
~~~~~~~~~~~~~~~~~

The 1:8 reference (netlist ab21efe, 3 x 3 array, R2/R1 = 87/8, pair 1000 um2, load 40 um2 per side) missed both rows, with 42.9 and 44.5 mV. Its split (``studies/mismatch_split``, "The 1:8 reference") put 85 % of the variance on the load by share and 67 % own, and without the load's mismatch 16.8 mV was left. Three sizes of that reference were tried before the split was measured, each run through the trip sigma rows, every supervisor bench at the 15 corners and the reference study's corners. The runs were made outside the repository and were not kept.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Change
     - Trip sigma (mV)
     - What broke
   * - amplifier tail 4 units (from 2)
     - 35.9 / 37.2
     - every supervisor row met, but the lockout fell 20 mV below the regulation limit at fs 125 C, where the input pair is nearly in triode
   * - amplifier tail 8 units
     - 30.6 / 31.8
     - at fs 125 C the reference settles in its high-current state (Vref 2.66 V), and rst_n is never released
   * - load W 12 um (from 0.5), tail 2 units
     - 22.2 / 22.9
     - the reference rings at the cold corners, rst_n releases early on a 1 ms ramp at ss -40 C (ramp_release -95 mV) and rises to 2.4 V in a hold at ff -40 C


Cross-checks
------------

``studies/supervisor/run.sh`` (``signoff sim studies/supervisor/supervisor.toml hand delay ramp_cut --schematic --corner tt_27``) gave these at tt 27 C on the netlist of 8a1a432, against the benches of the sign-off run above. The ramp_cut figures are from a second run of that deck after its rising trip was set to the ramp bench's new one (2.8178 V):

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Figure
     - By hand or second measure
     - Bench
   * - falling trip
     - Vref before the trip (1.23947 V) x 109/50 = 2.7020 V
     - 2.7019 V (-0.01 %)
   * - rising trip
     - 1.23949 V x 109/48 = 2.8147 V
     - 2.8151 V (+0.02 %)
   * - hysteresis
     - Vref x 109 x (1/48 - 1/50) = 112.6 mV
     - 113.2 mV
   * - release delay
     - C dV / I = 1.32 pF x 2.42 V / 54.9 nA = 58.2 us
     - 51.7 us, from clr falling to done rising
   * - assertion delay
     - rst_n through half of VDDA, 4.29 us after the edge starts
     - 4.30 us to 0.3 V, later as it must be
   * - ramp figures
     - power-up alone at a step of ramp/1000, stopped 500 us after the ramp: 0.0550, 0.0362, 0.0220 and 0.0121 V, and 482.2, 482.2, 244.9 and 37.3 mV
     - the same within 0.1 mV, at 10 us, 100 us, 1 ms and 10 ms

Both trips lie within 0.4 mV of the hand figure, and the hysteresis 0.7 mV above it. The trip bench of the first study swept the whole window at 20 mV/ms and read the hysteresis 6 mV above the hand figure (118.4 against 112.4 mV on a6f8547). A static offset of the comparator moves both trips the same way and leaves the hysteresis as it is. The 6 mV came from the comparator lagging the ramp, which lowers the falling trip and raises the rising one by about 3 mV each (design review row 30). The bench now sweeps each trip at 2 mV/ms, and halving that rate moved each trip by 0.1 mV at tt 27 C and at sf 125 C (``studies/supervisor/run.sh``, trip_rate). Halving the step bench's 50 ns grid moved the delay at sf -40 C from 5.1394 to 5.1399 us (step_grid). C is the capacitor's value at 3.3 V scaled from ``doc/mos_capacitor.rst`` (1.47 pF for 504 um2), while its gate capacitance is lower below the NMOS threshold, so C dV / I reads 13 % long (14 % on ab21efe). I comes from a second reference in the same deck with its delay output held at 1.5 V, and dV is dly when done rises. The ramp runs with the triangle cut off take the rising trip of the tt 27 C ramp run (2.8178 V) as a parameter and run the whole 500 us at the fine step, so they also check the bench's shorter second run. With the earlier step of at most 10 us the same deck read 0.0404 V on the 10 us ramp on the netlist of 5ec92bd, 26 % under the 0.0549 V it reads now. Vref is read 200 us before each trip, because the tap switches kick it by up to 6 mV for a few microseconds as they flip.

Benches
-------

The benches under ``benches/`` feed VDDA from a PWL source and load rst_n with 20 fF, except the step and hold benches, which use 1 pF (the load that is slowest to discharge), and the dip bench, which runs both. Released means rst_n rising through half of VDDA, and low means rst_n at or below 0.3 V. Every bench that needs the block released before its stimulus measures that release, and a missing release voids the run.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Stimulus
     - Figures
   * - trip
     - VDDA up to 3.3 V in 20 us, down to 2.85 V, then 2.85 to 2.55 V and back up to 2.95 V at 20 mV/ms to find the trips; then, on the same sample after alterparam and reset, down to 12 mV above the first falling trip, 24 mV through it at 2 mV/ms, up at 20 mV/ms to 12 mV below the first rising trip, and 24 mV through it at 2 mV/ms
     - vfall_v, vrise_v, hyst_mv from the slow sweeps
   * - supply
     - VDDA up to 3.3 V in 20 us, current averaged from 1.5 to 2 ms
     - iq_ua
   * - step
     - VDDA up to 3.3 V, released, then down to 2.4 V in 1 us at 400 us, with the time step capped at 50 ns from the edge on
     - delay_us (edge start to low), delay_half_us (edge start to half of VDDA)
   * - ramp
     - VDDA from 0 to 3.3 V in {ramp}, held 500 us, dipped to 2.55 V, then 2.65 to 2.95 V at 20 mV/ms; then the power-up again at a step of ramp/1000, to 100 us past the later of the ramp's end and the first run's release
     - peak_below_rise_v, release_margin_mv, both from the second run's power-up, against the rising trip of the first
   * - hold
     - for each level (1.0, 1.5, 1.9, 2.2 and 2.5 V), 0 V to the level in 1 ms, held 100 ms, up to 3.3 V in 100 us, and 900 us later down to the level in 1 us, held 100 ms; then a 0.33 V/ms power-up that finds where supply_ok first rises, and five power-ups at 0.33 V/ms that stall 20 and 100 mV above it and at 1.9, 2.0 and 2.1 V, held 100 ms and then up to 3.3 V
     - peak_v over each hold (from 10 us after the edge for the second) and each stall, recover_us, ok_rise_v
   * - dip
     - VDDA up to 3.3 V and released, then dips to 2.55 V and to 2.4 V of 2, 5, 10 and 20 us with 1 us edges, 200 us apart, rst_n loaded with 20 fF and with 1 pF
     - low_us for each dip that takes rst_n low (from low to released), shortest_2v55_us and shortest_2v40_us (0 where none of the four asserts)

The hold bench runs its five levels and five stalls in one deck, with alterparam and reset, so that each corner loads the models once. Its brown-out edge comes at a fixed time, and the release must fall between VDDA's return and that edge or the measure fails. A block that never recovers therefore voids the run instead of passing on a low rst_n (design review row 14).

Run time
--------

One run of each bench at tt 27 C on the schematic, one bench after another on one core, by ``studies/supervisor/timing.sh`` on the netlist of 8a1a432, while the reference study ran on five other cores. The figures of ede7452 with the benches of 37cee83 (the trip bench's one triangle, the step bench's 1 us step, no dip bench) are beside them:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 16

   * - Bench
     - Seconds per run
     - Before (ede7452)
     - Runs in CI
     - CPU seconds in CI
   * - trip
     - 11.6
     - 5.6
     - 15 + 40 samples
     - 638
   * - supply
     - 2.8
     - 1.8
     - 15
     - 42
   * - step
     - 5.4
     - 2.0
     - 15
     - 81
   * - ramp 10 us
     - 21.2
     - 20.5
     - 15
     - 318
   * - ramp 100 us
     - 6.7
     - 6.4
     - 15
     - 101
   * - ramp 1 ms
     - 5.8
     - 5.6
     - 15
     - 87
   * - ramp 10 ms
     - 6.9
     - 5.9
     - 15
     - 104
   * - hold (five levels, five stalls)
     - 90.6
     - 90.7
     - 15
     - 1359
   * - dip, 20 fF and 1 pF
     - 25.1, 24.6
     -
     - 30
     - 746

The total is about 3480 CPU seconds at tt 27 C, against 2301 before. The trip bench's second run doubles its time, the dip bench adds 746 s, and the step bench's 50 ns grid costs 3.4 s a run. ``.ci/run`` on a fresh clone of 8a1a432, pinned to two cores, took 2107 s (35 minutes) against 1768 s on 2110eb8, with the sign-off runs, the pytest suite and the three-trial smoke study in it. That run failed one test of the sizing report, mended in the next commit, which changes no run time. ``.ci/run`` on a fresh clone of 0d9eba0 (the reference's layout), pinned to two cores, took 4457 s (74 minutes), over the 60 minutes that CI must end in, and the supervisor's sign-off took 3813 s of it. Run again side by side on two other pairs of cores of the same machine, fresh clones of 1e46c30 (before the layout) and 0d9eba0 took 4487 s and 4671 s, so the layout adds about 3 minutes and the rest of the overrun is the machine's: the 2107 s above was not reproduced on this day. The table also under-counts the hold bench, which took 230 s alone on one core at tt 125 C against 90.6 s at tt 27 C, in one run each of 1e46c30's and 0d9eba0's deck. The extracted netlists cost more. With the extracted reference in place of its schematic, the step deck at sf -40 C took 18.0 s against 11.3 s, and the reference's own bench 1.2 to 1.4 times its schematic's (``doc/reference.rst``, Simulation time).
