"""p-tap and n-well guard rings, drawn around a box."""

import dataclasses

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown, nanometres, size_digits
from ..readback import bounds, boxes, labels, load, merged, polygons, rectangle, uncovered, where
from ..rules import (
    GRID,
    HV_NWELL_SPACE,
    HVI_ENCLOSURE,
    IMPLANT_ENCLOSURE_OF_TAP,
    IMPLANT_SPACE,
    LICON_SIZE,
    LICON_SPACE,
    MCON_SIZE,
    MCON_SPACE,
    NWELL_ENCLOSURE_OF_MV_TAP,
    NWELL_ENCLOSURE_OF_TAP,
    NWELL_SPACE,
    NWELL_WIDTH,
    RING_CONTACT_PITCH,
    TAP_ENCLOSURE_OF_LICON,
)

# tap, li and m1 share one band
BAND = LICON_SIZE + 2 * TAP_ENCLOSURE_OF_LICON
NWELL_BAND = max(NWELL_WIDTH, BAND + 2 * NWELL_ENCLOSURE_OF_TAP)
THICK_NWELL_BAND = max(NWELL_WIDTH, BAND + 2 * NWELL_ENCLOSURE_OF_MV_TAP)


@dataclasses.dataclass(frozen=True)
class Kind:
    net: str
    implant: tuple
    title: str
    layers: str


KINDS = {
    "ptap": Kind("vss", layers.PSDM, "p-tap ring", "tap 65/44 under psdm 94/20"),
    "nwell": Kind("vdd", layers.NSDM, "n-well ring", "tap 65/44 under nsdm 93/44, in nwell 64/20"),
}


@dataclasses.dataclass(frozen=True)
class Ring:
    centre: tuple  # centre line of the band, (left, bottom, right, top) in nm
    pin: object

    @property
    def inner(self):
        """Inner edge of the m1 band."""
        half = BAND // 2
        return (self.centre[0] + half, self.centre[1] + half, self.centre[2] - half, self.centre[3] - half)


def kind_of(kind):
    if kind not in KINDS:
        raise LayoutError(f"no guard ring of kind {kind!r}; draw one of {', '.join(KINDS)}")
    return KINDS[kind]


def nwell_band(thick_oxide):
    return THICK_NWELL_BAND if thick_oxide else NWELL_BAND


def least_box(kind, thick_oxide=False):
    """Smallest side in nm of the box inside a ring, so that the hole in an n-well band keeps nwell.2a, or nwell.8
    under hvi. The hole is the box and the ring's clearance of 0.38 um on either side."""
    if kind != "nwell":
        return GRID
    return (HV_NWELL_SPACE if thick_oxide else NWELL_SPACE) - 2 * IMPLANT_SPACE


def clearance(kind, thick_oxide=False):
    """Distance in nm from the box to the centre line of the band."""
    if kind == "ptap":
        return IMPLANT_SPACE + IMPLANT_ENCLOSURE_OF_TAP + BAND // 2
    return IMPLANT_SPACE + nwell_band(thick_oxide) // 2


def contact_centres(centre, least_pitch):
    """Centres along the loop, both ends of every side included, no closer than least_pitch and on the grid."""
    left, bottom, right, top = centre
    corners = [(left, bottom), (right, bottom), (right, top), (left, top)]
    found = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        steps = length // least_pitch
        if steps < 1 or length / steps > RING_CONTACT_PITCH - GRID:
            raise LayoutError(f"a ring side of {length / 1000} um can't take contacts every {least_pitch / 1000} to "
                              f"{RING_CONTACT_PITCH / 1000} um")
        for step in range(steps):
            along = GRID * round(step * length / steps / GRID)
            found.append((x0 + along * (x1 > x0) - along * (x1 < x0), y0 + along * (y1 > y0) - along * (y1 < y0)))
    return found


