"""5 V MOS capacitors: the gate over an inverted channel, with source, drain and body on one rail."""

import math
import numbers

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown, size_digits
from ..readback import Nets, bounds, load, merged, polygons, uncovered, where
from ..rules import (
    GRID,
    HVNTM_ENCLOSURE_OF_DIFF,
    IMPLANT_ENCLOSURE_OF_DIFF,
    LI_ENCLOSURE_OF_LICON,
    LICON_SIZE,
    LICON_SPACE,
    MCON_SIZE,
    MCON_SPACE,
    MET1_ENCLOSURE_OF_MCON,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    NPC_ENCLOSURE_OF_LICON,
    POLY_PAST_DIFF,
)
from . import guard_ring
from .mos_common import (
    BUS_WIDTH,
    DEVICES,
    LI_PAD_INSET,
    MET1_PAD_INSET,
    PAD_BOTTOM,
    PAD_LICON_INSET,
    PAD_MCON_INSET,
    PAD_TOP,
    POLY_TOP,
    STRIP,
    cut_column,
    cut_row,
    finger_size,
)

GATE = "g"

# The ring is the only tap, so the finger stops at 20 um, where its middle is under 10.9 um from the ring's tap
# (LU.2 and LU.3 ask under 15 um).
WIDEST = 20000

GATE_BUS_HEIGHT = max(BUS_WIDTH, PAD_TOP - PAD_BOTTOM + 2 * MET1_ENCLOSURE_OF_MCON)


def capacitor_name(device, width, length, count):
    """cusp_ncap_w10p00_l10p00_x5"""
    return f"cusp_{DEVICES[device].short[0]}cap_w{size_digits(width)}_l{size_digits(length)}_x{count}"


