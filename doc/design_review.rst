Design review
=============

Before any design work, the plan (cusplib architecture) was read against the statement of work three times, once for each kind of failure: ordinary operation, limits and mode changes, and the budgets. None of the readings had a part in writing the plan. Each fault below was shown with its failing case, in a hand calculation or a short ngspice run on the kit's models, and the plan was fixed. The record of that reading is Design review of the cusplib plan. Its ngspice runs were made outside this repository and were not kept, so a figure below that came from one says so. Where a figure can be worked out from the kit's parameters, the working is given beside it. A means a binding row or CI fails by construction, B means a budget does not close.

Rows whose part is not built yet name the row of ``signoff/pending`` that holds them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - 1
     - An rpm enclosure cut from 0.2 to 0.19 um passes both decks that signoff runs. sky130A_mr.drc checks rpm width, space and grid only, and Magic regrows rpm from its own resistor layers. In every CI run the [[fault]] ``rpm_enclosure_cut_drc`` plants that cut in all seven resistor cells of the library, and drc stays clean.
     - A
     - The poly_resistor layout check measures rpm.3 around all the poly, and rpm.4, rpm.5 and rpm.1a. The rpm fault is a command fault against that check, cut where rpm sits exactly 0.2 um from the poly. Its drc entry stays open as a 'tool:' row.
     - ``test_rpm_enclosure`` (0.200 um passes, 0.195 um fails at the bottom, the top and a side), ``test_missing_gds``, ``test_gds_without_cell``, ``test_garbage_file``. The [[fault]] ``rpm_enclosure_cut`` in ``signoff/cusplib.toml`` is caught. ``rpm_enclosure_cut_drc`` is not caught by drc and stays open as ``cusplib:faults:rpm_enclosure_cut_drc``.
   * - 2
     - ``ramp_low`` read over the whole run includes the triangle after the ramp, where rst_n is correctly high between the trips, so it reads about 2.8 V at every corner.
     - A
     - Both ramp figures come from the power-up ramp alone, up to the first time VDDA reaches the rising trip and at the first release.
     - The ramp bench takes both figures before the triangle, against the rising trip of the same run. In ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd ``ramp_low/schematic`` is at most 0.073 V and ``ramp_release/schematic`` at least +19.9 mV at the 15 corners and four ramps. ``studies/supervisor`` runs the power-up alone, stopped before the triangle, at tt 27 C and gives the same peaks and margins to 0.1 mV (``doc/supervisor.rst``, cross-checks). The rows stay open as ``supervisor:spec:ramp_low`` and ``supervisor:spec:ramp_release`` until the layout exists.
   * - 3
     - The reference amplifier's inputs sit at one Vbe (0.45 V at 125 C, 0.79 V at -40 C), where an NMOS pair has no tail headroom at 7 of 15 corners. A 200 um2 PMOS pair alone gives 27 to 31 mV of trip sigma. These figures come from the reading's runs (40 to 60 tt_mm pairs), which were not kept. From the kit's sw_mm_vth0 of 12.0 mV um for pfet_g5v0d10v5, a 200 um2 device has 0.85 mV, the pair 1.20 mV, and about 24 times that is 29 mV at VDDA.
     - A
     - PMOS input pair of about 1000 um2 per device, reference area budget about 10000 um2.
     - The PMOS pair cell ``cusp_pmos_pair_w20p00_l6p25_abba_baab`` (8 fingers of 20 x 6.25 um per device, 1000 um2) passes drc and lvs in ``signoff run signoff/cusplib.toml``. The 40-seed run of the reference (``studies/reference``) gives 19.8 mV of Vref sigma, 44.6 mV at VDDA. The pair's share of it is 15.6 mV at VDDA, as planned, but the amplifier's load adds 32.4 mV, so the reference misses its 17 mV share. The 1:24 reference mended the load (14.85 mV of falling-trip sigma on ede7452), and the sizing study keeps the trip sigma as a limit. At its chosen sizes (a6f8547) the trip bench reads 16.72 and 17.41 mV on the 40 seeds (``doc/supervisor.rst``).
   * - 4
     - The mismatch budget left out the output mirror ratio, the amplifier load and R2/R1, and took the sample sigma of 40 draws as exact.
     - A
     - Vref is taken from the balanced resistor legs, the budget lists every term, and the design targets a true sigma of 21 mV.
     - ``studies/reference`` splits the 40-seed sigma of Vref into its terms with the measured dVref/dVos of -12.9 V/V. The sizing study holds the predicted trip sigma to 17 mV and runs its best trials on the 40 seeds (``studies/sizing``). The trip sigma rows pass on the schematic and stay open only for the layout (``supervisor:spec:trip_fall_sigma``, ``supervisor:spec:trip_rise_sigma``).
   * - 5
     - A separate npc per string segment leaves gaps under npc.2 (0.27 um) at any pitch below 0.81 um. The npc of one 0.35 um segment is 0.35 + 2 x 0.095 = 0.54 um wide (rpm.5), and 0.54 + 0.27 = 0.81 um, so at the 0.56 um pitch of the plan the gap is 0.02 um.
     - A
     - One npc, one rpm and one psdm over the whole string. licon.2c (0.51 um between slots) sets the smallest pitch at 0.70 um for W = 0.35 um, which is still under 0.81 um.
     - Both string cells, at 0.70 um, pass drc in both decks in ``signoff run signoff/cusplib.toml``. ``test_one_implant_of_each_over_the_string`` and the string check's licon.2c test ``test_last_stripe_shifted`` (0.510 um passes, 0.505 um fails).
   * - 6
     - One missing licon slot or mcon leaves the net joined in Magic's extraction, so lvs can't see it.
     - A
     - The planted via fault removes the whole mcon array of one head. The layout checks count slots and mcons in every head.
     - The [[fault]] ``string_via_opened`` in ``signoff/cusplib.toml`` is caught by lvs (the string opens at the second segment). The string check counts slots and mcons in every head of every body: ``test_one_mcon_missing``, ``test_mcon_array_missing``, and for single resistors ``test_missing_slots``, ``test_missing_mcon``.
   * - 7
     - A short across the tap_hi switch leaves 51 to 56 mV of hysteresis once the switch is 2 um wide or more, inside the window. These figures come from the reading's rough bench, which was not kept. The fault entries will measure it on the block.
     - A
     - The short is planted across the tap_lo switch. lvs catches it, and a second entry names spec:hysteresis.
     - Not built yet: ``unbuilt:fault:hysteresis_switch_short``.
   * - 8
     - Wildcard rows in the open-items list keep covering a row that was met and later missed.
     - A
     - One row per item, in the locked list and in ours.
     - signoff's lock item on every run. ``signoff/pending`` holds no wildcard.
   * - 9
     - The weak always-on PMOS of the output stage draws 1.6 to 2.2 uA at L = 20 um, against a 0.4 uA budget line. These figures come from the reading's runs, which were not kept. The supply bench will measure the stack that replaced it.
     - B
     - A series stack of eleven 0.42/20 PMOS, and a 0.5 uA budget line. See also row 12.
     - The supply bench at every corner, with the stack in the block: ``iq/schematic`` is 2.90 to 3.56 uA in ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd. The row stays open as ``supervisor:spec:iq`` until the layout exists.
   * - 10
     - The CI estimate left out the fault re-runs.
     - B
     - The estimate counts them, and the benches stay short.
     - The wall time of ``.ci/run`` in each issue's closing note.

