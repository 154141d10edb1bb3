Vertical PNP array
==================

``cusplib.primitives.pnp`` draws units of the kit's fixed-size vertical PNP, sky130_fd_pr__pnp_05v5_W3p40L3p40, in a square array of 3 x 3 or 5 x 5. The emitter is p+ diffusion in an n-well, the n-well is the base, and the p substrate is the collector. The centre unit is one device and all the others around it are the second, so the emitter areas are in a ratio of 1:8 (3 x 3) or 1:24 (5 x 5), and both devices have their centroid at the middle of the array. All bases are joined, and all collectors are the substrate, which a p-tap ring around the array ties to vss.

Unit
----

The emitter is 3.40 x 3.40 um of diff under psdm, which encloses it by 0.125 um (psd.5a). It is contacted all over by a 10 x 10 array of licons, with li and m1 covering the emitter, 9 x 9 mcons, and a row of ten vias under an m2 bar through its middle. The licons sit 0.085 um inside the emitter, which covers li.5 (0.08 um) and licon.5c (0.06 um).

The base ring is the library's n-well ring (``guard_ring.add_ring``) drawn around the emitter. Its tap band is 0.41 um wide and starts 0.595 um from the emitter, over the 0.27 um of difftap.3, and it is contacted from tap to m1 every 0.5 um or closer, as described in ``doc/guard_ring.rst``. The ring's own n-well band is replaced by one n-well rectangle that fills the unit out to the band's outer edge, 1.22 um around the emitter. The base is therefore 5.84 um a side. The kit's own layout of this device has a 5.17 um base, and its model scales the collector-base capacitance to that size, so our collector-base junction is about 28 % larger in area than the model assumes.

Each unit's n-well lies under the PNP marker (82/44, PNPID), drawn 0.4 um outside the well as Magic writes it. The marker is what makes a device of the unit. Magic reads n-well under it as its pnp layer, which is the base, and extracts sky130_fd_pr__pnp_05v5_W3p40L3p40 for p diffusion in pnp whose area lies between 11.55 and 11.57 um2. A 3.40 x 3.40 um emitter is 11.56 um2. Without the marker the well is an ordinary n-well and nothing is extracted. The kit's KLayout deck, as signoff runs it, defines the layer and uses it in no rule.

Array
-----

The units are placed on a 7.11 um pitch, which leaves 1.27 um between their wells (nwell.2a). A m1 strap 0.41 um wide crosses every gap between neighbouring base rings, so all bases are one net, b. The emitters are wired on m2, where the outer net is e8 (3 x 3) or e24 (5 x 5):

* the outer net runs along the top row and down the whole height of every column except the middle one;
* every other unit of the middle column, above or below the centre, is joined by a bar to its left neighbour only;
* e1 leaves the centre emitter to the right, turns down in the gap between the middle column and the one on its right, and passes the open ends of the rows below to the bottom edge of the wells.

In the 3 x 3 the middle column has only its top and bottom units besides the centre, so the outer net is the top row, both side columns and the bottom row as far as the middle unit. Below the centre row nothing of the outer net enters the gap that e1 runs down, so the m2 of the two nets never meets, and both cross only base straps, which are on m1. The 5 x 5 looks like this on m2 (``|`` and ``-`` are the outer net, ``:`` is e1, ``o`` is an outer unit and ``C`` the centre unit):

::

   o---o---o---o---o
   |   |       |   |
   o   o---o   o   o
   |   |       |   |
   o   o   C:: o   o
   |   |     : |   |
   o   o---o : o   o
   |   |     : |   |
   o   o---o : o   o
             :

The p-tap collector ring is the library's thin-oxide p-tap ring around everything above, markers included.

=============================  ===============  ===========
Cell                           Size (um)        Area (um2)
=============================  ===============  ===========
cusp_pnp_w3p40_3x3             22.94 x 22.94    526.24
cusp_pnp_w3p40_5x5             37.16 x 37.16    1380.87
=============================  ===============  ===========

Parameters
----------

=========  =====================  ===============================================
Parameter  Range                  Default
=========  =====================  ===============================================
side       3 or 5 (units a side)  3
name       any cell name          cusp_pnp_w3p40_3x3 or cusp_pnp_w3p40_5x5
=========  =====================  ===============================================

Any other side raises ``LayoutError`` before anything is drawn. The device is of one fixed size, so the side is the only choice.

Ports
-----

==========  =====  =============================================
Port        Layer  Description
==========  =====  =============================================
e1          met2   emitter of the centre unit
e8 or e24   met2   emitters of the 8 or 24 outer units
b           met1   base, every n-well through its n-tap ring
vss         met1   collector, the p-tap ring and the substrate
==========  =====  =============================================

The subcircuits are ``.subckt cusp_pnp_w3p40_3x3 e1 e8 b vss`` and ``.subckt cusp_pnp_w3p40_5x5 e1 e24 b vss``, with one kit instance per unit and no multiplier. The kit subcircuit's ports are collector, base and emitter, so the centre unit is ``xq1 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40`` and the outer units are ``xq2`` to ``xq9`` on e8, or ``xq2`` to ``xq25`` on e24.

Sign-off
--------

