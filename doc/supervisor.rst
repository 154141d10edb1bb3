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

The input pair is the library's NMOS pair (``cusp_nmos_pair_w5p00_l5p00_abba_baab``, 200 um2 per side) with sel on one side and vref on the other, into a PMOS mirror (``cusp_pmos_mirror_w2p00_l10p00_ab_ba``). The second stage is eight 2/10 PMOS, twice the mirror's output device, into an NMOS sink, so that its current at balance matches the sink and the systematic offset is small. ib_comp of the reference (one unit, about 60 nA at 27 C) feeds an NMOS diode whose mirrors give the tail and the sink the same current. The second stage's output (bad) is high while sel is below vref. good is the NOR of bad and the inverse of supply_ok (see below).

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

ib_delay (one unit, 60 nA at 27 C and 46 to 77 nA over the corners) charges a 1.32 pF NMOS capacitor (dly, two 20 x 11.35 um fingers). An NMOS clears it while clr is high, and clr is the NAND of good and supply_ok, so the delay restarts on every brown-out and whenever the lockout drops. done falls with clr at once, through its NOR, and done_n is set high while clr is high, so each run of the delay starts from a high done_n. The detector is a follower on dly, sunk by one unit of the ib_out mirror, into a 0.42/20 NMOS against one unit of the output bias. done therefore needs dly at about two NMOS gate voltages at a set current (2.39 V at tt 27 C, 2.05 to 2.58 V over the corners). Capacitor voltages of two gate drops can't be reached while VDDA is low. The first form read dly with an inverter, whose threshold follows VDDA. At 125 C with VDDA held at 1.0 V, it tripped at dly = 0.4 V while the reference was still starting and the comparator read a low Vref as a good supply, and rst_n rose to 0.44 V in the hold bench.

Once done is high, a 0.42/1 NMOS on the follower's output joins the detector's 0.42/20 NMOS in holding done_n low, through a second NMOS on done. The detector therefore lets go well below the level at which it set, so done has hysteresis. Without it the detector alone could assert the reset. At fs -40 C, with dly charged to VDDA, a dip of VDDA to 2.55 V for 5 us pulled dly down with VDDA to where the follower and the detector's NMOS no longer held done, while the comparator had not tripped yet. rst_n fell for about 3 us (20 fF) and rose again as soon as VDDA came back, because dly was still charged (design review row 31). With the hysteresis the same dip gives no reset at all, and a dip that the comparator sees clears dly through clr and gives a reset of the whole delay (see `Short dips`_). The hold path needs the follower's output up, so it can't set done before dly has charged.

Three other forms were tried and dropped. A latch that held done_n low while released (relx, the inverse of hold, high) or while done was high, with dly emptied once released, made a loop through the release path that could set itself while clr was low, without the detector. In the study's runs one form released at VDDA = 1.66 V on a 10 ms power-up at ff 27 C, and another at 1.37 V at ss 125 C. A pulse coupled from hold onto an NMOS that cleared dly made the detector and the release path oscillate at ff 125 C, and the block never released in the dip bench.

DELAY_FIGURES

Assertion bypasses the delay. good, done and supply_ok each drive a PMOS from VDDA to hold besides the release path, so hold rises as soon as any of them falls.

The release follows done at once, so the comparator must already report a good supply when the delay expires. A fall of VDDA in the last few microseconds of the delay can come too late for it. At sf 125 C a drop from 3.3 to 2.75 V at 44 or 47 us of a 20 us power-up lets rst_n rise with VDDA at 2.75 V, below the rising trip but above the falling one, so the block then sits inside its hysteresis (the late_drop deck of ``studies/supervisor``, design review row L8). No row of the specification covers it, and it is left open.

Output stage
------------

