Transistor rows
===============

``cusplib.primitives.mos_row`` draws the transistors of the block that are not pairs, mirrors, strings, capacitors or PNPs: tap switches, inverters, the NAND, followers, clear switches and the series stacks of long PMOS. A row holds 5 V thick-oxide transistors of one type (sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5), placed left to right in the order given. Each transistor is its own device, named by the nets on its left diffusion, its gate and its right diffusion, so it can be wired as the schematic needs. A dummy stands at each end of the row, and the row sits inside the thick-oxide p-tap ring (NMOS, on vss) or n-well ring (PMOS, on vdd) from ``guard_ring.add_ring``.

For example, the library's logic row is given as::

   mos_row("nfet", [("vss", "a", "x", 0.42, 1.0),
                    ("x", "b", "y", 0.42, 4.0),
                    ("vss", "x", "y", 1.0, 0.5),
                    ("y", "c", "n1", 2.0, 0.5),
                    ("n1", "d", "vss", 2.0, 2.0)], name="cusp_nmos_row_logic_n5")

Shared strips and series stacks
-------------------------------

Two neighbours of equal W whose facing nets are equal share one diffusion strip, and neighbours that don't share get diffusions of their own. When the shared net is used nowhere else in the row, the strip is the inner node of a series stack. It is bare diffusion 0.21 um wide with no contact (the poly.2 space between the gates, as in mos_array's series fingers), it gets no bus and no pin, and the subcircuit carries it as a local net. Any other shared strip is contacted and on its net's bus. In the example, x between the first two devices is also the third device's gate, so it is contacted, and n1 between the last two is a series node. A series stack is written the same way. The reference's start-up stack is eleven 0.42 x 20 um PMOS from vdd to d on one gate g, with n1 to n10 between them.

A contacted strip is 0.29 um wide, a column of licons 0.06 um from either gate with li and an mcon column over them. Diffusions that don't share are 0.3 um apart. Magic holds diffusions under hvi to that (diff/tap.15a), where the KLayout deck asks 0.27 um (difftap.3). Every diffusion hangs from one top edge, so the gate pads are on one line and one npc bar covers them all. A row of unequal W is therefore ragged at the bottom. The implant and, for an NMOS row, hvntm are one rectangle over all the diffusions (0.125 um and 0.185 um past them), so diffusions of unequal W leave no notch of implant between them.

Gates
-----

Each gate's poly runs 0.13 um below its diffusion (poly.8) and up past the top edge to a pad on the gate's own poly. The pad's licons sit 0.235 um above the diffusion, as in mos_array, and at least 0.08 um in from the gate's edges, which is the li enclosure (li.5) and the poly enclosure across the gate (licon.8a). li and m1 cover the pad over the gate's whole length. One licon with its enclosures needs 0.33 um, so even the shortest gate, 0.5 um (hvpoly.13), takes its pad without a wider gate head. mos_array insets its pads from the gate edges so that the m1 that straps its dummies to the source strips can pass beside them, and that is why it stops at 0.79 um. A row ties its dummies to the ring instead, so nothing passes beside a pad. The longest gate is 20.2 um, where the kit's g5v0d10v5 models end, and W starts at 0.42 um (diff/tap.2).

Wiring
------

Every net with a pin has an m2 bus along the whole row, 0.32 um wide at a 0.6 um pitch, so a wire from the block can land anywhere on it. The buses of source and drain nets lie below the row and those of gate nets above it, in order of first appearance with the first net nearest the row. A strip's m1 runs down to its bus, and a gate's m1 column (0.32 um wide) runs up to its bus, each with a via at the crossing. A net that is both a source or drain and a gate has a bus on each side, joined by an m1 spine 0.6 um left of the row. Its pin is on the lower bus. The cell uses no metal above m2, because the block's own wiring runs on m3 and m4.

A terminal on the ring's net is tied to the ring in the cell, so the ring's net has one pin, on the ring's m1. The m1 of such a strip runs straight down to the ring and that of such a gate straight up, crossing the buses beneath them. The dummies are tied the same way.

Each dummy is a transistor on its own diffusion with its gate and both sides on the ring's net, at the W and L of the end device it stands beside. lvs drops it (signoff drops shorted dummies before netgen compares), so the layout check is its only guard.

Parameters
----------

============  ====  ======================================================  ==============
Parameter     Unit  Range                                                   Default
============  ====  ======================================================  ==============
device              ``nfet`` or ``pfet``                                    required
transistors         one or more (left, gate, right, width_um, length_um)    required
width_um      um    W of the gate, 0.42 or more, on the 5 nm grid
length_um     um    L of the gate, 0.5 to 20.2, on the 5 nm grid
name                a plain identifier                                      from the sizes
============  ====  ======================================================  ==============

Net names must be plain identifiers (letters, digits and _, not starting with a digit), and two names that differ only in case are refused, because SPICE reads them as one net. A transistor with all three terminals on the ring's net is refused, because lvs would drop it as a dummy. When every transistor has the same W and L, the name defaults to ``cusp_{nmos|pmos}_row_w{W}_l{L}_n{count}``, with ``_stack`` appended when every two neighbours share a series node, as in ``cusp_pmos_row_w0p42_l20p00_n11_stack``. A row of mixed sizes must be given a name. Every refusal is a ``LayoutError`` raised before anything is drawn.

