"""Resistor strings: equal res_high_po segments side by side, a dummy at each end, inside a p-tap ring."""

import numbers

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, nanometres, size_digits
from ..readback import boxes, labels, load, merged, overlaps
from ..rules import (
    LI_SPACE,
    LICON_SLOT_LENGTH,
    LICON_SLOT_SPACE,
    LICON_SLOT_WIDTH,
    MET1_HEAD_OVERHANG,
    MET1_SPACE,
    POLY_SPACE,
)
from . import guard_ring, poly_resistor
from .poly_resistor import (
    DEFAULT_LENGTH_UM,
    DEVICE,
    HEAD_LENGTH,
    POLY_ENCLOSURE_OF_SLOT,
    add_body,
    add_head,
    add_implants,
    body_size,
    head_boxes,
    head_slot_lows,
    slot_columns,
    span,
)


def least_pitch(width):
    """Smallest stripe pitch (nm) at this W: poly.2, li.3, m1.2 between heads, and licon.2c between their slots."""
    columns, offset = slot_columns(width)
    right = width - offset - span(columns, LICON_SLOT_WIDTH, LICON_SLOT_SPACE)
    gap = max(POLY_SPACE, LI_SPACE, MET1_SPACE + 2 * MET1_HEAD_OVERHANG, LICON_SLOT_SPACE - offset - right)
    return width + gap


def string_name(width, length, segments, stripes, taps, pitch):
    """cusp_rstring_w0p35_n6_t0_4_6; L, stripes per segment and pitch appear only when not the default."""
    name = "cusp_rstring_w" + size_digits(width)
    if length != round(DEFAULT_LENGTH_UM * 1000):
        name += "_l" + size_digits(length)
    name += f"_n{segments}" + (f"x{stripes}" if stripes > 1 else "")
    if pitch != least_pitch(width):
        name += "_p" + size_digits(pitch)
    return name + "_t" + "_".join(str(tap) for tap in taps)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise LayoutError(f"{what} must be a whole number of 1 or more, not {value!r}")
    return int(value)


def resistor_string(segments=6, stripes=1, width_um=0.35, length_um=DEFAULT_LENGTH_UM, taps=None, pitch_um=None, name=None):
    """A string of `segments` in series, each of `stripes` bodies W x L joined at their heads, with a pin at every tap.

    Tap k is the node after k segments, so taps (0, 4, 6) of a six-segment string are both ends and the node after
    the fourth segment.
    """
    segments, stripes = _count(segments, "segments"), _count(stripes, "stripes")
    width, length = body_size(width_um, length_um)
    taps = (0, segments) if taps is None else tuple(taps)
    if any(isinstance(tap, bool) or not isinstance(tap, numbers.Integral) for tap in taps):
        raise LayoutError(f"taps must be whole numbers of segments, not {taps!r}")
    taps = tuple(sorted(set(taps)))
    if taps[0] != 0 or taps[-1] != segments:
        raise LayoutError(f"taps {taps} must include both ends, 0 and {segments}, and lie between them")
    pitch = least_pitch(width)
    if pitch_um is not None:
        asked = nanometres(pitch_um, "pitch")
        if asked < pitch:
            raise LayoutError(f"pitch = {pitch_um} um is under the {pitch / 1000} um that W = {width / 1000} um allows "
                              f"(poly.2, li.3, m1.2 and licon.2c between neighbouring heads)")
        pitch = asked
    name = name or string_name(width, length, segments, stripes, taps, pitch)
    cell = gdstk.Cell(name)

    # bodies and heads, dummies at both ends
    active = segments * stripes
    count = active + 2
    bottom_low, top_low = head_slot_lows(length)
    heads = []
    for index in range(count):
        left = index * pitch
        add_body(cell, left, width, length)
        heads.append((add_head(cell, left, width, bottom_low), add_head(cell, left, width, top_low)))

    # dummies tied across on m1
    dummy_bars = []
    for index in (0, count - 1):
        bottom, top = heads[index]
        bar = (bottom[0], bottom[1], top[2], top[3])
        add_box(cell, layers.MET1, bar)
        dummy_bars.append(bar)

    # series joints: stripe j runs up when j is even, so it ends at the top
    def far_end(stripe):
        return heads[stripe + 1][1 if stripe % 2 == 0 else 0]

    def near_end(stripe):
        return heads[stripe + 1][0 if stripe % 2 == 0 else 1]

    joints = []
    for stripe in range(active - 1):
        first, second = far_end(stripe), near_end(stripe + 1)
        joint = (first[0], first[1], second[2], second[3])
        add_box(cell, layers.MET1, joint)
        joints.append(joint)

    # p-tap ring, with the dummies strapped to it
    psdm = add_implants(cell, (0, -HEAD_LENGTH, (count - 1) * pitch + width, length + HEAD_LENGTH))
    ring = guard_ring.add_ring(cell, "ptap", psdm)
    inner = ring.inner
    add_box(cell, layers.MET1, (inner[0], dummy_bars[0][1], dummy_bars[0][0], dummy_bars[0][3]))
    add_box(cell, layers.MET1, (dummy_bars[1][2], dummy_bars[1][1], inner[2], dummy_bars[1][3]))

    # tap pins
    pins = []
    for tap in taps:
        if tap == 0:
            box = near_end(0)
        elif tap == segments:
            box = far_end(active - 1)
        else:
            box = joints[tap * stripes - 1]
        pins.append(add_pin(cell, f"tap{tap}", layers.MET1, box))
    pins.append(ring.pin)

    # subcircuit, every stripe in order from tap0
    def node(stripe):
        """Net at the far end of an active stripe."""
        done, part = divmod(stripe + 1, stripes)
        if part == 0 and done in taps:
            return f"tap{done}"
        return f"n{stripe + 1}"

    size = f"w={width / 1000:g} l={length / 1000:g}"
    lines = [f"* {name}: generated by cusplib.primitives.resistor_string",
             f".subckt {name} {' '.join(f'tap{tap}' for tap in taps)} vss",
             f"xdummy0 vss vss vss {DEVICE} {size}"]
    start = "tap0"
    for stripe in range(active):
        end = node(stripe)
        lines.append(f"xr{stripe + 1} {start} {end} vss {DEVICE} {size}")
        start = end
    lines += [f"xdummy1 vss vss vss {DEVICE} {size}", f".ends {name}", ""]
    return Cell(name, cell, pins, "\n".join(lines), check)


