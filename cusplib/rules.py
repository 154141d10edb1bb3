"""SKY130 rule values in nm, each named after the rule of the kit's DRC decks it comes from."""

GRID = 5  # x.1b, every vertex on the 5 nm grid

# p+ poly resistor (sky130_fd_pr__res_high_po)
RESISTOR_MIN_WIDTH = 350  # P+ poly.1a
RESISTOR_TERMINAL = 80  # licon.8a, poly past a licon towards the body

# Magic reads the first 0.08 um of the marker at each end as terminal and holds the rest to P+ poly.1a,
# so the marker, which is the drawn L, must be 0.51 um or longer.
RESISTOR_MIN_LENGTH = RESISTOR_MIN_WIDTH + 2 * RESISTOR_TERMINAL

LICON_SLOT_WIDTH = 190  # licon.1b
LICON_SLOT_LENGTH = 2000  # licon.1c
LICON_SLOT_SPACE = 510  # licon.2c, between slots other than end to end, also between the slots of two resistors
POLY_ENCLOSURE_OF_SLOT = 60  # licon.8 asks 0.05; the resistor method keeps 0.06 on every side
LI_ENCLOSURE_OF_SLOT = 80  # li.5, on the two ends of each slot
MET1_HEAD_OVERHANG = 10  # m1 head is 0.01 um wider than li on each side, and 0.01 um longer at each end
NPC_ENCLOSURE_OF_POLY = 95  # rpm.5
RPM_MIN_WIDTH = 1270  # rpm.1a
RPM_ENCLOSURE_OF_POLY = 200  # rpm.3, held around all the poly, heads included
PSDM_ENCLOSURE_OF_RPM = 125  # rpm.4 asks 0.11 of the resistor poly; psdm is grown from rpm
PSDM_ENCLOSURE_OF_RESISTOR = 110  # rpm.4

# mcon
MCON_SIZE = 170  # ct.1
MCON_SPACE = 190  # ct.2
MET1_ENCLOSURE_OF_MCON = 30  # m1.4
MET1_ENCLOSURE_OF_MCON_ADJACENT = 60  # m1.5, on two adjacent sides
LI_ENCLOSURE_OF_MCON = 0  # ct.4, mcon covered by li

# resistor strings
POLY_SPACE = 210  # poly.2
LI_SPACE = 170  # li.3
MET1_SPACE = 140  # m1.2

# taps and rings
LICON_SIZE = 170  # licon.1
LICON_SPACE = 170  # licon.2
TAP_ENCLOSURE_OF_LICON = 120  # licon.7, kept on both sides of a ring
IMPLANT_ENCLOSURE_OF_TAP = 125  # psd.5b, nsd.5b
IMPLANT_SPACE = 380  # psd.2, nsd.2
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACE = 1270  # nwell.2a, also across the hole of an n-well ring
HV_NWELL_SPACE = 2000  # nwell.8, n-well under hvi
NWELL_ENCLOSURE_OF_TAP = 180  # difftap.10

# A ring carries a contact at least every 0.5 um along its centre line.
RING_CONTACT_PITCH = 500

# 5 V transistors (nfet_g5v0d10v5, pfet_g5v0d10v5), with everything around them under hvi
MOS_MIN_WIDTH = 420  # diff/tap.2
MOS_MIN_LENGTH = 500  # hvpoly.13
DIFF_PAST_GATE = 250  # poly.7
POLY_PAST_DIFF = 130  # poly.8
LICON_TO_GATE = 55  # licon.11
DIFF_ENCLOSURE_OF_LICON = 60  # licon.5c, 0.04 all round (licon.5a)
POLY_LICON_TO_DIFF = 235  # licon.9 and psd.5a, as Magic holds it towards p diffusion; licon.14 asks 0.19
POLY_ENCLOSURE_OF_LICON = 50  # licon.8, 0.08 on two opposite sides (licon.8a)
LI_ENCLOSURE_OF_LICON = 80  # li.5, on two opposite sides
NPC_ENCLOSURE_OF_LICON = 100  # licon.15
NPC_TO_DIFF_LICON = 90  # licon.4
IMPLANT_ENCLOSURE_OF_DIFF = 125  # nsd.5a, psd.5a
NWELL_ENCLOSURE_OF_MV_TAP = 330  # hvdifftap.19, n-tap under hvi
HVI_ENCLOSURE = 185  # hvdifftap.22 asks 0.18; Magic grows its own hvi 0.185
HVNTM_ENCLOSURE_OF_DIFF = 185  # hvntm.3
MV_DIFF_SPACE = 300  # diff/tap.15a as Magic holds diffusions under hvi; the KLayout deck asks 0.27 (difftap.3)

# via1 and m2
VIA_SIZE = 150  # via.1a
MET1_ENCLOSURE_OF_VIA = 55  # via.4a, 0.085 on two adjacent sides (via.5a)
MET2_ENCLOSURE_OF_VIA = 55  # m2.4, 0.085 on two adjacent sides (m2.5)
VIA_ENCLOSURE_ADJACENT = 85  # via.5a, m2.5
MET2_SPACE = 140  # m2.2

# vertical PNP (pnp_05v5_W3p40L3p40)
PNP_EMITTER = 3400  # the kit's fixed device; Magic extracts it from an emitter of 11.55 to 11.57 um2
PNP_MARKER_ENCLOSURE = 400  # Magic grows its pnp layer by 0.4 um into PNPID when it writes GDS
DIFF_TAP_SPACE = 270  # difftap.3
NWELL_ENCLOSURE_OF_PDIFF = 180  # difftap.8
VIA_SPACE = 170  # via.2

# via2, m3, via3 and m4, the block's wiring above the cells
VIA2_SIZE = 200  # via2.1a
MET2_ENCLOSURE_OF_VIA2 = 40  # via2.4
MET3_ENCLOSURE_OF_VIA2 = 65  # m3.4, 0.085 on two adjacent sides (via2.5)
VIA2_ENCLOSURE_ADJACENT = 85  # via2.5
MET3_WIDTH = 300  # m3.1
MET3_SPACE = 300  # m3.2
VIA3_SIZE = 200  # via3.1a
MET3_ENCLOSURE_OF_VIA3 = 60  # via3.4, 0.09 on two adjacent sides (via3.5)
VIA3_ENCLOSURE_ADJACENT = 90  # via3.5
MET4_ENCLOSURE_OF_VIA3 = 65  # m4.3
MET4_WIDTH = 300  # m4.1
MET4_SPACE = 300  # m4.2
WIDE_METAL = 3000  # m3.3cd and m4.5ab ask 0.4 um beside metal wider than this
