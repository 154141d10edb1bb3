Guard rings
===========

``cusplib.primitives.guard_ring`` draws a closed rectangular ring around a box. A p-tap ring is tap under psdm and ties the substrate to its pin, vss. An n-well ring is tap under nsdm inside an n-well band and ties the well to its pin, vdd. Tap, li and m1 share one band 0.41 um wide, which is a 0.17 um licon with 0.12 um of tap on both sides (licon.7). The implant encloses the tap by 0.125 um (psd.5b, nsd.5b), and the n-well band is 0.84 um wide (nwell.1), which leaves 0.215 um of well outside the tap on both sides, over the 0.18 um of difftap.10.

Each side is drawn as one rectangle per layer, and the sides overlap at the corners. A licon and an mcon sit at every corner of the band's centre line, and each side between them is divided evenly, rounded to the 5 nm grid. Each side takes as many as keep 0.34 um between licons and 0.36 um between mcons (licon.2, ct.2) with 5 nm to spare for the rounding, and it stays under 0.5 um because even around an empty box a side of the centre line is 1.42 um long and takes three steps or more. The ring is therefore contacted from tap to m1 all the way round, every 0.5 um or closer.

The ring keeps 0.38 um (psd.2) between the box and its own implant band, or its n-well band for an n-well ring. A box that is the outline of a cell's implants then keeps psdm apart from psdm, and puts the p-tap 0.83 um from the poly of a resistor string, over poly.9 (0.48 um).

Thick-oxide form
----------------

Each ring comes in two forms. The thin-oxide form is drawn as above. The thick-oxide form goes around 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and lies under hvi, so its taps are mv taps. An mv n-tap needs 0.33 um of n-well around it (hvdifftap.19), so the n-well band is 1.07 um wide, and the ring keeps its 0.38 um from the box to that wider band. hvi covers the ring and its hole, out to the n-well band's outer edge for an n-well ring and 0.185 um past the tap for a p-tap ring. ``guard_ring(kind, around, thick_oxide=True)`` draws it alone, and the cell name carries ``_hv`` (``cusp_ring_nwell_hv_w1p24_h1p24``). ``add_ring(cell, kind, box, thick_oxide=True)`` draws it into an array.

Which ring goes around what was found by drawing each mirror of the library inside each ring with ``guard_ring(kind, around=mirror)`` and running both decks on it (probe ring_around of ``studies/limit_probes``):

==========================================  ======================  ==============================================
Content                                     p-tap ring              n-well ring
==========================================  ======================  ==============================================
resistors and other thin-oxide devices      thin-oxide              thin-oxide
5 V NMOS (an NMOS array, under hvi)         either form             thick-oxide; the thin form fails hvi.5
5 V PMOS in its own n-well (a PMOS array)   either form             none; the array's own thick-oxide ring ties
                                                                    its well
==========================================  ======================  ==============================================

An n-well ring around a cell that has n-well of its own ends 0.38 um from that well, under nwell.2a (1.27 um) in both decks and nwell.8 (2.0 um between n-wells under hvi) in Magic's, whichever form it takes. ``guard_ring`` refuses that, and a thin-oxide n-well ring around a cell under hvi, with a ``LayoutError`` that says what to draw instead.

Smallest box
------------

The hole of an n-well ring is the box and 0.38 um on each side. It must keep nwell.2a (1.27 um) in the thin-oxide form and nwell.8 (2.0 um) in the thick-oxide form, so the smallest box is 0.51 um a side for the thin form and 1.24 um for the thick form. A narrower box is refused with a ``LayoutError`` that names the rule and the smallest box, in ``guard_ring`` and in ``add_ring`` alike. Probe ring_box of ``studies/limit_probes`` shows both decks flagging nwell.2a at 0.505 um and 0.50 um and passing 0.51 um, and Magic flagging nwell.8 at 1.235 um and passing 1.24 um, which KLayout's deck does not check. A p-tap ring has no such limit.

Use
---

``guard_ring(kind, around)`` gives a ring alone, around an empty box of (width, height) in um or around the bounding box of a cell. ``add_ring(cell, kind, box)`` draws a ring into another primitive's cell, which is how the resistor string and the transistor arrays get theirs.

Cells
-----

=================================  =====  ==========  =============  ===========  ===========
Cell                               Kind   Form        Box (um)       Pin          Area (um2)
=================================  =====  ==========  =============  ===========  ===========
cusp_ring_nwell_w5p00_h5p00        nwell  thin        5.00 x 5.00    vdd (met1)   55.354
cusp_ring_nwell_w0p51_h0p51        nwell  thin        0.51 x 0.51    vdd (met1)   8.7025
cusp_ring_nwell_hv_w1p24_h1p24     nwell  thick       1.24 x 1.24    vdd (met1)   17.14
=================================  =====  ==========  =============  ===========  ===========

The two smaller rings sit at the smallest box of their form, so that signoff's drc holds nwell.2a and nwell.8 at the limit in CI. The p-tap ring is in the library inside both resistor strings (thin) and both NMOS arrays (thick), and the thick-oxide n-well ring inside both PMOS arrays. In ``signoff run signoff/cusplib.toml`` all three ring cells pass drc in both decks, and the areas above are from that run. Their lvs stays open under a 'tool:' row each (``cusplib:lvs:cusp_ring_nwell_w5p00_h5p00`` and the two like it), because signoff's lvs refuses a schematic with no device, and an n-well ring holds none (Magic extracts no n-well to substrate diode). The ring check stands in, since it checks each contact from the tap up to the m1 that carries the pin.

Layout check
------------

``guard_ring.check`` reads the built GDS and finds the ring as the largest piece of tap under the kind's implant, and for an n-well ring inside n-well. It fails when:

* there is no such piece, for example when the ring is drawn on diff or under the other implant, or the largest piece closes in nothing (a bar such as an array's tie row, when the ring itself is gone);
* the ring is open, so that its inside reaches its outer edge (a gap of one 5 nm grid step is enough);
* a licon on the ring is not covered by the ring's tap and li, or an mcon not by li and m1;
* the licons or the mcons leave more than 0.5 um between neighbours along the centre line, or there are none;
* the m1 of the ring carries no label of its net;
* any poly, diff, rpm, poly resistor marker or other tap, or for a p-tap ring any n-well, reaches out of the ring's hole, even 5 nm into its band;
* the GDS is missing or unreadable, or has no such cell.

The check takes the ring as drawn and does not know which form the content needs. A thin-oxide n-well ring around 5 V devices passes it, and only drc finds it, which is why ``guard_ring`` refuses to draw one.