A 2/1 NMOS pulls rst_n down while hold is high. hold is pulled to VDDA in every design by a series stack of eleven 0.42/20 PMOS with their gates on VSS, which needs no bias, and the three PMOS switches above add to it. The pull-up is two 2/4 PMOS units on pbo, a PMOS diode fed from the ib_out mirror, so rst_n can only rise while the reference gives current (about 240 nA at tt 27 C, or 7 us to half of VDDA into 1 pF).

On a fast power-up the stack is far too slow, and the output PMOS, whose gate would start at VSS, could lift rst_n. A PMOS capacitor from VDDA to hold (50 fF) turns the pull-down on with the ramp, and one from VDDA to pbo (195 fF) keeps the pull-up off until the bias is real (design review row 13).

Brown-out dump
--------------

After a fast fall of VDDA to 1.0 V at -40 C nothing in the block has bias. The comparator's output, done and supply_ok all keep their last values (design review R2), and the release path keeps hold low. In the first schematic rst_n stayed at VDDA until supply_ok fell 40 to 50 us later. The block therefore keeps a reservoir: a 0.73 pF NMOS capacitor (res) charged from VDDA through a PMOS diode. Two 2/0.5 PMOS with their sources on res and their gates on VDDA conduct once VDDA falls more than about a PMOS threshold below res. They dump the reservoir into hold, which turns the pull-down on at once, and into clr, which clears the delay and so opens the release path. The diode's and the switches' wells sit on res, the highest node after the fall. In steady state res sits below VDDA and the switches are off. A step to 2.4 V (the step bench) leaves them nearly off, and the comparator asserts the reset there in any case.

hold can't rise much above VDDA, because the drains of its pull-ups sit in wells on VDDA. After a fall to 0 V the review saw hold at about 0.3 V, with the pull-down off, while rst_n rested on the pull-up's drain diode. A design review case (VDDA from 3.3 V to 0 V in 1 us, 10 us off, then up to 2.75 V in 10 us) lifted rst_n to 0.24 V on the second ramp at sf -40 C in the cycle deck of ``studies/supervisor``. A third switch therefore dumps the reservoir into kill, the gate of a second 2/1 NMOS pull-down on rst_n. kill has no junction to VDDA, and a 0.42/4 NMOS with its gate on VDDA bleeds it to VSS whenever VDDA is up. With it, the same power cycle gives at most 0.021 V at the 15 corners.

Short dips
----------

A dip of VDDA below the falling trip that is shorter than the assertion delay may or may not assert the reset, depending on how far the comparator gets. What must never happen is a reset shorter than the release delay, which can leave a microcontroller half reset. The dip bench (``benches/dip.sp``) dips VDDA from 3.3 V to 2.55 V and to 2.4 V for 2, 5, 10 and 20 us with 1 us edges, each 200 us after the one before, at the 15 corners with 20 fF and with 1 pF on rst_n. For each dip that takes rst_n to 0.3 V it prints how long rst_n stays low, and the project's own row reset_pulse holds that to at least 20 us. The 20 us dip to 2.4 V must assert, because a step to 2.4 V asserts within 10 us, so its measure voids the run if it doesn't.

DIP_FIGURES

Start-up and low supply
-----------------------

Below about 1 V the block has no bias. hold follows VDDA through its capacitor and the stack, and the pull-up is off, so rst_n stays low. Between about 1 V and the lockout threshold (1.5 to 2.1 V), the reference may be starting or out of regulation, and the comparator may read a low Vref as a good supply. supply_ok is low there in steady state, so good and done are low too. supply_ok can still pulse high for 12 to 195 us while the reference starts, and after a rest at 0.8 V at four corners it goes high at 0.82 to 0.96 V (``studies/reference``). done can't rise in either case, because VDDA can't bring dly to its two gate drops, and the delay restarts when supply_ok falls again. Once VDDA clears the lockout, the delay still restarts until the comparator reports VDDA above the rising trip, and after that it runs its whole length (see `Release delay`_) before the release.

Sizing
------