In ``signoff run signoff/cusplib.toml`` both cells pass drc in both decks, lvs ("9 devices and 4 ports match", "25 devices and 4 ports match") and pex ("26.02 fF and 99 resistors of wiring" for the 3 x 3, "70.21 fF and 498 resistors" for the 5 x 5), and the areas above are from that run. Magic extracts one device for each emitter. These are the device lines of the extracted netlist (``build/extracted/cusp_pnp_w3p40_3x3.spice`` from ``signoff extract``), with Magic's node names shortened to their ports:

::

   X0 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
   X1 vss b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
   ...
   X8 vss b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

Every line carries its collector, base and emitter in the kit's order, and none has a parameter, since the fixed device's size is in its name. netgen's report (``netgen.out`` in the cell's folder under ``build/signoff/cusplib/cells``) compares 6 devices on each side: the 4 ports, one class holding the centre device (count 1), and one holding the outer devices in parallel (count 8 or 24). The netlists match uniquely for both cells.

lvs does not compare an emitter's area, because the device has no size parameter. A wrong size shows up as a different device instead. In a scratch copy of the build, not kept, the centre emitter was widened to 3.405 um, and Magic then extracted the generic sky130_fd_pr__pnp_05v5 for it, which ``signoff extract`` reported as a mismatch of device kinds on e1, b and vss.

Layout check
------------

``pnp.check`` reads the built GDS and the netlist beside it (``GDS/../../spice/CELL.spice``, as the build writes them), runs the p-tap ring check of ``guard_ring`` on the collector ring, and then checks the units. The netlist gives the side. Its subcircuit must have the ports ``e1 e8 b vss`` or ``e1 e24 b vss``, and its unit lines must be exactly those that ``pnp`` writes for that side, so a netlist of another size or a hand-edited one fails before the layout is looked at. An emitter is a piece of diff under psdm. The check fails when:

* the netlist is missing, unreadable, has no complete subcircuit of the cell's name, or differs from the array's as above;
* an emitter is not a rectangle, or is not 3.40 x 3.40 um, or the cell has a number of emitters other than the netlist's 9 or 25, or none;
* an emitter is not wholly in n-well under the PNP marker;
* no n-tap ring (tap under nsdm, in n-well) has bounds that hold an emitter, or the smallest one that does is open around it;
* a base ring is not on the net labelled b;
* no emitter holds the middle of the emitters' bounding box;
* the centroid of the outer emitters' centres is further from the centre emitter's centre in x or y than one outer emitter one grid step off gives (0.625 nm for 8 outer emitters, 0.208 nm for 24);
* the centre emitter shares its net with an outer emitter, or is not on the net labelled e1, or an outer emitter is not on the net labelled e8 (3 x 3) or e24 (5 x 5);
* the collector ring is missing, open, short of contacts or unlabelled, or poly, diffusion, tap or n-well reaches out of it, as in ``doc/guard_ring.rst``;
* the GDS is missing or unreadable, or has no such cell.

The 0.625 nm is what one of eight outer emitters drawn one 5 nm grid step out of place gives. No smaller offset other than zero can be drawn with emitters of the right size, and one this small is negligible next to the 7.11 um pitch, so we count it as equal to the grid. Two grid steps of one outer emitter fail, and so does one step of the centre emitter, which moves the centroid eight (or 24) times as far. The check sums the outer centres' offsets instead of averaging them, so it compares whole nanometres and rounds nothing.

Nets are traced through diffusion, tap, li, m1 and m2 and their contacts, as in the transistor arrays. The check does not compare the wiring with the subcircuit, which lvs does.

``tests/test_pnp.py`` damages a freshly built cell of either side and asserts each message. It removes an emitter at a corner, at the centre, in the ring around the centre and at an edge, resizes an emitter to 5 nm under and over 3.40 um in either direction, notches one by 5 nm, joins the centre emitter to the outer net on m2 and on m1, swaps the e1 and outer labels, removes the e1 label, cuts off a corner emitter's vias and the join of a middle-column unit to its left neighbour, removes an emitter's psdm and a unit's marker, opens and removes the collector ring and a base ring, and removes two base straps. The middle of the array is tested on a spread-out cell of nine units whose middle column ends 5 nm past the middle (the centre emitter is found, and the uneven columns then fail the centroid) and 5 nm short of it (no emitter at the middle). An outer emitter at a corner and one next to the centre (3 x 3 at the edge) are moved by 5 nm in x, in y and in both, which passes, and by 10 nm in x, in y, and by 10 and 5 nm in both orders, which fails. The centre emitter moved by 5 nm fails, and all emitters moved together by 10 nm pass. A resized centre emitter also fails the centroid, because its centre moves by half the change. A nested pair of n-tap rings, with either one of them cut, shows that the inner ring is the one judged. The netlist of the other side, ports of a 7 x 7, swapped ports, a unit missing or added, a unit moved to e1, an ``m=1``, a subcircuit without ``.ends`` or of another name, an empty, a garbled and a missing netlist each fail, and so do a missing GDS, a garbled one and one without the cell. A digest of the 3 x 3's polygons, labels and netlist, taken before the 5 x 5 was added, holds the signed-off cell unchanged.