def add_ring(cell, kind, box, thick_oxide=False):
    """Draws a closed, contacted ring around box (nm) and pins its m1 band; returns the Ring.

    The thick-oxide form goes around 5 V devices. It lies under hvi, and its n-well band is as wide as an mv
    n-tap needs.
    """
    implant = kind_of(kind).implant
    least = least_box(kind, thick_oxide)
    if min(box[2] - box[0], box[3] - box[1]) < least:
        rule = "nwell.8 (2.0 um between n-wells under hvi)" if thick_oxide else "nwell.2a (1.27 um between n-wells)"
        raise LayoutError(f"a box of {(box[2] - box[0]) / 1000:g} x {(box[3] - box[1]) / 1000:g} um leaves the hole of "
                          f"the {'thick-oxide ' if thick_oxide else ''}n-well ring under {rule}; draw a box of at least "
                          f"{least / 1000:g} um a side")
    centre = grown(box, clearance(kind, thick_oxide))
    half = BAND // 2
    left, bottom, right, top = centre
    sides = [
        (left - half, bottom - half, right + half, bottom + half),
        (left - half, top - half, right + half, top + half),
        (left - half, bottom - half, left + half, top + half),
        (right - half, bottom - half, right + half, top + half),
    ]
    for side in sides:
        add_box(cell, layers.TAP, side)
        add_box(cell, implant, grown(side, IMPLANT_ENCLOSURE_OF_TAP))
        add_box(cell, layers.LI, side)
        add_box(cell, layers.MET1, side)
        if kind == "nwell":
            add_box(cell, layers.NWELL, grown(side, (nwell_band(thick_oxide) - BAND) // 2))

    for layer, size, space in ((layers.LICON, LICON_SIZE, LICON_SPACE), (layers.MCON, MCON_SIZE, MCON_SPACE)):
        for x, y in contact_centres(centre, size + space + GRID):
            add_box(cell, layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    if thick_oxide:
        edge = nwell_band(True) // 2 if kind == "nwell" else half + HVI_ENCLOSURE
        add_box(cell, layers.HVI, grown(centre, edge))

    pin = add_pin(cell, KINDS[kind].net, layers.MET1, sides[0])
    return Ring(centre, pin)


def guard_ring(kind="ptap", around=(5.0, 5.0), thick_oxide=False, name=None):
    """A ring alone around an empty box of (width, height) in um, or around the bounding box of a Cell.

    thick_oxide gives the form that goes around 5 V devices, under hvi, and its name carries _hv.
    """
    kind_of(kind)
    form = f"{kind}_hv" if thick_oxide else kind
    if isinstance(around, Cell):
        _refuse_content(kind, thick_oxide, around)
        (left, bottom), (right, top) = around.gds.bounding_box()
        box = tuple(round(value * 1000) for value in (left, bottom, right, top))
        name = name or f"{around.name}_{form}_ring"
    elif isinstance(around, (tuple, list)) and len(around) == 2:
        width, height = nanometres(around[0], "width"), nanometres(around[1], "height")
        box = (0, 0, width, height)
        name = name or f"cusp_ring_{form}_w{size_digits(width)}_h{size_digits(height)}"
    else:
        raise LayoutError(f"around must be a (width, height) pair in um or a Cell, not {around!r}")
    cell = gdstk.Cell(name)
    ring = add_ring(cell, kind, box, thick_oxide)
    net = KINDS[kind].net
    spice = (f"* {name}: generated by cusplib.primitives.guard_ring\n"
             f".subckt {name} {net}\n"
             f".ends {name}\n")
    return Cell(name, cell, [ring.pin], spice, checker(kind))


def _refuse_content(kind, thick_oxide, around):
    """An n-well ring can't be drawn clean around a cell that has n-well of its own, nor in its thin form around
    5 V devices."""
    if kind != "nwell":
        return
    held = {(polygon.layer, polygon.datatype) for polygon in around.gds.get_polygons()}
    if layers.NWELL in held:
        raise LayoutError(f"{around.name} has n-well of its own, which would end {IMPLANT_SPACE / 1000:g} um from the "
                          f"ring's n-well, under nwell.2a and nwell.8; tie that well with the cell's own n-well ring")
    if layers.HVI in held and not thick_oxide:
        raise LayoutError(f"{around.name} holds 5 V devices under hvi, which a thin-oxide n-well ring leaves under hvi.5; "
                          f"draw the ring with thick_oxide=True")


# Layout check

def checker(kind):
    def check_ring(gds_path, name):
        return check(gds_path, name, kind)
    return check_ring


def check(gds_path, name, kind):
    """Problems of the ring of a built cell, or an empty list. Raises nothing: an unreadable input is a problem."""
    cell, problems = load(gds_path, name)
    return problems or check_layout(cell, name, kind)


def _hole(ring, outer):
    """The largest part of the ring's bounding box that the ring closes in, or None and where the inside leaks out.
    A piece that fills its bounding box has no inside at all, and gives None and None."""
    pieces = gdstk.boolean([rectangle(outer)], [ring], "not", precision=1e-3)
    holes = [piece for piece in pieces if _strictly_inside(bounds(piece), outer)]
    if holes:
        return max(holes, key=lambda piece: piece.area()), None
    if not pieces:
        return None, None
    leaking = max(pieces, key=lambda piece: piece.area())
    edge = gdstk.boolean([rectangle(outer)], [rectangle(grown(outer, -GRID))], "not", precision=1e-3)
    gap = gdstk.boolean([leaking], edge, "and", precision=1e-3)
    return None, "near " + where(gap or [leaking])


def _strictly_inside(box, outer):
    return outer[0] < box[0] and outer[1] < box[1] and box[2] < outer[2] and box[3] < outer[3]


def _along(point, centre):
    """Distance along the loop of the centre line to the point's nearest place on it, from the bottom left corner."""
    x, y = point
    left, bottom, right, top = centre
    width, height = right - left, top - bottom
    clamp_x, clamp_y = min(max(x, left), right), min(max(y, bottom), top)
    options = [
        (abs(y - bottom) + abs(x - clamp_x), clamp_x - left),
        (abs(x - right) + abs(y - clamp_y), width + clamp_y - bottom),
        (abs(y - top) + abs(x - clamp_x), width + height + right - clamp_x),
        (abs(x - left) + abs(y - clamp_y), 2 * width + height + top - clamp_y),
    ]
    return min(options)[1]


def _widest_gap(points, centre):
    """Largest distance along the loop between neighbouring contacts, and the place after which it opens."""
    left, bottom, right, top = centre
    loop = 2 * (right - left) + 2 * (top - bottom)
    placed = sorted((_along(point, centre), point) for point in points)
    if len(placed) == 1:
        return loop, placed[0][1]
    return max(((placed[(i + 1) % len(placed)][0] - placed[i][0]) % loop, placed[i][1]) for i in range(len(placed)))


def check_layout(cell, name, kind):
    """The ring is there, closed, contacted all round through li and m1, pinned, and holds the cell's content."""
    if kind not in KINDS:
        return [f"{name}: no guard ring of kind {kind!r}"]
    words = KINDS[kind]
    taps = polygons(cell, layers.TAP)
    region = gdstk.boolean(taps, polygons(cell, words.implant), "and", precision=1e-3)
    # n-well over a p-tap ring is left in, so that the content check below reports it
    if kind == "nwell":
        region = gdstk.boolean(region, polygons(cell, layers.NWELL), "and", precision=1e-3)
    region = [piece for piece in merged(region) if piece.area() > 1e-7]
    if not region:
        return [f"{name}: no {words.title} ({words.layers})"]
    ring = max(region, key=lambda piece: _area(bounds(piece)))
    outer = bounds(ring)
    hole, leak = _hole(ring, outer)
    # a bar such as an array's tie row is no ring
    if hole is None and leak is None:
        return [f"{name}: no {words.title} ({words.layers})"]
    if hole is None:
        return [f"{name}: the {words.title} is open {leak}"]

    problems = []
    inner = bounds(hole)
    centre = tuple((a + b) // 2 for a, b in zip(outer, inner))
    band = gdstk.boolean([rectangle(outer)], [rectangle(inner)], "not", precision=1e-3)

    # contacts all round: licon on tap under li, mcon under li and m1
    li, met1 = polygons(cell, layers.LI), polygons(cell, layers.MET1)
    for layer, what, covers in ((layers.LICON, "licon", (("tap", [ring]), ("li", li))),
                                (layers.MCON, "mcon", (("li", li), ("m1", met1)))):
        found = [box for box in boxes(cell, layer) if gdstk.inside([_middle(box)], band)[0]]
        if not found:
            problems.append(f"{name}: no {what} on the {words.title}")
            continue
        for box in found:
            bare = [layer_name for layer_name, shapes in covers if uncovered([rectangle(box)], shapes)]
            if bare:
                problems.append(f"{name}: {what} at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) on the ring is not "
                                f"covered by {' and '.join(bare)}")
        gap, after = _widest_gap([((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for box in found], centre)
        if gap > RING_CONTACT_PITCH:
            problems.append(f"{name}: the {words.title} has {gap / 1000:.3f} um between {what}s after ({after[0] / 1000:.3f}, "
                            f"{after[1] / 1000:.3f}), over {RING_CONTACT_PITCH / 1000} um")

    # pin on the ring's m1
    corner = [(centre[0] / 1000, centre[1] / 1000)]
    met1_ring = [piece for piece in merged(met1) if gdstk.inside(corner, [piece])[0]]
    pinned = [point for point in labels(cell, layers.MET1_LABEL, words.net)
              if met1_ring and gdstk.inside([(point[0] / 1000, point[1] / 1000)], met1_ring)[0]]
    if not pinned:
        problems.append(f"{name}: no {words.net} label on the m1 of the {words.title}")

    # content held inside
    content = [layers.POLY, layers.DIFF, layers.RPM, layers.POLY_RESISTOR] + ([layers.NWELL] if kind == "ptap" else [])
    for layer in content:
        if outside := uncovered(polygons(cell, layer), [hole]):
            problems.append(f"{name}: {layer[0]}/{layer[1]} reaches out of the {words.title} near {where(outside)}")
    other_taps = gdstk.boolean(taps, [ring], "not", precision=1e-3)
    if outside := uncovered(other_taps, [hole]):
        problems.append(f"{name}: tap outside the {words.title} near {where(outside)}")
    return problems


def _middle(box):
    return ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1])