The reference's amplifier, its bias bank and the lockout's tap are sized by the sizing study (``studies/sizing``). Optuna proposed 48 points of a space that holds the PNP ratio, the load's series count, the lockout's tap on R2, the pair's and the load's W and L, the compensation count and the bias units. Each point ran the supply, loop, lockout, trip, step and ramp benches at the 15 corners, and Vref on the 40 mismatch seeds at tt 27 C, in three stages, and a point that missed a stage's limits stopped there. Every row of the specification judged it with a margin, and so did four design constraints: the loop's phase margin, the pair's headroom at fs 125 C, the lockout above the regulation limit, and the hold stack against the release path. 21 points were feasible. The study writes the chosen sizes into ``design/supervisor_sizes.toml`` (``python -m cusplib.sizing.study --write``), and its trials are in ``studies/sizing/results.rst``.

The hand-sized 1:24 reference, the study's first trial, missed one constraint. The hold stack, the one pull that holds a node without bias, draws 188 nA at fs -40 C and 3.3 V, and the release path can sink 537 nA there (eight units of the ib_out mirror at 67 nA). That is 0.351 of it, and row 20 of the Design review of the cusplib plan allows a quarter. With two units of ib_out, as in the chosen point, it falls to 0.24.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Size
     - Hand-sized (trial 0)
     - Chosen (trial 39)
   * - PNP ratio, load series count
     - 1:24, 2
     - 1:24, 2
   * - pair W/L (um), area per side
     - 20/12.5, 2000 um2
     - 16/9.25, 1184 um2
   * - load W/L (um), area per side
     - 0.5/20, 160 um2
     - 1.4/15.5, 347 um2
   * - compensation capacitors
     - 4
     - 4
   * - bias units into core, ib_comp, ib_delay, ib_out
     - 8, 2, 1, 1
     - 11, 1, 1, 2
   * - lockout tap on R2 (segments above qa)
     - 30
     - 34
   * - iq at the worst corner (ss 125 C)
     - 3.603 uA
     - 3.384 uA
   * - area of the parts
     - 27783 um2
     - 24741 um2

The current is saved in the bias bank. Eleven units into the core instead of eight give every unit 8/11 of the current, and the comparator has one unit instead of two. The second unit of ib_out gives part of it back. The area is saved in the pair, which is 41 % smaller, while the load grew to twice its area, at 3.6 times the W/L (1.4/31 for a chain of two gates against 0.5/40). The cost is speed. The assertion delay grew from 4.26 to 7.87 us at sf -40 C, and the release delay grew with the smaller unit. The chosen point meets four of the study's limits with little room: the phase margin (60.5 deg at ff -40 C against 60), the assertion delay (7.87 us against the study's 8 us, which keeps 2 us of margin to the row), the hold stack (0.2425 against 0.25) and the predicted trip sigma (15.9 mV against 17). On the 40 seeds the trip bench reads 16.72 and 17.41 mV, against 14.85 and 15.49 mV for the hand-sized point.

Results on the schematic
------------------------

From ``signoff run signoff/supervisor.toml -j 4`` on the netlist of a6f8547 (the sizes of the sizing study) with the benches of 37cee83, which judged each row as ROW/schematic at the 15 corners (the ramp rows at four ramps each, the hold row at five levels with two holds each and five stalled ramps). Its spec check took 18.3 minutes of wall time on four cores, while the mismatch split ran on two more. Every ROW/schematic item passed, and the nine rows stay open only because the block has no layout:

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
     - 2.6781 V
     - sf 125 C
     - 2.6781 to 2.6971 V
   * - hysteresis
     - 50 to 150 mV
     - 118.7 mV
     - ss 27 C
     - 117.5 to 118.7 mV
   * - trip_fall_sigma
     - at most 25 mV
     - 16.72 mV
     - tt 27 C, 40 samples
     -
   * - trip_rise_sigma
     - at most 25 mV
     - 17.41 mV
     - tt 27 C, 40 samples
     -
   * - iq
     - at most 8 uA
     - 3.38 uA
     - ss 125 C
     - 2.80 to 3.38 uA
   * - assert_delay
     - at most 10 us
     - 7.87 us
     - sf -40 C
     - 1.48 to 7.87 us
   * - ramp_low
     - at most 0.3 V
     - 0.090 V
     - fs -40 C, 10 us
     - 0.003 to 0.090 V
   * - ramp_release
     - at least 0 mV
     - 36.5 mV
     - ss 125 C, 10 ms
     - 36.5 to 504.3 mV
   * - brownout_hold
     - at most 0.3 V
     - 0.041 V
     - tt -40 C
     - 0.0001 to 0.041 V

