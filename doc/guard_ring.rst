Guard rings
===========

``cusplib.primitives.guard_ring`` draws a closed rectangular ring around a box. A p-tap ring is tap under psdm and ties the substrate to its pin, vss. An n-well ring is tap under nsdm inside an n-well band and ties the well to its pin, vdd. Tap, li and m1 share one band 0.41 um wide, which is a 0.17 um licon with 0.12 um of tap on both sides (licon.7). The implant encloses the tap by 0.125 um (psd.5b, nsd.5b), and the n-well band is 0.84 um wide (nwell.1), which leaves 0.215 um of well outside the tap on both sides, over the 0.18 um of difftap.10.

Each side is drawn as one rectangle per layer, and the sides overlap at the corners. A licon and an mcon sit at every corner of the band's centre line, and each side between them is divided evenly, rounded to the 5 nm grid. Each side takes as many as keep 0.34 um between licons and 0.36 um between mcons (licon.2, ct.2) with 5 nm to spare for the rounding, and it stays under 0.5 um because even around an empty box a side of the centre line is 1.42 um long and takes three steps or more. The ring is therefore contacted from tap to m1 all the way round, every 0.5 um or closer.

The ring keeps 0.38 um (psd.2) between the box and its own implant band, or its n-well band for an n-well ring. A box that is the outline of a cell's implants then keeps psdm apart from psdm, and puts the p-tap 0.83 um from the poly of a resistor string, over poly.9 (0.48 um).

A ring that will lie under hvi, as the rings of the transistor arrays do, has mv taps. An mv n-tap needs 0.33 um of n-well around it (hvdifftap.19), so ``add_ring(..., thick_oxide=True)`` draws the n-well band 1.07 um wide, and the ring keeps its 0.38 um from the box to that wider band.

``guard_ring(kind, around)`` gives a ring alone, around an empty box of (width, height) in um or around the bounding box of a cell. ``add_ring(cell, kind, box)`` draws a ring into another primitive's cell, which is how the resistor string and the transistor arrays get theirs.

Cells
-----

============================  =====  =============  ===========  ===========
Cell                          Kind   Box (um)       Pin          Area (um2)
============================  =====  =============  ===========  ===========
cusp_ring_nwell_w5p00_h5p00   nwell  5.00 x 5.00    vdd (met1)   55.354
============================  =====  =============  ===========  ===========

The p-tap ring is in the library inside both resistor strings and both NMOS arrays, and the thick-oxide n-well ring inside both PMOS arrays. The n-well ring passes drc in both decks in ``signoff run signoff/cusplib.toml``. Its lvs stays open under the 'tool:' row ``cusplib:lvs:cusp_ring_nwell_w5p00_h5p00``, because signoff's lvs refuses a schematic with no device, and an n-well ring holds none (Magic extracts no n-well to substrate diode). The ring check stands in, since it checks each contact from the tap up to the m1 that carries the pin.

Layout check
------------

``guard_ring.check`` reads the built GDS and finds the ring as the largest piece of tap under the kind's implant, and for an n-well ring inside n-well. It fails when:

* there is no such piece, for example when the ring is drawn on diff or under the other implant;
* the ring is open, so that its inside reaches its outer edge (a gap of one 5 nm grid step is enough);
* a licon on the ring is not covered by the ring's tap and li, or an mcon not by li and m1;
* the licons or the mcons leave more than 0.5 um between neighbours along the centre line, or there are none;
* the m1 of the ring carries no label of its net;
* any poly, diff, rpm, poly resistor marker or other tap, or for a p-tap ring any n-well, reaches out of the ring's hole, even 5 nm into its band;
* the GDS is missing or unreadable, or has no such cell.