Second review
-------------

Two more cases came from a second reading of the plan and the specification, in which nothing was simulated. The voltages in row 11 illustrate the case and were not computed for a corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - 11
     - A long brown-out at ss, -40 C holds VDDA at 1.9 V. The reference amplifier needs about Vbe + \|Vgs\| + tail headroom, so Vref is unregulated. If it sags to 0.78 V, tap_lo (0.82 V) is above it, the comparator reports a good supply, and the delay still expires on the residual leg current. rst_n rises at 1.9 V. No row sees it, because a 10 ms ramp spends only 0.3 ms per 100 mV and the step bench stops at 2.4 V.
     - A
     - Release also needs a supply-good detector that does not rely on the reference and shows that VDDA is high enough for the reference to regulate. A hold bench keeps VDDA at levels from 1.0 to 2.5 V for 100 ms at every corner, and rst_n must stay low at each.
     - The hold bench and its row ``brownout_hold``: in ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd ``brownout_hold/schematic`` is met at the 15 corners, with rst_n at most 0.034 V over the 150 holds. The row stays open as ``supervisor:spec:brownout_hold`` until the layout exists. The first schematic missed it twice, at 1.0 and 1.5 V at 125 C (rst_n rose to 0.44 V while the reference was starting) and after the fall to 1.0 V at -40 C (rst_n stayed at VDDA). ``doc/supervisor.rst`` gives both cases and the release delay's detector and the brown-out dump that mended them.
   * - 12
     - With the PTAT-derived pull-up on the gate of the rst_n pull-down, a brown-out to 1.2 V at ff, 125 C leaves that gate without drive. Leakage of the release path can discharge it, the pull-down turns off and rst_n floats up on the output PMOS's leakage.
     - A
     - The PMOS stack stays on the pull-down gate in every design, since it needs no reference. A PTAT current may only be added to it.
     - ``studies/output_hold`` (VDDA held at 1.2 V, output stage alone). At ff, 125 C with no pull-up, the off release NMOS takes the gate through 0.6 V in 0.51 ms, and the stack keeps it at 1.197 V. In that deck rst_n stayed at 0.59 mV, held only by the off pull-down's leakage against an off output PMOS, so the floating half of the case was not shown. In the block, the stack is on the pull-down's gate (``test_stack_holds_the_pulldown_gate``), and the hold bench holds VDDA at 1.0 to 2.5 V for 100 ms at every corner in ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd.

Third review, of the changed sections
-------------------------------------

One reading of the changed plan (lockout, hold bench, schematic sign-off, resistor length, sizing benchmark) against the statement of work, hunting faults between the parts in ordinary operation and at mode changes. Row 13 rests on short ngspice runs of the output stage alone, made outside the repository and not kept. Rows 14 and 15 rest on reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - 13
     - On a 10 us power-up the stack brings the pull-down's gate to 0.6 V only when VDDA is at about 2.25 V. Meanwhile the output PMOS, whose gate starts at VSS, conducts with no reference current and lifts rst_n (20 fF) to 1.57 to 2.05 V, and to 0.38 to 1.05 V on a 100 us ramp. Drain coupling alone gives 0.10 V.
     - A
     - A capacitor from VDDA to the pull-down's gate and one from VDDA to the output PMOS's gate. The step bench runs again after any change to the first, which pulls the gate below VSS on a falling edge.
     - The block has 50 fF on hold and 195 fF on pbo (``test_power_up_coupling``). The first runs of the schematic were the 10 and 100 us ramps at ff and fs 125 C (rst_n at most 0.031 V). In ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd ``ramp_low/schematic`` is at most 0.073 V (fs -40 C, 10 ms) over the 15 corners and four ramps, and ``assert_delay/schematic`` at most 3.82 us (ff -40 C).
   * - 14
     - A block that never recovers after the first hold (say its start-up stays off at sf -40 C) keeps rst_n low for the rest of the hold bench, so both holds read 0 V and ``brownout_hold`` passes a broken block.
     - A
     - The brown-out edge comes only after rst_n has been released, and the bench measures that release. A missing release voids the run.
     - ``benches/hold.sp`` measures recover_us between VDDA's return and the edge 900 us later, and the measure fails without a release. In ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd the release came 69 to 149 us after VDDA left each level, at every corner and level.
   * - 15
     - The CI estimate did not close on the plan's own per-run figures: 190 bench runs and 30 fault re-runs at 5.5 to 20 s each, the hold runs, the faults' rebuilds and the smoke study can pass 60 minutes on two cores.
     - B
     - Each bench is timed on the schematic when written, the hold levels of a corner share one deck, the trip triangle spans only its window, and ramps share decks where signoff allows.
     - The timing table of ``doc/supervisor.rst`` (``studies/supervisor/timing.sh``): about 1230 CPU seconds for the supervisor's schematic runs, the hold runs 38 % of it. The trip triangle spans 2.55 to 2.95 V. signoff runs each ramp of ``at`` as its own run, so the ramps don't share a deck. The wall time of ``.ci/run`` is in each issue's closing note.

Reading of the landed supervisor schematic
------------------------------------------

