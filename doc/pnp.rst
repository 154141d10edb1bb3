Vertical PNP array
==================

``cusplib.primitives.pnp`` draws nine units of the kit's fixed-size vertical PNP, sky130_fd_pr__pnp_05v5_W3p40L3p40, in a 3 x 3 array. The emitter is p+ diffusion in an n-well, the n-well is the base, and the p substrate is the collector. The centre unit is one device and the eight around it are the other, so the emitter areas are in a ratio of 1:8 and both devices have their centroid at the middle of the array. All bases are joined, and all collectors are the substrate, which a p-tap ring around the array ties to vss.

Unit
----

The emitter is 3.40 x 3.40 um of diff under psdm, which encloses it by 0.125 um (psd.5a). It is contacted all over by a 10 x 10 array of licons, with li and m1 covering the emitter, 9 x 9 mcons, and a row of ten vias under an m2 bar through its middle. The licons sit 0.085 um inside the emitter, which covers li.5 (0.08 um) and licon.5c (0.06 um).

The base ring is the library's n-well ring (``guard_ring.add_ring``) drawn around the emitter. Its tap band is 0.41 um wide and starts 0.595 um from the emitter, over the 0.27 um of difftap.3, and it is contacted from tap to m1 every 0.5 um or closer, as described in ``doc/guard_ring.rst``. The ring's own n-well band is replaced by one n-well rectangle that fills the unit out to the band's outer edge, 1.22 um around the emitter. The base is therefore 5.84 um a side. The kit's own layout of this device has a 5.17 um base, and its model scales the collector-base capacitance to that size, so our collector-base junction is about 28 % larger in area than the model assumes.

Each unit's n-well lies under the PNP marker (82/44, PNPID), drawn 0.4 um outside the well as Magic writes it. The marker is what makes a device of the unit. Magic reads n-well under it as its pnp layer, which is the base, and extracts sky130_fd_pr__pnp_05v5_W3p40L3p40 for p diffusion in pnp whose area lies between 11.55 and 11.57 um2. A 3.40 x 3.40 um emitter is 11.56 um2. Without the marker the well is an ordinary n-well and nothing is extracted. The kit's KLayout deck, as signoff runs it, defines the layer and uses it in no rule.

Array
-----

The units are placed on a 7.11 um pitch, which leaves 1.27 um between their wells (nwell.2a). A m1 strap 0.41 um wide crosses every gap between neighbouring base rings, so the nine bases are one net, b. The emitters are wired on m2:

* e8 runs along the top row, down both side columns, and along the bottom row as far as the middle unit, which reaches all eight outer emitters;
* e1 leaves the centre emitter to the right, turns down in the gap between the middle and right columns, and passes the open end of the bottom row to the bottom edge of the wells.

The m2 of e1 and e8 crosses only base straps, which are on m1. The p-tap collector ring is the library's thin-oxide p-tap ring around everything above, markers included. The cell is 22.94 x 22.94 um (526.24 um2).

Ports
-----

=====  =====  =============================================
Port   Layer  Description
=====  =====  =============================================
e1     met2   emitter of the centre unit
e8     met2   emitters of the eight outer units
b      met1   base, every n-well through its n-tap ring
vss    met1   collector, the p-tap ring and the substrate
=====  =====  =============================================

The subcircuit is ``.subckt cusp_pnp_w3p40_3x3 e1 e8 b vss``, with one kit instance per unit and no multiplier. The kit subcircuit's ports are collector, base and emitter, so the centre unit is ``xq1 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40`` and the outer units are ``xq2`` to ``xq9`` on e8. ``pnp(name)`` takes only a cell name, because the device is of one fixed size and the arrangement is fixed.

Sign-off
--------

In ``signoff run signoff/cusplib.toml`` the cell passes drc in both decks, lvs ("9 devices and 4 ports match") and pex ("26.02 fF and 99 resistors of wiring"), and the area above is from that run. Magic extracts nine devices, one for each emitter. These are the device lines of the extracted netlist (``build/extracted/cusp_pnp_w3p40_3x3.spice`` from ``signoff extract``), with Magic's node names shortened to their ports:

::

   X0 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
   X1 vss b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
   ...
   X8 vss b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

Every line carries its collector, base and emitter in the kit's order, and none has a parameter, since the fixed device's size is in its name. netgen's report (``netgen.out`` in the cell's folder under ``build/signoff/cusplib/cells``) compares 6 devices on each side: the 4 ports, one class holding the centre device (count 1), and one holding the eight outer devices in parallel (count 8). The netlists match uniquely.

lvs does not compare an emitter's area, because the device has no size parameter. A wrong size shows up as a different device instead. In a scratch copy of the build, not kept, the centre emitter was widened to 3.405 um, and Magic then extracted the generic sky130_fd_pr__pnp_05v5 for it, which ``signoff extract`` reported as a mismatch of device kinds on e1, b and vss.

Layout check
------------

``pnp.check`` reads the built GDS, runs the p-tap ring check of ``guard_ring`` on the collector ring, and then checks the units. An emitter is a piece of diff under psdm. The check fails when:

* an emitter is not a rectangle, or is not 3.40 x 3.40 um, or the cell has a number of emitters other than nine, or none;
* an emitter is not wholly in n-well under the PNP marker;
* no n-tap ring (tap under nsdm, in n-well) has bounds that hold an emitter, or the smallest one that does is open around it;
* a base ring is not on the net labelled b;
* no emitter holds the middle of the emitters' bounding box;
* the centroid of the eight outer emitters' centres is more than 0.625 nm from the centre emitter's centre in x or y;
* the centre emitter shares its net with an outer emitter, or is not on the net labelled e1, or an outer emitter is not on the net labelled e8;
* the collector ring is missing, open, short of contacts or unlabelled, or poly, diffusion, tap or n-well reaches out of it, as in ``doc/guard_ring.rst``;
* the GDS is missing or unreadable, or has no such cell.

The 0.625 nm is what one outer emitter drawn one 5 nm grid step out of place gives. No smaller offset other than zero can be drawn with emitters of the right size, and one this small is negligible next to the 7.11 um pitch, so we count it as equal to the grid. Two grid steps of one outer emitter fail, and so does one step of the centre emitter, which moves the centroid eight times as far. The check sums the outer centres' offsets instead of averaging them, so it compares whole nanometres and rounds nothing.

Nets are traced through diffusion, tap, li, m1 and m2 and their contacts, as in the transistor arrays. The check does not compare the wiring with the subcircuit, which lvs does.

``tests/test_pnp.py`` damages a freshly built cell and asserts each message. It removes an emitter at a corner, at the centre and at an edge, resizes an emitter to 5 nm under and over 3.40 um in either direction, notches one by 5 nm, joins the centre emitter to e8 on m2 and on m1, swaps the e1 and e8 labels, removes the e1 label, cuts off an outer emitter's vias, removes an emitter's psdm and a unit's marker, opens and removes the collector ring and a base ring, and removes two base straps. The middle of the array is tested on a spread-out cell of nine units whose middle column ends 5 nm past the middle (the centre emitter is found, and the uneven columns then fail the centroid) and 5 nm short of it (no emitter at the middle). An outer emitter at a corner and one at an edge are moved by 5 nm in x, in y and in both, which passes, and by 10 nm in x, in y, and by 10 and 5 nm in both orders, which fails. The centre emitter moved by 5 nm fails, and all nine emitters moved together by 10 nm pass. A resized centre emitter also fails the centroid, because its centre moves by half the change. A nested pair of n-tap rings, with either one of them cut, shows that the inner ring is the one judged. A missing GDS, a garbled one and one without the cell each fail with their own message.