In the same run the block recovered 107 to 191 us after VDDA left each hold level or stall. The hand-sized 1:24 reference (netlist ede7452, same benches) gave trips of 2.6877 to 2.7079 V, 14.85 and 15.49 mV of trip sigma, 3.60 uA, 4.26 us and 20.6 mV of release margin. The falling trip moved down by about 10 mV with Vref, which the study's sizes lowered by 4 mV at tt 27 C, and the divider kept its stripe counts (6 x 8, 2 and 59), because the falling trip stays within 22 mV of 2.70 V at every corner. The assertion delay grew by 3.6 us at sf -40 C, with the comparator's bias cut to one unit of a smaller unit, and keeps 2.1 us of margin.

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
     - 2.091
     - 2.111, 2.191, 1.9, 2.0, 2.1
     - 2.3
     - 147 to 161
   * - ss -40 C
     - 2.032
     - 2.052, 2.132, 1.9, 2.0, 2.1
     - 2.5
     - 145 to 154
   * - ff 125 C (lowest, highest peak)
     - 1.177
     - 1.197, 1.277, 1.9, 2.0, 2.1
     - 10.5
     - 119 to 135
   * - sf 125 C
     - 1.218
     - 1.238, 1.318, 1.9, 2.0, 2.1
     - 7.0
     - 117 to 127

Over the 15 corners supply_ok first rose at 1.18 to 2.09 V, and rst_n stayed at or below 10.5 mV in every stall. The hand-sized reference had 1.22 to 2.12 V and 6.4 mV.

The rising trip sits 117.5 to 118.7 mV above the falling one at every corner, and the release on a 10 ms ramp comes 36.5 mV or more above the rising trip. That is the comparator's settling and the delay, about 100 us in all, times the ramp's 0.33 V/ms.

Mismatch
--------

The trip sigma rows pass at the sizing study's sizes: 16.72 and 17.41 mV over 40 samples at tt 27 C against 25 mV. The hand-sized 1:24 reference read 14.85 and 15.49 mV, and 16.89 and 17.61 mV on a second draw of 40 (seed 777). ``studies/mismatch_split`` splits the sigma on the same 40 seeds. A study copy of the netlist carries mult = 1e6 on one group's kit devices, which in the kit's models shrinks only their mismatch, and the trip bench runs again. A group's share is sqrt(s_all^2 - s_without^2), and its own figure is the sigma of its per-sample difference from the baseline. From ``studies/mismatch_split/run.sh`` on the netlist of a6f8547, for the falling and the rising trip, with the own figures of the hand-sized reference (ede7452) beside them:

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