A reading of the landed schematic, its benches, studies and notes, with short runs on the schematic and a sweep of cases outside the benches, gave six cases (L1 to L6). Its own runs were not kept. After the repairs, a fresh reader probed the release conditions with ngspice runs on the repaired schematic at the five corners where the reference starts slowest, and found L7 and L8. Those runs were not kept either, and each of L7 and L8 is made again by a study deck. Each case below is made again by a run or a test in the repository, named in the last column. The sign-off figures come from ``signoff run signoff/supervisor.toml`` on the netlist of ab21efe with the benches of 37cee83 (9.3 minutes of wall time on eight cores shared with other runs).

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 28 30

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - L1
     - The supervisor note gave the terms other than the reference amplifier's load about 22 mV of trip sigma, asked for a larger input pair, and put the W = 12 um load trial down to weak inversion. Removing the load's mismatch alone on the same 40 seeds leaves 16.8 mV, so the load is about 85 % of the variance, no larger pair is needed, and a wider load raises its gm/Id.
     - A
     - The split is measured by removal, one group at a time, and the supervisor and reference notes give it. The W = 12 um trial won by its 24 times larger area.
     - ``studies/mismatch_split/run.sh`` on the netlist of 9b264f2, whose trip circuit is that of ab21efe: load 39.5 mV, pair 23.2, R2 and R1 8.6, PNP 4.8, comparator 2.9 mV of the falling trip's 42.9 mV. The offset gain by hand, 12.89, against dVref/dVos = -12.88 from the offset deck.
   * - L2
     - good and done had no state without bias. On a 0.33 V/ms power-up, good was at VDDA at every corner while supply_ok was still low, and done reached 1.49 V at fs 27 C. The reading saw both high with dly at 0 V at fs -40 C on a ramp stalled at 2.0 V, and good and supply_ok high together 0.15 ms later.
     - B
     - good is the NOR of bad and the inverse of supply_ok, and done the NOR of done_n and clr, so both are low while supply_ok is low, with or without bias (``doc/supervisor.rst``, Release). done_n is also set high while clr is high (row L7). A weak pull on bad or done_n was not used, because one strong enough to hold the node would fight the comparator's sink or the detector.
     - The defaults deck of ``studies/supervisor`` at the 15 corners: good at most 2.05 V and done at most 1.49 V while supply_ok is low on the netlist of 9b264f2, and both at most 3 uV on that of ab21efe. ``test_good_and_done_default_low``. The hold bench stalls a 0.33 V/ms power-up 20 and 100 mV above each corner's supply_ok rise (1.06 V at sf 125 C to 2.05 V at fs -40 C) and at 1.9, 2.0 and 2.1 V, for 100 ms each: rst_n at most 5.5 mV. The trips moved by less than 0.1 mV at tt 27 C. ``iq/schematic``, ``assert_delay/schematic``, ``hysteresis/schematic`` and ``ramp_low/schematic`` at 10 and 100 us stay met at every corner.
   * - L3
     - The ramp bench stepped at most 10 us, so the 10 us ramp's peak was read from about a dozen points: 0.065 V at fs -40 C against 0.090 V at a step of ramp/2000. The supervisor note named 0.073 V at fs -40 C on the 10 ms ramp as the worst ramp_low.
     - B
     - The bench runs the power-up a second time with a step of at most ramp/1000, to 100 us past the later of the ramp's end and the first run's release, and takes both ramp figures from it. In a probe at fs 125 C, not kept, the finer step moved the release on the 100 us ramp by 25 us.
     - ``ramp_low/schematic``: at most 0.0896 V at fs -40 C on the 10 us ramp. ``ramp_release/schematic``: at least +20.2 mV at ff 125 C on the 10 ms ramp. The ramp_cut deck of ``studies/supervisor`` runs the power-up alone at ramp/1000 for 500 us as a second measure, and gives the bench's figures to the digits printed at tt 27 C on all four ramps.
   * - L4
     - Row R3 said that the step bench with a 2.60 V trip at ff 125 C comes with the schematic, but the step bench runs only the design's own trip of 2.69 to 2.71 V.
     - C
     - The case is run on a study copy with a shorter upper string, and row R3 cites it.
     - ``studies/supervisor/trip260.sh``: 55 upper stripes, falling trip 2.589 to 2.611 V over the corners, rst_n low 2.07 to 4.38 us after the edge begins at the 15 corners on the netlist of a92338d (2.07 to 4.72 us on that of 9b264f2), Vref dipping 120 to 137 mV.
   * - L5
     - The reference study found the regulation limit and the lockout threshold with a DC sweep through signoff. At sf 125 C the sweep jumped at 1.675 V, which gave the 5 mV lockout margin of the reference note, and on other sizes it gave regulation limits of 3.21 and 2.905 V with hundreds of gmin-stepping notes, while the same deck run directly in ngspice swept smoothly.
     - B
     - Both are measured on slow transient ramps of VDDA (0.01 V/ms down from 3.3 V and up again, and up from a rest at 0.8 V), which follow the state the reference is in. The DC sweep is gone. At sf 125 C its log held 322 gmin-stepping starts, and the solutions it landed on below 1.68 V returned to the working point within 2 ms in a transient at fixed VDDA (a probe outside the repository, not kept).
     - The regulation deck of ``studies/reference`` at the 15 corners on the netlist of c1833f7 (its reference is that of 6207f1c): regulation limit 1.309 to 1.758 V, lockout 1.514 to 2.110 V falling and the same within 0.7 mV rising, lockout 125 mV (fs 125 C) to 405 mV above the regulation limit, 345 mV at sf 125 C, and 390 mV (sf -40 C) to 986 mV below 2.50 V. At half and double the rate the limits move by at most 3.7 mV.
   * - L6
     - Four finds in files their finders could not change. ``readback.Nets`` did not join pieces of one layer that only touch along an edge, where Magic does. ``mos_capacitor`` imported two private helpers of ``mos_array``. The mirror bench read ``op1`` and ``op3``, so it depended on ngspice's plot numbering. The PNP check found the centre emitter by position and did not check that the outer emitters' centroid lies on it.
     - C
     - Nets joins pieces that share a stretch of edge and keeps pieces that meet at a corner apart, as Magic does (two boxes extracted in Magic 8.3). The shared geometry of the MOS primitives is in ``mos_common``. The mirror bench keeps the first op's voltages in named vectors. The PNP check holds the outer emitters' centroid to the centre emitter's centre, within one emitter one grid step off.
     - ``tests/test_readback.py`` (a strap beside the join in all six orders, a shared edge and part of an edge in both orders, a 5 nm gap and a corner apart, missing and garbled files). Every GDS and SPICE file of the library was the same before and after the refactor. The mirror bench's values were the same before and after. ``test_pnp.py``: an outer emitter 5 nm off passes and 10 nm off fails, in x and in y, and the centre emitter 5 nm off fails.
   * - L7
     - done could rise without the delay. On a re-ramp to 2.75 V after 300 us at 0 V, good and supply_ok rose together at about 1.5 V while Vref was still low and the detector's pull-up had no bias. clr fell with done_n at 0.3 to 0.5 V, and done rose to 1.4 V with dly at 0.01 V. At sf 125 C hold was pulled to 0.02 V for about 2 us, and only the unbiased output pull-up kept rst_n at 0.065 V.
     - A
     - A PMOS driven from the inverse of clr pulls done_n to VDDA while clr is high, so every run of the delay starts from a high done_n and done needs the detector to pull it down.
     - The restart deck of ``studies/supervisor`` at the 15 corners and re-ramps of 100 and 400 us: done up to 1.43 V (sf 27 C) and above 0.3 V in 5 of 30 runs on the netlist of a92338d, at most 0.7 mV on that of ab21efe. ``test_good_and_done_default_low`` checks the pull-up.
   * - L8
     - A fall of VDDA into the hysteresis band in the last few microseconds of the release delay is not seen in time. At sf 125 C, after a 20 us power-up to 3.3 V, a 1 us step to 2.75 V at 44 or 47 us let rst_n release at 51 us with VDDA at 2.75 V, below the rising trip, and a step to 2.6 V at 47 us gave a 0.57 V pulse on rst_n for 1.3 us before the assertion, 4.4 us after VDDA passed 2.70 V. The release follows done at once, and the comparator needs 3 to 6 us or more to answer a small overdrive.
     - C
     - None. After such a release VDDA is above the falling trip, so the block sits inside its hysteresis, and the fall to 2.6 V is asserted within the 10 us of the assertion row. No row of the specification covers a supply step during the release delay. A release that also waits a few microseconds for the comparator after done would close it.
     - The late_drop deck of ``studies/supervisor`` at sf 125 C on the netlist of ab21efe: a drop at 35 us is seen, and drops at 44 and 47 us let rst_n rise to 2.78 and 2.77 V. Its stretch row ``late_drop_peak`` stays a listed miss.