# Layout check

def check(gds_path, name):
    """Problems of a built string, its ring and every resistor in it, or an empty list."""
    cell, problems = load(gds_path, name)
    if problems:
        return problems
    problems = poly_resistor.check_layout(cell, name) + guard_ring.check_layout(cell, name, "ptap")
    return problems + check_string(cell, name)


def check_string(cell, name):
    """One W, one L and one pitch, slots apart by licon.2c, and a dummy tied to vss at each end."""
    markers = sorted(box[:4] for box in boxes(cell, layers.POLY_RESISTOR))
    if len(markers) < 3:
        return [f"{name}: {len(markers)} resistor{'' if len(markers) == 1 else 's'}, where a string has a dummy at each end and "
                "one segment or more"]
    problems = []
    widths = sorted({right - left for left, _, right, _ in markers})
    lengths = sorted({top - bottom for _, bottom, _, top in markers})
    pitches = sorted({b[0] - a[0] for a, b in zip(markers, markers[1:])})
    for values, what in ((widths, "W"), (lengths, "L"), (pitches, "pitch")):
        if len(values) > 1:
            problems.append(f"{name}: resistors of more than one {what}: {', '.join(f'{value / 1000:g}' for value in values)} um")
    if len({(bottom, top) for _, bottom, _, top in markers}) > 1:
        problems.append(f"{name}: resistors that do not line up at both ends")

    # licon.2c, which neither deck checks
    slots = sorted(box[:4] for box in boxes(cell, layers.LICON)
                   if box[2] - box[0] == LICON_SLOT_WIDTH and box[3] - box[1] == LICON_SLOT_LENGTH)
    pairs = [(first, second) for number, first in enumerate(slots) for second in slots[number + 1:]]
    for first, second in pairs:
        side_by_side = first[1] < second[3] and second[1] < first[3]
        if side_by_side and second[0] - first[2] < LICON_SLOT_SPACE:
            problems.append(f"{name}: licon.2c: slots at ({first[0] / 1000:.3f}, {first[1] / 1000:.3f}) and "
                            f"({second[0] / 1000:.3f}, {second[1] / 1000:.3f}) are {(second[0] - first[2]) / 1000:.3f} um apart, "
                            f"under {LICON_SLOT_SPACE / 1000} um")

    # dummies: both heads on vss at each end, and no other head on vss
    vss = [piece for piece in merged(cell.get_polygons(layer=layers.MET1[0], datatype=layers.MET1[1]))
           if any(gdstk.inside([(x / 1000, y / 1000)], [piece])[0] for x, y in labels(cell, layers.MET1_LABEL, "vss"))]
    tied = []
    for left, bottom, right, top in markers:
        head_m1 = [head_boxes(left, right, low)[1] for low in (bottom - HEAD_LENGTH + POLY_ENCLOSURE_OF_SLOT, top + POLY_ENCLOSURE_OF_SLOT)]
        tied.append([bool(vss) and overlaps(box, vss) for box in head_m1])
    for index, end in ((0, "left"), (len(markers) - 1, "right")):
        if not all(tied[index]):
            left, bottom = markers[index][:2]
            problems.append(f"{name}: no dummy at the {end} end: the resistor at ({left / 1000:.3f}, {bottom / 1000:.3f}) "
                            f"does not have both heads on vss")
    for index in range(1, len(markers) - 1):
        if any(tied[index]):
            left, bottom = markers[index][:2]
            problems.append(f"{name}: the resistor at ({left / 1000:.3f}, {bottom / 1000:.3f}) inside the string has a head on vss")
    return problems
