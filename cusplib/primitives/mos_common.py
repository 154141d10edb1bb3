"""Device table, strip and gate-pad geometry, and cut rows shared by the transistor arrays and the MOS capacitors."""

import dataclasses

from .. import layers
from ..cell import LayoutError, add_box, nanometres, on_grid
from ..rules import (
    DIFF_ENCLOSURE_OF_LICON,
    DIFF_PAST_GATE,
    LI_ENCLOSURE_OF_LICON,
    LI_SPACE,
    LICON_SIZE,
    LICON_TO_GATE,
    MET1_ENCLOSURE_OF_MCON,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    MET1_ENCLOSURE_OF_VIA,
    MET1_SPACE,
    MET2_ENCLOSURE_OF_VIA,
    MOS_MIN_LENGTH,
    MOS_MIN_WIDTH,
    NPC_ENCLOSURE_OF_LICON,
    NPC_TO_DIFF_LICON,
    POLY_ENCLOSURE_OF_LICON,
    POLY_LICON_TO_DIFF,
    VIA_ENCLOSURE_ADJACENT,
    VIA_SIZE,
)


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    implant: tuple
    ring: str
    body: str
    short: str


DEVICES = {
    "nfet": Device("sky130_fd_pr__nfet_g5v0d10v5", layers.NSDM, "ptap", "vss", "nmos"),
    "pfet": Device("sky130_fd_pr__pfet_g5v0d10v5", layers.PSDM, "nwell", "vdd", "pmos"),
}

# source and drain strips
STRIP = LICON_SIZE + 2 * DIFF_ENCLOSURE_OF_LICON
assert STRIP >= LICON_SIZE + 2 * LICON_TO_GATE and STRIP >= DIFF_PAST_GATE

# gate pads above the diffusion, inset from the gate edges so that the strips' li and m1 can rise past them
LI_PAD_INSET = (STRIP - LICON_SIZE) // 2 + LI_SPACE
MET1_PAD_INSET = LI_PAD_INSET - (MET1_ENCLOSURE_OF_MCON_ADJACENT - MET1_ENCLOSURE_OF_MCON)
assert MET1_PAD_INSET >= MET1_SPACE
PAD_LICON_INSET = LI_PAD_INSET + LI_ENCLOSURE_OF_LICON
PAD_MCON_INSET = MET1_PAD_INSET + MET1_ENCLOSURE_OF_MCON_ADJACENT
PAD_BOTTOM = POLY_LICON_TO_DIFF
PAD_TOP = PAD_BOTTOM + LICON_SIZE
POLY_TOP = PAD_TOP + POLY_ENCLOSURE_OF_LICON
assert PAD_BOTTOM - NPC_ENCLOSURE_OF_LICON + LI_ENCLOSURE_OF_LICON >= NPC_TO_DIFF_LICON
MIN_LENGTH = max(MOS_MIN_LENGTH, 2 * PAD_LICON_INSET + LICON_SIZE)

# The kit's g5v0d10v5 models bin L up to 20.2 um, and ngspice finds no model past that.
LONGEST = 20200

# m1 or m2 bus that lands a via1
BUS_WIDTH = VIA_SIZE + 2 * VIA_ENCLOSURE_ADJACENT
assert VIA_ENCLOSURE_ADJACENT >= max(MET1_ENCLOSURE_OF_VIA, MET2_ENCLOSURE_OF_VIA)


def finger_size(width_um, length_um):
    """W and L of one finger in nm, refusing what the rules, the gate pads or the kit's models can't take."""
    width, length = nanometres(width_um, "W"), nanometres(length_um, "L")
    if width < MOS_MIN_WIDTH:
        raise LayoutError(f"W = {width_um} um is under the {MOS_MIN_WIDTH / 1000} um of diff/tap.2")
    if length < MIN_LENGTH:
        raise LayoutError(f"L = {length_um} um is under the {MIN_LENGTH / 1000} um that a gate pad between the strips needs")
    if length > LONGEST:
        raise LayoutError(f"L = {length_um} um is over the {LONGEST / 1000:g} um that the kit's models cover")
    return width, length


def _centred(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = (high - low - size) // (size + space) + 1
    if count < 1:
        raise LayoutError(f"no room for a {size / 1000} um cut in {(high - low) / 1000} um")
    span = count * size + (count - 1) * space
    start = low + on_grid((high - low - span) // 2)
    return [start + step * (size + space) for step in range(count)]


def cut_column(cell, layer, middle, low, high, size, space, margin):
    for bottom in _centred(low + margin, high - margin, size, space):
        add_box(cell, layer, (middle - size // 2, bottom, middle + size // 2, bottom + size))


def cut_row(cell, layer, low, high, bottom, size, space):
    for left in _centred(low, high, size, space):
        add_box(cell, layer, (left, bottom, left + size, bottom + size))


def via1(cell, x, y):
    half = VIA_SIZE // 2
    add_box(cell, layers.VIA, (x - half, y - half, x + half, y + half))