Findings on the landed primitives
---------------------------------

After the string, ring and array primitives had landed, they were read again, their cells were run through sign-off outside the project, and cases built outside the project from the library were run through drc, lvs and the layout checks. Those outside runs were not kept. Where a finding rests on a run, the run that now makes it again is named below. Each finding was mended in the primitive, its test or its document.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Fix
     - Test or run that covers it
   * - P1
     - The string document said that lvs matches the dummies, 8 devices for the six-segment string. netgen's report compares 6: two resistors (segments 1 to 4 and 5 to 6, merged) and four ports. Shorted dummies are dropped in the strings as in the arrays.
     - Both documents say what lvs compares, with netgen's device count for each library string and array, and name the layout check as the dummies' only guard.
     - ``test_dummy_missing``, ``test_dummy_not_strapped`` (strings) and ``test_dummy_removed`` (arrays). The netgen reports of ``signoff run signoff/cusplib.toml``.
   * - P2
     - Tests that could not fail for the reason they named: two ring content tests took any message, the array's missing-ring test removed every psdm, and the string's refusal test took any ``LayoutError`` and asserted an empty folder that nothing could have written. With the ring's tap deleted and the tie row left, the array check reported the tie row as a ring open nowhere.
     - Each test asserts the exact message. The ring check takes a tap piece that closes in nothing for no ring. A refused string is tested through the build, which makes every cell before it writes one.
     - ``test_content_across_ring``, ``test_content_into_band``, ``test_content_outside_ring``, ``test_bar_is_no_ring``, ``test_missing_ring_fails``, ``test_refused``, ``test_build_writes_nothing_for_a_refused_string``.
   * - P3
     - Check branches no test reached: the string check's L, pitch, line-up and count branches, the array check's choice of the greater centroid offset, and four array messages.
     - Tests only. One-device rows, which the generator drew and its own check then refused, are refused by the generator.
     - ``test_stripe_of_another_length``, ``test_stripe_of_another_pitch``, ``test_stripe_out_of_line``, ``test_too_few_resistors``, ``test_centroid_within_one_grid_step`` (x alone, y alone, 10 and 5 nm in both orders, 5 nm passing), ``test_netlist_of_dummies_only``, ``test_netlist_without_one_source_rail``, ``test_no_gate_drawn``, ``test_gate_on_no_named_net``, ``test_refused_sizes_and_orders``.
   * - P4
     - Figures from runs outside the repository (the 0.51 um resistor length, the 0.56 um string pitch, the W = 20.5 um lvs failure) and figures in this document named no run.
     - The runs are kept as probes with their patches and one command. The rows above say which figures came from the plan's reading and were not kept.
     - ``studies/limit_probes``: probes resistor_length, string_pitch, pair_control and pair_width.
   * - P5
     - The mirror bench measured at 1 uA, where the supervisor's branches run near 100 nA and the ratio's mismatch is larger.
     - The bench runs again at 100 nA. Four stretch rows print the ratios and their 30-sample sigmas, and the array document gives the hand estimate beside each.
     - ``mirror_ratio_nmos_100n``, ``mirror_ratio_pmos_100n`` and their ``_sigma`` rows in ``signoff run signoff/cusplib.toml``. At tt_27 the 30-sample sigmas are 1.99 % and 3.20 %, a 300-sample run gives 2.69 % and 3.28 %, and the estimate from the bench's gm/Id is 2.61 % and 3.47 %.
   * - P6
     - Wording: the string's resistance was said to be exactly six stripes, and figures and ports were run together in sentences and cells.
     - The strings read within 0.003 % of their stripe count times the single cell, in a table with the other string figures. Port cells hold one statement each.
     - Document only.
   * - P7
     - An n-well ring around a box under 0.51 um a side fails nwell.2a in both decks, and the ring check passed it.
     - The generator refuses a box under 0.51 um (thin-oxide) or 1.24 um (thick-oxide, nwell.8 in Magic) with a message that names the rule and the smallest box. The library has an n-well ring of each form at its smallest box.
     - ``test_nwell_box_at_its_limit`` (0.505 and 1.235 um refused, 0.51 and 1.24 um built, each side), ``test_small_box_refused_in_another_cell``, ``test_refused_ring_writes_nothing``. ``cusp_ring_nwell_w0p51_h0p51`` and ``cusp_ring_nwell_hv_w1p24_h1p24`` pass drc in both decks in ``signoff run signoff/cusplib.toml``. Probe ring_box.
   * - P8
     - A ring around 5 V devices had no thick-oxide form in the public call. A thin-oxide n-well ring around a pfet_g5v0d10v5 array fails nwell.2a, hvi.5 and nwell.8, and the ring check passed it.
     - ``guard_ring(..., thick_oxide=True)`` draws the form under hvi and names it ``_hv``. An n-well ring is refused around a cell with n-well of its own (either form fails nwell.2a there) and in the thin form around a cell under hvi (hvi.5). The ring document has a table of which ring goes around what.
     - ``test_thick_ring_under_hvi``, ``test_ring_around_5v_array``, ``test_ring_alone_passes`` in both forms. ``cusp_ring_nwell_hv_w1p24_h1p24`` passes drc in both decks. Probe ring_around.
   * - P9
     - ``guard_ring("ptap", "55")`` was told that the width must be a number, and empty ``rows`` were told to be capital letters.
     - Both messages say what is wrong.
     - ``test_bad_box_refused`` and ``test_refused_sizes_and_orders``, each with the exact message.