def finger_count(area_um2, width, length):
    """The fewest fingers of W x L (nm) that give at least area_um2 of gate."""
    if isinstance(area_um2, bool) or not isinstance(area_um2, numbers.Real) or not math.isfinite(area_um2) or area_um2 <= 0:
        raise LayoutError(f"area_um2 must be a positive number of um2, not {area_um2!r}")
    area = round(area_um2 * 1_000_000)
    return max(1, -(-area // (width * length)))


def mos_capacitor(device="nfet", area_um2=100.0, width_um=10.0, length_um=10.0, name=None):
    """Fingers of W x L in one row, as many as give area_um2 of gate, with every source and drain strip tied to the
    ring. The gate is the top plate. An nfet sits in a p-tap ring on vss, a pfet in its own n-well inside an n-well
    ring on vdd."""
    if device not in DEVICES:
        raise LayoutError(f"no MOS capacitor of device {device!r}; draw one of {', '.join(DEVICES)}")
    kind = DEVICES[device]
    width, length = finger_size(width_um, length_um)
    if width > WIDEST:
        raise LayoutError(f"W = {width_um} um is over {WIDEST / 1000:g} um, which keeps the middle of a finger near "
                          f"enough to the ring for LU.2 and LU.3")
    count = finger_count(area_um2, width, length)
    name = name or capacitor_name(device, width, length, count)

    cell = gdstk.Cell(name)
    pitch = length + STRIP
    row_length = (count + 1) * STRIP + count * length
    diff = (0, 0, row_length, width)
    add_box(cell, layers.DIFF, diff)

    # source and drain strips, tied to the ring once it is drawn
    for index in range(count + 1):
        middle = index * pitch + STRIP // 2
        cut_column(cell, layers.LICON, middle, 0, width, LICON_SIZE, LICON_SPACE, LI_ENCLOSURE_OF_LICON)
        add_box(cell, layers.LI, (middle - LICON_SIZE // 2, 0, middle + LICON_SIZE // 2, width))
        cut_column(cell, layers.MCON, middle, 0, width, MCON_SIZE, MCON_SPACE, MET1_ENCLOSURE_OF_MCON_ADJACENT)

    # gates and their pads
    for index in range(count):
        left = STRIP + index * pitch
        right = left + length
        add_box(cell, layers.POLY, (left, -POLY_PAST_DIFF, right, width + POLY_TOP))
        cut_row(cell, layers.LICON, left + PAD_LICON_INSET, right - PAD_LICON_INSET, width + PAD_BOTTOM, LICON_SIZE, LICON_SPACE)
        add_box(cell, layers.LI, (left + LI_PAD_INSET, width + PAD_BOTTOM, right - LI_PAD_INSET, width + PAD_TOP))
        cut_row(cell, layers.MCON, left + PAD_MCON_INSET, right - PAD_MCON_INSET, width + PAD_BOTTOM, MCON_SIZE, MCON_SPACE)
    add_box(cell, layers.NPC, (STRIP + PAD_LICON_INSET - NPC_ENCLOSURE_OF_LICON, width + PAD_BOTTOM - NPC_ENCLOSURE_OF_LICON,
                               row_length - STRIP - PAD_LICON_INSET + NPC_ENCLOSURE_OF_LICON,
                               width + PAD_TOP + NPC_ENCLOSURE_OF_LICON))

    # one m1 bus over every pad
    bus_bottom = width + PAD_BOTTOM - MET1_ENCLOSURE_OF_MCON
    bus = (STRIP + MET1_PAD_INSET, bus_bottom, row_length - STRIP - MET1_PAD_INSET, bus_bottom + GATE_BUS_HEIGHT)
    add_box(cell, layers.MET1, bus)
    gate_pin = add_pin(cell, GATE, layers.MET1, bus)

    # implant and mv marker, ring, well, and the strips' ties into the ring's m1
    add_box(cell, kind.implant, grown(diff, IMPLANT_ENCLOSURE_OF_DIFF))
    if device == "nfet":
        add_box(cell, layers.HVNTM, grown(diff, HVNTM_ENCLOSURE_OF_DIFF))
    (left, bottom), (right, top) = cell.bounding_box()
    content = _widened(tuple(round(value * 1000) for value in (left, bottom, right, top)), guard_ring.least_box(kind.ring, True))
    ring = guard_ring.add_ring(cell, kind.ring, content, thick_oxide=True)
    if device == "pfet":
        add_box(cell, layers.NWELL, grown(ring.centre, guard_ring.nwell_band(True) // 2))
    for index in range(count + 1):
        add_box(cell, layers.MET1, (index * pitch, ring.centre[1], index * pitch + STRIP, width))

    rail = kind.body
    size = f"w={width / 1000:g} l={length / 1000:g}"
    lines = [f"xc{number} {rail} {GATE} {rail} {rail} {kind.model} {size}" for number in range(1, count + 1)]
    spice = "\n".join([f"* {name}: generated by cusplib.primitives.mos_capacitor", f".subckt {name} {GATE} {rail}"]
                      + lines + [f".ends {name}", ""])
    return Cell(name, cell, [gate_pin, ring.pin], spice, check)


def _widened(box, least):
    """The box grown evenly on the grid to at least `least` a side, so that a small pfet's n-well ring keeps
    nwell.8 across its hole."""
    left, bottom, right, top = box
    grow_x = -(-max(0, least - (right - left)) // (2 * GRID)) * GRID
    grow_y = -(-max(0, least - (top - bottom)) // (2 * GRID)) * GRID
    return (left - grow_x, bottom - grow_y, right + grow_x, top + grow_y)


# Layout check

def check(gds_path, name):
    """Problems of a built capacitor, or an empty list. Raises nothing: an unreadable input is a problem."""
    cell, problems = load(gds_path, name)
    return problems or check_layout(cell, name)


def check_layout(cell, name):
    """The form from the implant over the diffusion, then its ring, the pfet's well, every gate on g and every
    source and drain strip on the ring's net."""
    diff = [piece for piece in merged(polygons(cell, layers.DIFF)) if piece.area() > 1e-7]
    if not diff:
        return [f"{name}: no diffusion drawn"]
    forms = [device for device, kind in DEVICES.items() if not uncovered(diff, polygons(cell, kind.implant))]
    if len(forms) != 1:
        return [f"{name}: the diffusion is neither all under nsdm 93/44 (nfet) nor all under psdm 94/20 (pfet)"]
    device = forms[0]
    kind = DEVICES[device]

    problems = guard_ring.check_layout(cell, name, kind.ring)
    if device == "pfet" and (outside := uncovered(diff, polygons(cell, layers.NWELL))):
        problems.append(f"{name}: the pfet diffusion near {where(outside)} is outside the n-well")

    nets = Nets(cell)
    gates = [piece for piece in merged(gdstk.boolean(diff, polygons(cell, layers.POLY), "and", precision=1e-3))
             if piece.area() > 1e-7]
    if not gates:
        return problems + [f"{name}: no gate drawn"]
    for box in sorted(bounds(piece) for piece in gates):
        net = nets.name(nets.piece_at("poly", ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)))
        if net != GATE:
            problems.append(f"{name}: the gate at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) is on "
                            f"{net or 'no named net'}, where every gate is on {GATE}")
    strips = sorted((bounds(piece), nets.name(("sd", index))) for index, piece in enumerate(nets.pieces["sd"]))
    for box, net in strips:
        if net != kind.body:
            problems.append(f"{name}: the source/drain strip at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) is on "
                            f"{net or 'no named net'}, where every strip is tied to {kind.body}")
    return problems
