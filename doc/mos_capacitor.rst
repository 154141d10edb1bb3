MOS capacitors
==============

``cusplib.primitives.mos_capacitor`` makes a capacitor from 5 V thick-oxide transistors whose source, drain and body are all on one rail. The gate is the top plate, and the inverted channel under it is the bottom plate. The capacitor comes in two forms:

* ``nfet``: sky130_fd_pr__nfet_g5v0d10v5 fingers in a p-tap ring, with every source and drain strip and the substrate on vss. The supervisor uses it for its release delay.
* ``pfet``: sky130_fd_pr__pfet_g5v0d10v5 fingers in their own n-well, inside the thick-oxide n-well ring, with every strip and the well on vdd (VDDA). The output stage uses it for its coupling capacitors.

The NMOS form reaches its full value only with the gate well above vss, and the PMOS form only with the gate well below vdd. The table under Capacitance shows how much is left at lower drive.

Layout
------

The fingers stand in one row, and the strips and gate pads are drawn with the same geometry as in ``mos_array`` (see Transistor arrays), which both primitives take from ``cusplib.primitives.mos_common``. Each strip is 0.29 um wide and carries columns of licons, li and mcons, and each gate has a row of poly licons 0.235 um above the diffusion, under one npc bar for the row. Nothing here needs matching, so there are no dummy gates. Each strip's m1 runs straight down into the m1 of the ring, which ties it to the rail. A single m1 bus, 0.32 um high, joins the gate pads above the row and carries the g pin. It is high enough for a via1 from the level above.

As in ``mos_array``, hvi covers the whole cell. The NMOS diffusion has hvntm 0.185 um around it, and the PMOS n-well is one rectangle out to the outer edge of the ring's well band. A PMOS row with W under 0.585 um is less than 1.24 um high, pads and bus included. Its ring is drawn around a box grown evenly to at least 1.24 um, so that the hole in the ring's n-well keeps the 2.0 um of nwell.8.

The generator draws the fewest fingers of W x L that give at least ``area_um2`` of gate. The name carries the form, W, L and the finger count, as in ``cusp_ncap_w20p00_l12p60_x2``. Wide, long fingers give more capacitance per um2 of cell, because every finger brings a 0.29 um strip beside it and about 0.5 um of pads and bus above it, whatever its size.

Parameters
----------

==========  ====  =====================================================  =============
Parameter   Unit  Range                                                  Default
==========  ====  =====================================================  =============
device            ``nfet`` or ``pfet``                                   ``nfet``
area_um2    um2   gate area, more than 0                                 100
width_um    um    W of each finger, 0.42 to 20, on the 5 nm grid         10
length_um   um    L of each finger, 0.79 to 20.2, on the 5 nm grid       10
name              any cell name                                          from the sizes
==========  ====  =====================================================  =============

Anything outside these ranges is refused with a ``LayoutError`` that names the limit. W stops at 20 um because the ring is the only tap. At 20 um, the middle of a finger is 10.7 um (NMOS) or 10.8 um (PMOS) from the ring's tap, under the 15 um of Magic's LU.2 and LU.3. L stops at 20.2 um, where the last L bin of the kit's g5v0d10v5 models ends. ngspice finds no model for an L of 20.205 um. The shortest L, 0.79 um, is the one that ``mos_array`` needs for a gate pad.

Ports
-----

=====  =====  ================================================================
Port   Layer  Description
=====  =====  ================================================================
g      met1   top plate, every gate, on the bus above the row
vss    met1   ``nfet`` form: bottom plate, every strip, p-tap ring and substrate
vdd    met1   ``pfet`` form: bottom plate, every strip, n-well ring and n-well
=====  =====  ================================================================

The subcircuit is ``.subckt NAME g vss`` or ``.subckt NAME g vdd``, with one kit device for each finger and no ``m``. For example, ``xc1 vss g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=12.6``.

Capacitance
-----------

We worked out the gate area from the kit's oxide capacitance, epsrox eps0 / toxe. With toxe = 11.6 nm for the nfet and 11.75 nm for the pfet, this gives 2.977 fF/um2 and 2.939 fF/um2. So 1.5 pF needs 504 um2 of NMOS gate, and 200 fF needs 68.05 um2 of PMOS gate. The library cells are two fingers of 20 x 12.6 um (504 um2) and one finger of 8.25 x 8.25 um (68.06 um2).

The study in ``studies/mos_capacitor`` checks this with ngspice. Its ``run.sh`` puts each cell's subcircuit on an AC source at 1 kHz, tt, 27 C, and takes the capacitance from the imaginary part of the gate current. It runs once on the subcircuits from ``build/spice`` and once on signoff's extracted netlists. The NMOS gate is stepped up from vss, and the PMOS gate is stepped down from vdd, which is held at 3.3 V. One run of ``run.sh`` gave:

===========  ==============  ==============  ==============  ==============
Drive (V)    NMOS, fF        NMOS extracted  PMOS, fF        PMOS extracted
===========  ==============  ==============  ==============  ==============
0            656.5           672.7           88.8            93.3
0.5          1135.8          1152.0          66.4            70.9
1            1414.3          1430.5          110.1           114.6
1.5          1441.2          1457.4          176.7           181.2
2            1453.0          1469.3          189.7           194.2
2.5          1460.7          1477.0          192.6           197.1
3            1466.3          1482.5          194.0           198.5
3.3          1469.0          1485.2          194.6           199.1
===========  ==============  ==============  ==============  ==============

The drive is V(g) - V(vss) for the NMOS cell and V(vdd) - V(g) for the PMOS cell. The row at 3.3 V is the capacitance in inversion, with the NMOS gate at 3.3 V and the PMOS gate at 0 V. Per um2 of gate, the model gives 2.915 fF/um2 (NMOS) and 2.859 fF/um2 (PMOS) in inversion, which is 2.1 % and 2.7 % under the oxide capacitance. The extracted netlists add 16.2 fF and 4.5 fF of wiring between g and the rail.

Per um2 of cell (signoff's area figure), the NMOS cell gives 2.24 fF/um2 and the PMOS cell 1.38 fF/um2. The ring takes a larger share of the smaller cell.

Cells
-----

============================  =====  =====================  =========  =================  ===========
Cell                          Form   Fingers of W x L (um)  Gate um2   C at 3.3 V (fF)    Area (um2)
============================  =====  =====================  =========  =================  ===========
cusp_ncap_w20p00_l12p60_x2    nfet   2 of 20 x 12.6         504        1469.0             656.14
cusp_pcap_w8p25_l8p25_x1      pfet   1 of 8.25 x 8.25       68.06      194.6              141.42
============================  =====  =====================  =========  =================  ===========

The NMOS cell sits at the widest W, so signoff's drc holds the latch-up limit in CI. In ``signoff run signoff/cusplib.toml --only drc,lvs,pex``, both cells pass drc in both decks, lvs and pex, and the areas above are from that run. pex reports 16.23 fF of wiring for the NMOS cell and 23.3 fF for the PMOS cell. Of the PMOS figure, 18.8 fF lies between vdd and the substrate under the n-well, which Magic leaves on a node of its own (``untied_substrate``) for the level above to tie.

signoff's lvs reads two devices and two ports for the NMOS cell and one device and two ports for the PMOS cell. Magic extracts one transistor for each finger, at the drawn W and L, with drain, source and body on the rail. signoff merges parallel devices before netgen, so netgen's report (``netgen.out`` in each cell's folder under ``build/signoff/cusplib/cells``) shows, for each cell, one transistor and the two port devices, three devices and two nets in all. For the NMOS cell, that one transistor is the two fingers together. netgen compares the wiring, with the device classes and ports renamed, and signoff compares the sizes itself, within 1 % (``signoff help drawn``).

A scratch run of drc and lvs through signoff, which was not kept, drew both forms at the limits of the ranges above. The cells were 0.42 x 0.79 um with one and with 20 fingers, 20 x 20.2 um with three fingers, and a PMOS of two 1.24 x 1 um fingers. All of them passed drc in both decks and lvs.

Layout check
------------

``mos_capacitor.check`` reads the built GDS alone. It takes the form from the implant over the diffusion, runs the ring check of that form's ring, and then traces nets through diffusion, poly, li, m1 and m2 as ``mos_array.check`` does. It fails when:

* a source or drain strip is not on the rail (vss or vdd), for example when its m1 or its licons to the ring are gone;
* the ring is missing or open, or fails any other item of the ring check (see Guard rings);
* a PMOS diffusion lies outside n-well, for example when the well under the fingers is gone and only the ring's band is left;
* a gate is not on g;
* there is no diffusion, the diffusion is not all under one of nsdm and psdm, or no gate is drawn;
* the GDS is missing or unreadable, or has no such cell.

The check does not read the netlist, and it does not compare the drawn W, L or finger count with it. lvs does that through ``signoff``.

``tests/test_mos_capacitor.py`` edits a copy of the built GDS for each fault. It removes the tie of the first and the last strip in both forms, and the licons of one strip. It removes the ring's tap and cuts one side of it by 5 nm, removes the PMOS well under the fingers and then all n-well, and shorts the g bus to the ring. It also removes the diffusion, its implant, every gate and the g label, and puts the NMOS diffusion under both implants. Every refused size has its exact message, with a case just past each limit and one on it. The missing, garbled, truncated and wrong-cell GDS each have a test.