Review of the reference
-----------------------

The reference departs from the plan in five places: a current limiter in the amplifier's tail, the input pair's well on its tail, a lockout that copies one half of the amplifier with its gate on a tap of R2a, a start-up follower on the amplifier's output with a capacitor from VDDA on the start node, and two 1.47 pF NMOS capacitors for compensation (``doc/reference.rst``). A reviewer who had no part in the design was given the statement of work, the plan and the reference's note, sizes and netlist, and worked cases through it with ngspice runs on the kit's models. Those runs were made outside the repository and were not kept. Where a case is now made again by the reference study, the table names it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 28 30

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - R1
     - The trip sigma fails on the reference alone. Two sets of 40 seeds at tt_mm, 27 C gave 19.8 and 15.8 mV of Vref sigma, 43 and 34 mV at VDDA, against 25 mV for the whole trip. With the NMOS mismatch set to zero the sigma fell to 8.8 mV, so the amplifier's load (40 um2 per side, gm about half the pair's) gives about 28 mV at VDDA against its 8 mV line. The offset gain is 12.7 rather than the plan's 10.9.
     - A
     - The 1:24 reference, with the offset gain down to 8.75 and a load of four times the area. The sizing study then sized the load, the pair and the bias with the trip sigma as one of its limits.
     - ``studies/reference``: 19.8 mV over seeds 1 to 40, dVref/dVos = -12.88 V/V, and the split of the sigma by term. The 1:24 reference mended it, and the sizing study holds the trip sigma as a limit. The trip sigma rows pass on the schematic and stay open only for the layout.
   * - R2
     - After a deep brown-out at -40 C (VDDA from 3.3 to 1.0 V in 1 us), supply_ok stays at VDDA for 10 to 90 us at tt, ss, ff and sf, with Vref at 0.12 to 0.36 V. The capacitor pulls the start node below VSS on the edge, so the clear transistor is off, and with no bias nothing drives okb, which keeps its last value.
     - B
     - None yet. The lockout needs a default that does not rest on bias. A weak stack on okb like the start-up's would be as slow at 1.0 V, so the hold bench decides what is enough.
     - The hold bench at 1.0 V at the -40 C corners. In the first supervisor schematic rst_n stayed at VDDA after that fall (1.00 to 1.04 V at tt, ss, ff and sf -40 C). The brown-out dump of ``doc/supervisor.rst`` mends it, and ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd meets ``brownout_hold/schematic`` at every corner.
   * - R3
     - A 0.9 V supply edge in 1 us moves Vref by 66 to 80 mV at every corner, against the plan's 10 mV. With a 2.60 V trip, the comparator's overdrive at 2.4 V falls from 95 to 15 mV while it lasts, and on a brown-out to 2.5 V the tap sits 9 to 21 mV above Vref for about 1 us.
     - B
     - None yet. A capacitor from pbias to VDDA, so that the bias units follow the edge, was suggested. 0.5 pF on vref alone leaves 49 to 56 mV.
     - ``studies/reference``: the step rows, -79 to -65 mV and +64 to +80 mV on the reference alone. In the block Vref dips further, 120 to 137 mV, so at 2.4 V the comparator's input stays above Vref until 1.28 to 1.37 us after the edge begins. The step bench on a study copy whose falling trip is 2.59 to 2.61 V over the corners (``studies/supervisor/trip260.sh``, row L4) gives 2.07 to 4.38 us to rst_n low on the netlist of a92338d, 3.85 us at ff 125 C. Whole divider stripes can't put the trip at exactly 2.60 V at every corner, and the copy trips at 2.5955 V at ff 125 C.

The reviewer checked and found sound the spread of Vref over the corners (10.1 mV), the reference's current (1.23 to 1.83 uA with the bias outputs), the lockout on a slow sweep in both directions (it falls at 1.51 to 2.10 V and rises at 1.52 to 2.12 V), supply_ok at brown-out levels from 1.5 to 2.5 V, start-up on a 10 us ramp at every corner (the high state after the ramp is left at every corner), and the absence of ringing in the step response. A 10 ms ramp at -40 C, an ac check of the loop and anything after extraction were not run in the review. The reference study's 10 ms ramps show supply_ok rising before Vref has settled (``studies/reference``), which the review did not reach.

Review of the supervisor
------------------------