``studies/supervisor/run.sh`` (``signoff sim studies/supervisor/supervisor.toml hand delay ramp_cut --schematic --corner tt_27``) gave these at tt 27 C on the netlist of a6f8547, against the benches of the sign-off run above. The ramp_cut figures are from a second run of that deck after its rising trip was set to the ramp bench's new one:

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Figure
     - By hand or second measure
     - Bench
   * - falling trip
     - Vref before the trip (1.23704 V) x 109/50 = 2.6968 V
     - 2.6949 V (-0.07 %)
   * - rising trip
     - 1.23707 V x 109/48 = 2.8092 V
     - 2.8133 V (+0.15 %)
   * - hysteresis
     - Vref x 109 x (1/48 - 1/50) = 112.4 mV
     - 118.4 mV
   * - release delay
     - C dV / I = 1.32 pF x 2.39 V / 59.7 nA = 52.9 us
     - 46.3 us, from clr falling to done rising
   * - assertion delay
     - rst_n through half of VDDA, 6.36 us after the edge starts
     - 6.74 us to 0.3 V, later as it must be
   * - ramp figures
     - power-up alone at a step of ramp/1000, stopped 500 us after the ramp: 0.0549, 0.0362, 0.0220 and 0.0121 V, and 486.7, 486.7, 260.0 and 36.6 mV
     - the same within 0.03 mV, at 10 us, 100 us, 1 ms and 10 ms

Both trips lie within 4.2 mV of the hand figure, the comparator's offset at the tap scale, well inside 1 %. The hysteresis reads 6.0 mV above the hand figure, because the offset enters the two trips with opposite signs. With two units of comparator bias (ab21efe) the trips lay within 2.5 mV and the hysteresis 3.5 mV above. C is the capacitor's value at 3.3 V scaled from ``doc/mos_capacitor.rst`` (1.47 pF for 504 um2), while its gate capacitance is lower below the NMOS threshold, so C dV / I reads 14 % long, as it did on ab21efe. I comes from a second reference in the same deck with its delay output held at 1.5 V, and dV is dly when done rises. The ramp runs with the triangle cut off take the rising trip of the tt 27 C ramp run (2.8133 V) as a parameter and run the whole 500 us at the fine step, so they also check the bench's shorter second run. With the earlier step of at most 10 us the same deck read 0.0404 V on the 10 us ramp on the netlist of 5ec92bd, 26 % under the 0.0549 V it reads now. Vref is read 200 us before each trip, because the tap switches kick it by up to 6 mV for a few microseconds as they flip.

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

One run of each bench at tt 27 C on the schematic, one bench after another on one core, by ``studies/supervisor/timing.sh`` on the netlist of ede7452 (the 1:24 reference) with the benches of 37cee83, and the same on the 1:8 reference (a92338d):

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 16

   * - Bench
     - Seconds per run
     - 1:8 reference
     - Runs in CI
     - CPU seconds in CI
   * - trip
     - 5.6
     - 4.8
     - 15 + 40 samples
     - 308
   * - supply
     - 1.8
     - 1.6
     - 15
     - 27
   * - step
     - 2.0
     - 1.8
     - 15
     - 30
   * - ramp 10 us
     - 20.5
     - 16.6
     - 15
     - 308
   * - ramp 100 us
     - 6.4
     - 5.9
     - 15
     - 96
   * - ramp 1 ms
     - 5.6
     - 4.3
     - 15
     - 84
   * - ramp 10 ms
     - 5.9
     - 5.4
     - 15
     - 88
   * - hold (five levels, five stalls)
     - 90.7
     - 79.2
     - 15
     - 1360

The total is about 2301 CPU seconds at tt 27 C, 15 % more than on the 1:8 reference (1980 s), since only the reference changed and it now holds 25 PNPs and 32 gates in its load. The sign-off run on ab21efe took 50.1 CPU minutes, because the other corners are slower, so at 15 % more the supervisor's sign-off takes about 29 minutes on two cores. The sign-off run on ede7452 spent 11.6 minutes of wall time on its spec check with five cores, while a study ran on three more. The hold runs are the largest share, and their stalls most of it, since each stall steps at most 10 us over its 100 ms. The ramp bench's second run at ramp/1000 costs 12 s more per run on the 10 us ramp. The benches read released on a vector formed after each transient. A B source on the same difference made the hold deck four times slower at sf 125 C (30 against 7 s for one level, in a probe that was not kept). At the sizing study's sizes, ``.ci/run`` on a fresh clone of 2110eb8 took 1768 s on two cores, with the three-trial smoke study of the sizing harness in it.