Every net but the series nodes and the ring's gets a pin, so no net of the cell can be left open, and the generator has no open net to refuse. The layout check refuses a netlist whose local net ends at one transistor.

Magic's LU.2 and LU.3 ask for every diffusion to lie within 15 um of a tap, and the only tap is the ring above and below the row. The generator does not limit W for it, and drc judges it. The widest device of the schematic is 16.5 um.

Ports
-----

=========================  =====  ======================================================================
Port                       Layer  Description
=========================  =====  ======================================================================
each pinned net            met2   a source, drain or gate net other than a series node, on its bus
vss                        met1   p-tap ring and substrate of an NMOS row, every dummy
vdd                        met1   n-well ring and n-well of a PMOS row, every dummy
=========================  =====  ======================================================================

The subcircuit's ports are the pinned nets in order of first appearance, reading each transistor as left, gate, right, and then the ring's net. Each transistor is one line ``xN right gate left body``, numbered in row order, so the right diffusion is the kit device's drain and the left one its source. The two dummies follow as ``xdummy1`` (left) and ``xdummy2`` (right). The logic row reads::

   .subckt cusp_nmos_row_logic_n5 a x b y c d vss
   x1 x a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
   x2 y b x vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
   x3 y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
   x4 n1 c y vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
   x5 vss d n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
   xdummy1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
   xdummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
   .ends cusp_nmos_row_logic_n5

No line carries m=.

Cells
-----

=====================================  ===================================================  ================  ==========
Cell                                   Devices                                              Size (um)         Area (um2)
=====================================  ===================================================  ================  ==========
cusp_pmos_row_w0p42_l20p00_n11_stack   11 PMOS of 0.42 x 20 in series, one gate             267.59 x 5.26     1407.5
cusp_nmos_row_logic_n5                 NMOS of 0.42 x 1, 0.42 x 4, 1 x 0.5, 2 x 0.5, 2 x 2  18.905 x 9.14     172.79
=====================================  ===================================================  ================  ==========

In ``signoff run signoff/cusplib.toml --only drc,lvs`` both cells have no violation in either deck and match in lvs, and the areas above are from that run. signoff's lvs items read 13 and 7 devices, which are the device lines of the subcircuits, dummies included. netgen compares 14 devices for the stack (3 ports and 11 transistors) and 12 for the logic row (7 ports and 5 transistors), after the dummies are dropped (``netgen.out`` in each cell's folder under ``build/signoff/cusplib/cells``). It merges no transistors in series, so each gate of the stack is matched on its own, with the series nodes that Magic extracts as unnamed nets against the subcircuit's local nets.

Layout check
------------

``mos_row.check`` reads the built GDS and the cell's netlist from the ``spice`` folder next to the ``gds`` folder, runs the ring check of the ring that the netlist's devices need, and then its own. It traces nets through diffusion, poly, li, m1 and m2 and their contacts and vias, and names them by their labels. Each gate (poly over diffusion) gives its gate net, its W and L (the height and width of the gate), and the net on each side. A side on no named net is a series node and must lie between exactly two gates, which it joins into a chain. In the netlist, a net that is not a port joins the transistors on it in the same way. A chain is then counted by its end nets and its gates in order, each with its gate net, W and L, read from whichever end gives the smaller key, so a chain listed drain first or source first is the same chain. The check compares the chains of the two views, so a netlist in another order still matches, and a gate on another net, a side on another net, a series node contacted to a bus or a size 5 nm off is a chain that one view lacks. The dummies are chains of one gate on the ring's net, so their W and L are compared too. The check fails when:

* the first or last gate of the row is not a dummy with its gate and both sides on the ring's net;
* a chain, dummies included, is drawn a different number of times than the netlist lists it;
* a gate is not a rectangle, is on a net that no label names, or has no diffusion on one side;
* an unnamed strip ends at one gate, joins more than two, lies on both sides of one gate, or closes a loop;
* a local net of the netlist ends at one transistor, joins more than two sides, is a gate or body, is both sides of one transistor, or closes a loop;
* a transistor's body is not the ring's net, or the netlist mixes NMOS and PMOS;
* no gate is drawn at all;
* the GDS or the netlist is missing or unreadable, the netlist has no complete subcircuit of the cell, or a line in it is not a kit transistor with w= and l= in um.

W and L are compared exactly, to the nm. lvs through ``signoff`` compares them again within 1 %.

``tests/test_mos_row.py`` builds both library cells, which pass, and checks their subcircuits, buses and metal layers. It removes the dummy at each end of each cell, lists a dummy at the wrong size, deletes the ring and cuts it open, moves a gate's via to another bus, cuts a gate from its pad and across its diffusion, slots a gate, grows a gate by 5 nm in L and in W, removes the licons of a shared strip and of an end strip, and contacts the series node to the y bus. Each of these is caught with its exact message. It draws 0.42 um W, 0.5 um L and 20.2 um L, which pass, and refuses 0.415, 0.495 and 20.205 um with nothing drawn, as it refuses every other bad input. Sharing is tested both ways, with equal W, unequal W in either order and unequal nets, and with a shared net that is used elsewhere. Rows of unequal W in either order keep one top edge and give each dummy the size of its neighbour. The netlist tests swap drain and source on every line and reverse the lines (which passes), repeat a line, open a local net, make one a gate, put a body on another net, close a loop and mix the device types. The reader is fed a garbled file, a subcircuit with no end, a resistor, an unknown model, a line without l=, one with m= and a size with a unit.