The supervisor departs from the plan in four places: the release delay is cleared while supply_ok is low as well as on a brown-out, its detector reads the capacitor at two NMOS gate voltages through a follower, each release condition drives a PMOS onto the pull-down's gate besides the stack, and a brown-out dump asserts the reset after a fast deep fall (``doc/supervisor.rst``). A reviewer who had no part in the design was given the statement of work, the plan, the supervisor's and the reference's notes, the sizes, the netlist and the five benches. The reviewer worked cases through it with ngspice runs on the kit's models, made outside the repository and not kept. The review found no case in which rst_n rose while VDDA was below the trip. The four findings below are all of severity B.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 28 30

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - S1
     - During the step bench's 1 us edge from 3.3 to 2.4 V, Vref dips by 123 to 137 mV at every corner, against the plan's 10 mV and the 80 mV of the reference alone. At 2.4 V the upper tap is 1.101 V, so the comparator has almost no overdrive at the end of the edge. The step row passes only because Vref recovers within a few microseconds.
     - B
     - None yet. A stiffer reference or a filter on Vref at the comparator's input was suggested. A capacitor on vref adds a pole near the reference loop's 50 kHz crossover, so it needs the loop checked again.
     - ``assert_delay/schematic``: at most 3.82 us at the 15 corners in ``signoff run signoff/supervisor.toml`` on the netlist of 5ec92bd.
   * - S2
     - The release delay measured from supply_ok rising was 18.0 to 63.9 us over the corners (59 us at ss -40 C), outside the plan's 20 to 50 us, and the note gave a single 36 us.
     - B
     - The delay capacitor was cut by 10 % to 1.32 pF. The note gives the delay from clr falling and from supply_ok rising, with its range over the corners.
     - ``studies/supervisor``, delay deck at the 15 corners: 23.4 to 44.6 us from clr falling to done rising, 32 to 56 us from supply_ok rising.
   * - S3
     - The hold deck takes about 47 s per corner for its five levels, against the plan's estimate of about a second per level, and the full set of supervisor runs comes to about 34 CPU minutes on the reviewer's count. That is before extraction, the fault re-runs and the layout checks.
     - B
     - The benches are timed and the table is in ``doc/supervisor.rst``. A 200 us time step in the hold deck saved 31 % of its time at sf 125 C with the same peaks, but moved recover_us by up to 14 us, so the deck keeps 50 us. The extracted netlist must be timed again when the layout exists.
     - ``studies/supervisor/timing.sh`` and the wall time of ``.ci/run`` in the closing note.
   * - S4
     - A power cycle that no bench makes: VDDA from 3.3 to 0 V in 1 us, 10 us off, then up to 2.75 V in 10 us. rst_n peaked at 0.256 V (ss -40 C) and 0.250 V (ff -40 C) on the second ramp, against 0.3 V. At 0 V the pull-down's gate sat near 0.3 V, clamped by its pull-ups' drains to their wells on VDDA, while rst_n rested on the pull-up's drain diode.
     - B
     - A third dump switch drives kill, the gate of a second pull-down on rst_n, which has no junction to VDDA and is bled to VSS while VDDA is up.
     - ``studies/supervisor``, cycle deck with a stretch row at 0.3 V: 0.236 V at sf -40 C before the fix, at most 0.021 V at the 15 corners after it.

The reviewer checked and found sound: the trips at the 15 corners against the divider ratios, the supply current and the step delay at the 15 corners, the 10 ms ramp at the 15 corners, fast brown-outs from 3.3 V to 1.0 to 2.5 V with 1 to 100 us falls at five corners (rst_n low from 10 us after the edge), power-up to held levels of 2.0 to 2.7 V (10 and 100 us ramps at seven corners) and 1.55 to 1.85 V (1 ms ramps at 125 C) with no release, short deep dips with 1 to 100 us returns with no early release, and the measurement windows and pass conditions of the five benches. The hold and ramp decks were not run at every corner in the review.

Fifth review: margins for layout
--------------------------------

A reading of the sized schematic (85c78f3) against the layout to come found that its sizes sat on the study's own limits in ways that the schematic benches under-read, and that wiring would cross. Its runs were short probes outside the repository and were not kept. Each case below is made again by a run or a test in the repository, named in the last column. The rows are 25 to 31 of Design review of the cusplib plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 28 30

   * - #
     - Failing case
     - Sev.
     - Fix
     - Test or run that covers it
   * - 25
     - The step bench's largest step is 1 us, so the assertion delay moved in jumps of about 0.8 us: 7.87, 7.85, 8.65 and 8.67 us at sf -40 C for 0, 5, 10 and 20 fF on every net, where a 20 ns step read 7.78 to 8.77 us smoothly.
     - B
     - A pulse source that drives only a resistor puts a breakpoint every 50 ns from the edge on, which caps the step there.
     - ``studies/supervisor/run.sh`` (step_grid) on 8a1a432: 5.1394 us at a 50 ns grid and 5.1399 us at 25 ns, at sf -40 C. On a6f8547, 7.8145, 7.8129 and 7.8113 us at 40, 20 and 10 ns. ``assert_delay/schematic`` is at most 5.14 us (sf -40 C) in the sign-off of 8a1a432.
   * - 26
     - The reference's loop was measured alone, with ideal bias loads and no comparator gate on vref: 60.54 degrees at ff -40 C, against 57.07 inside the block. The study's 60-degree limit was met on the wrong circuit.
     - A
     - ``studies/reference/loop_block.sp`` breaks the loop at the second stage's gate inside cusp_supervisor, at the 15 corners, and the study uses it.
     - The study's phase_margin limit. The reference study's corners run of loop_block (``studies/reference/README.rst``, Loop inside the block).
   * - 27
     - hold_pull was judged at fs -40 C only. The chosen point drew 0.2619 of the release sink at ff -40 C, against the quarter of row 20.
     - B
     - The pulls deck runs at every corner.
     - The study's hold_pull limit at the 15 corners: the first study's point read 0.2623 at ff -40 C in the study of record, and the chosen point 0.190 (ff -40 C).
   * - 28
     - The predicted trip sigma held the comparator's term at 3.68 mV while the study moved the comparator's bias. At the chosen point the term read 5.42 mV, and the prediction 15.88 against 16.72 mV on the trip bench.
     - B
     - The comparator's decision (Vref plus its offset, inside the block) is read on the 40 seeds for every candidate, with 2.50 mV for the divider and the rest in quadrature.
     - The study of record's choice: 16.31 mV predicted against 16.56 mV on the trip bench for trial 20 (1.5 % under), and 1.5 % under for trials 9 and 28 (``studies/sizing/README.rst``).
   * - 29
     - With 20 fF on every net the assertion delay at sf -40 C read 8.77 us, and the loop inside the block was under 60 degrees with no wiring at all.
     - A
     - The study's netlists carry 20 fF to VSS on each of the 70 nets outside the primitive cells, every limit holds with it, and the assertion delay is held to 6.67 us. The signed-off netlist has no such capacitor.
     - The study of record (assertion delay 6.07 us at sf -40 C, phase margin 64.73 degrees at ff 27 C, with the allowance) and ``studies/sizing/allowance.py`` at the chosen point (``studies/sizing/README.rst``, Wiring allowance swept).
   * - 30
     - The trip bench's 20 mV/ms triangle added about 5 mV of hysteresis through the comparator's lag (118.4 mV benched at tt 27 C, 113.2 mV at 2 mV/ms, 112.4 mV by hand), and ``doc/supervisor.rst`` gave a static offset as the reason, which moves both trips the same way.
     - C
     - The trip bench finds the trips on the fast triangle and measures them again on 24 mV sweeps at 2 mV/ms around each, in a second run on the same sample. The reason is corrected.
     - ``studies/supervisor/run.sh`` (trip_rate) on 8a1a432: at 1 against 2 mV/ms each trip moved by 0.1 mV at tt 27 C and sf 125 C. trip_fall and hysteresis at every corner in the sign-off (112.6 to 113.3 mV).
   * - 31
     - At fs -40 C a 5 us dip from 3.3 to 2.55 V pulled rst_n low for about 3 us (20 fF) or 11.6 us (1 pF). done fell on the supply edge, because dly followed VDDA down to where the detector no longer read it, while good, supply_ok and clr stayed put, so the delay never restarted.
     - A
     - Once done is high, a short NMOS on the follower's output helps hold done_n low, so the detector has hysteresis and a dip that the comparator doesn't see leaves done high. A dip that it sees clears dly through clr. The dip bench and the project's row reset_pulse: dips to 2.55 and 2.4 V of 2, 5, 10 and 20 us at the 15 corners with both loads, and rst_n, once asserted, low for at least 20 us.
     - ``reset_pulse/schematic`` in the sign-off of 8a1a432: at least 28.9 us (fs 27 C, 20 fF), 190 assertions over 30 runs. ``test_done_holds_on_the_follower``.
   * - X1
     - ``cusplib/sizing/study.py`` imported ``choose`` from ``report.py``, which imported ``BEST``, ``SAMPLE_SIGMA_MV`` and ``describe`` from ``study.py``.
     - C
     - The three live in ``space.py``.
     - ``test_report_does_not_import_the_study``

Reading of the repair
---------------------

The repaired plan (the changes above, and the harness, bench and latch forms that came with them) was given with the statement of work to a reader who had no part in it, as the rules ask of a change to the architecture. The reader worked from the plan alone, with two short ngspice decks of their own, and did not see the netlists or benches. Each finding is answered below by a run or a test in the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 34 4 28 30

   * - #
     - Finding
     - Sev.
     - Answer
     - Test or run that covers it
   * - R1
     - In a small deck of the reader's, ``alterparam`` and ``reset`` drew new mismatch values, so the trip bench's second run could be another sample, and a sample's trip could fall outside its slow sweep.
     - A
     - A run keeps its sample across ``alterparam`` and ``reset``, in signoff's runs and in the harness alike (both set the seed with ``.option seed`` in the deck's header). The second run's trips follow the first run's by the comparator's lag in every sample.
     - The calibration run on 40 seeds (a22c0d0): in every sample the slow sweep's falling trip lay 1.3 to 1.8 mV above the fast one and the rising trip 2.5 to 4.1 mV below, the comparator's lag, in signoff's runs and in the harness alike (seeds 1 to 3 gave the same trips to the last digit).
   * - R2
     - With the latch driven from relx, a short fall of good could lift hold past the pull-down's threshold without flipping relx, and rst_n would rise again with no delay.
     - A
     - The relx latch is gone, and with it the emptying of dly. Latches on relx or on done made a loop through the release path that could set itself while clr was low: in the study's runs they released at 1.66 V on a 10 ms power-up at ff 27 C and at 1.37 V at ss 125 C. A pulse from hold that cleared dly oscillated with the detector at ff 125 C. done now holds through a short NMOS on the follower's output, which needs dly up, and a fall of good clears dly through clr as before. A fall of good of a few tens of nanoseconds can still clear dly only part way: at fs 27 C a 2 us dip to 2.4 V gave a reset of 28.9 us against a delay of 55.7 us, which the row accepts and ``doc/supervisor.rst`` lists as open.
     - ``test_done_holds_on_the_follower``; reset_pulse, ramp_low and ramp_release at every corner in the sign-off of 8a1a432.
   * - R3
     - A release measure after every dip voids the run when a dip asserts nothing.
     - A
     - The dip bench measures a release only after a dip that took rst_n to 0.3 V, and requires only the 20 us dip to 2.4 V to assert.
     - ``benches/dip.sp``; reset_pulse at every corner and load.
   * - R4
     - While released, the detector drives done_n against the latch, a current the budget doesn't show.
     - C
     - The detector's pull-up is one unit of the output bias, and it drove done_n against the detector's NMOS before the hold path as well. iq is judged by the supply bench at every corner.
     - ``iq/schematic``: 3.74 uA at ss 125 C in the sign-off of 8a1a432, 3.38 uA for the first study's point, most of the rise from the bias units (12, 2, 1, 3 against 11, 1, 1, 2).
   * - R5
     - A deck that starts from an operating point at {vdd} can land on a dead reference or an unreleased latch and pass wrongly.
     - A
     - Every bench starts from VDDA = 0 V. The study decks that start at {vdd} (loop_block, offsets, settle_block) take their operating point from 2 ms of transient from an instant power-up (ngspice's optran), and the loop deck gives no phase margin unless rst_n is released. With Newton's method from zero, the loop deck found a dead reference or the unreleased latch at some points and corners.
     - ``studies/reference/loop_block.sp``, ``studies/sizing/offsets.sp`` and ``settle_block.sp``; every feasible trial of the study of record passed the loop deck released.
   * - R6
     - Loading each candidate breaks requirement 3's one model load per corner.
     - A
     - The study keeps its form and moves candidates by ``alterparam`` and ``reset``. Its second operating point came from the compensation written as one kit device with m. The form now keeps the compensation's cell instances, and its count changes the structure.
     - ``test_study_form_finds_the_plain_operating_point`` (a listed miss until this change), ``test_study_form_is_the_signed_off_circuit``
   * - R7
     - The trip bench's fast approach to 12 mV above the first trip can trip the comparator before the slow sweep.
     - A
     - The approach runs 0.6 V in 100 us, 150 times slower than the step bench's edge, and then rests 0.6 ms. A trip before 1 ms leaves no falling edge in the measure's window, so the run is void, not misread.
     - ``benches/trip.sp``; trip rows at every corner and sample.
   * - R8
     - Only the falling trip's sigma is predicted, and the rising trip's is 2.27/2.18 of it.
     - C
     - The choice runs the trip bench on the 40 seeds for the best trials and holds both sigmas to 21 mV.
     - The choice's samples in the study of record: 16.56 and 17.18 mV for trial 20.
   * - R9
     - The CI budget was measured before the second trip run and the dip bench.
     - B
     - The benches are timed again and ``.ci/run`` on two cores is in the closing note.
     - The timing and the ``.ci/run`` wall time on two cores in ``doc/supervisor.rst`` (Run time).

The reader found sound: clr emptying dly on dips that the comparator sees, the gap between the two slow sweeps, a 50 us release delay moving the rising trip by 0.1 mV at 2 mV/ms, the supply current within 6.3 of 8 uA, and the step grid.

Review of the reference's layout
--------------------------------

The reference's layout departs from the plan in three places: the block's wiring runs on m3 drops and m4 tracks above the cells instead of m1 and m2 with m3 supply straps, the bias bank was first a seven-letter common-centroid array of quarter-width fingers, and the reference is extracted with capacitance only (``doc/reference.rst``). A reviewer who had no part in the layout was given the statement of work, the layout's work item, the plan, the reference's note and the transistor-row note at 3eb7056, read no code, netlist or report, and made three short ngspice probes on the kit's models, which were not kept. The findings and what was done about each are below. Where a row rests on a run, the run now in the repository is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 32 30

   * - #
     - Finding
     - Sev.
     - Answer
     - Run or test
   * - RL1
     - The 60-degree loop limit does not close on the layout. The extracted reference alone had 54.2 to 56.2 degrees, and inside the block with the top cell's wiring about 49 to 52 degrees was estimated.
     - B
     - The block's schematic was run around the extracted reference: 56.1 to 58.8 degrees inside the block after the bank and floorplan changes of RL5, against 64.9 to 67.2 on the schematic. The sizes close on the extracted capacitances in the study of step 10. The margin is not a gating row, because no deck of the configurations can break the loop of an extracted netlist, and the pending list is locked.
     - ``studies/reference/extracted.sh`` (loop and loop_block at the 15 corners)
   * - RL2
     - The plan's 10 mV budget for Vref on a 0.9 V fall in 1 us is already missed (82 mV on the schematic), and the extracted reference was never run on that edge.
     - B
     - The step bench was run on the block's schematic around the extracted reference: 6.20 to 7.73 us (sf_m40), against 3.89 to 5.14 us on the schematic. Inside the row's 10 us, over the study's 6.67 us. Removing pbias's wiring capacitance alone brings 8.24 us back to 5.36 us at sf_m40, because pbias must follow VDDA down the edge. Stacking the rows on pbias took 13 fF off it.
     - ``studies/reference/extracted.sh`` (step at the 15 corners)
   * - RL3
     - The reference alone is larger than the block's stretch area (42882 um2 against 30000 um2, and a plan line of 15000 um2).
     - B
     - The bank as a row and the compensation in the existing bands took the cell to 36170 um2. The stack stays the library cell it was signed off as, which sets the width. The block's area row is a stretch row and stays unmet for the supervisor's layout issue to weigh.
     - ``cusp_reference.area_um2`` in ``signoff run signoff/cusplib.toml``
   * - RL4
     - The reference's ports lie on m4 tracks inside the cell, and its m3 and m4 cover the whole cell, so the top cell can't run straps across it or reach its ports from the edge.
     - C
     - Taken to the supervisor's layout issue: ports brought to the cell's edge facing their users, supply rails at the edge, and a keep-out over the reference.
     - none yet
   * - RL5
     - The bank's quarter-width fingers double its pads and buses, and the core's twelve units need no matching to the other branches.
     - C
     - Moving the core's units out as whole 2/4 devices was tried: their threshold differed from the diode's quarter fingers, the other branches' currents rose and the loop's crossover went from 22.8 to 53.7 kHz on the schematic, so it was reverted. The quarter fingers had also lowered the lockout threshold by 80 to 126 mV against the whole 2/8 reference. The bank is now one row of whole units for every branch (pbias from 330 to 118 fF of wiring, 54.2 to 58.2 degrees alone at ff_m40).
     - ``doc/reference.rst`` (Bias bank, Layout); ``test_bank_pairs_share_their_source_on_vdda``
   * - RL6
     - Nothing keeps full-swing nets off quiet ones, and no bench would see a second assertion after a release.
     - C
     - Taken to the supervisor's layout issue, where the switching nets are first wired. The reference holds no full-swing net but supply_ok and its inverter.
     - none yet
   * - RL7
     - Sign-off as described passes a swap of two branches of equal count in an array, the bench at three corners leaves out the lockout's worst corners, and the split of the PNP array under resistance extraction is unexplained.
     - C
     - The reference bench now also runs at the 15 corners outside CI: the lockout's least margin is 191.5 mV extracted against 199.9 on the schematic, both at fs_125. A swap of equal branches stays unseen by lvs and the checks. The PNP split was not explained, and the note says so.
     - ``studies/reference/extracted.sh`` (reference at the 15 corners)

The reviewer found sound: capacitance-only extraction for this cell's DC and loop figures (currents of 50 nA to 0.3 uA at nodes near 1 MOhm, and the strings' body capacitance in the kit's res_high_po model in both views), the cross-check that the extraction with its wiring removed gives the schematic's margin, the la to amp hand check, the need for an even number of array units a branch in a shared centroid, the area sum and the lvs count, the extracted run times, and mos_row's dummies, series nodes and refusals. Two figures of the reference's note were stale (the lockout copy's 16/9.25 and the series load's 347 um2) and are mended.
