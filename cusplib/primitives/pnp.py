"""Common-centroid 3 x 3 or 5 x 5 array of the kit's fixed-size vertical PNP: the centre unit against the others."""

from pathlib import Path

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown
from ..readback import Nets, bounds, load, merged, netlist_text, polygons, rectangle, uncovered
from ..rules import (
    DIFF_TAP_SPACE,
    GRID,
    IMPLANT_ENCLOSURE_OF_DIFF,
    LI_ENCLOSURE_OF_LICON,
    LICON_SIZE,
    LICON_SPACE,
    MCON_SIZE,
    MCON_SPACE,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    NWELL_ENCLOSURE_OF_PDIFF,
    NWELL_SPACE,
    PNP_EMITTER,
    PNP_MARKER_ENCLOSURE,
    VIA_ENCLOSURE_ADJACENT,
    VIA_SIZE,
    VIA_SPACE,
)
from . import guard_ring

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
SIDES = (3, 5)
NAMES = {side: f"cusp_pnp_w3p40_{side}x{side}" for side in SIDES}
NAME = NAMES[3]
CENTRE_NET, BASE_NET = "e1", "b"
COLLECTOR_NET = guard_ring.KINDS["ptap"].net

# The base ring is the library's n-well ring drawn around the emitter, and the well is filled out to the outer
# edge of its band, so the base is 5.84 um a side where the kit's own layout has 5.17.
BASE_RING = guard_ring.clearance("nwell")
BASE_EDGE = BASE_RING + guard_ring.NWELL_BAND // 2
assert BASE_RING - guard_ring.BAND // 2 >= DIFF_TAP_SPACE
assert BASE_EDGE >= NWELL_ENCLOSURE_OF_PDIFF
PITCH = PNP_EMITTER + 2 * BASE_EDGE + NWELL_SPACE

# emitter wiring on m2, one bar through the middle of each emitter
BAR = VIA_SIZE + 2 * VIA_ENCLOSURE_ADJACENT
STRAP = guard_ring.BAND


def emitter_box(column, row):
    left, bottom = column * PITCH, row * PITCH
    return left, bottom, left + PNP_EMITTER, bottom + PNP_EMITTER


def _middle(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def _across(box, axis):
    """A bar of m2 through the middle of box, horizontal for axis 0 and vertical for axis 1."""
    x, y = _middle(box)
    half = BAR // 2
    return (box[0], y - half, box[2], y + half) if axis == 0 else (x - half, box[1], x + half, box[3])


def outer_net(side):
    return f"e{side * side - 1}"


def device_lines(side):
    """Kit instances, collector, base and emitter: the centre unit first, then the others row by row."""
    outer = outer_net(side)
    lines = [f"xq1 {COLLECTOR_NET} {BASE_NET} {CENTRE_NET} {MODEL}"]
    lines += [f"xq{number} {COLLECTOR_NET} {BASE_NET} {outer} {MODEL}" for number in range(2, side * side + 1)]
    return lines


def pnp(name=None, side=3):
    """side x side units of sky130_fd_pr__pnp_05v5_W3p40L3p40 in a p-tap collector ring: the centre one on e1, the
    others on e8 (3 x 3) or e24 (5 x 5), all bases on b."""
    if isinstance(side, bool) or not isinstance(side, int) or side not in SIDES:
        raise LayoutError(f"a PNP array is {' or '.join(f'{n} x {n}' for n in SIDES)}, not {side!r} units a side")
    name = name or NAMES[side]
    outer = outer_net(side)
    middle_index = side // 2
    centre_unit = (middle_index, middle_index)
    cell = gdstk.Cell(name)
    units = [(column, row) for row in range(side) for column in range(side)]
    for column, row in units:
        _add_unit(cell, emitter_box(column, row))

    # base rings joined on m1, across each gap between neighbours
    straps = []
    for column, row in units:
        here = emitter_box(column, row)
        x, y = _middle(here)
        if column + 1 < side:
            straps.append((here[2] + BASE_RING, y - STRAP // 2, here[2] + PITCH - PNP_EMITTER - BASE_RING, y + STRAP // 2))
        if row + 1 < side:
            straps.append((x - STRAP // 2, here[3] + BASE_RING, x + STRAP // 2, here[3] + PITCH - PNP_EMITTER - BASE_RING))
    for strap in straps:
        add_box(cell, layers.MET1, strap)

    # outer emitters on m2
    # The other units of the centre column are joined only to their left neighbours, so the gap on the centre's
    # right holds no outer metal below the centre row and e1 can run down it.
    first, last = emitter_box(0, 0), emitter_box(side - 1, side - 1)
    top = _across((first[0], last[1], last[2], last[3]), 0)
    outer_bars = [top]
    for row in range(side - 1):
        if row != middle_index:
            left, right = emitter_box(middle_index - 1, row), emitter_box(middle_index, row)
            outer_bars.append(_across((left[0], left[1], right[2], left[3]), 0))
    for column in range(side):
        if column != middle_index:
            here = emitter_box(column, 0)
            outer_bars.append(_across((here[0], first[1], here[2], last[3]), 1))
    for bar in outer_bars:
        add_box(cell, layers.MET2, bar)

    # centre emitter out through the gap on its right, past the open ends of the rows below
    centre = emitter_box(*centre_unit)
    gap = centre[2] + BASE_EDGE + NWELL_SPACE // 2
    _, middle = _middle(centre)
    add_box(cell, layers.MET2, (centre[0], middle - BAR // 2, gap + BAR // 2, middle + BAR // 2))
    centre_bar = (gap - BAR // 2, first[1] - BASE_EDGE, gap + BAR // 2, middle + BAR // 2)
    add_box(cell, layers.MET2, centre_bar)

    pins = [
        add_pin(cell, CENTRE_NET, layers.MET2, centre_bar),
        add_pin(cell, outer, layers.MET2, top),
        add_pin(cell, BASE_NET, layers.MET1, straps[0]),
    ]
    (left, bottom), (right, top_edge) = cell.bounding_box()
    content = tuple(round(value * 1000) for value in (left, bottom, right, top_edge))
    pins.append(guard_ring.add_ring(cell, "ptap", content).pin)

    ports = [CENTRE_NET, outer, BASE_NET, COLLECTOR_NET]
    spice = "\n".join([f"* {name}: generated by cusplib.primitives.pnp", f".subckt {name} {' '.join(ports)}"]
                      + device_lines(side) + [f".ends {name}", ""])
    return Cell(name, cell, pins, spice, check)


def _add_unit(cell, emitter):
    """Emitter with its contacts and m2 bar, and the base around it: n-well, n-tap ring and the pnp marker."""
    add_box(cell, layers.DIFF, emitter)
    add_box(cell, layers.PSDM, grown(emitter, IMPLANT_ENCLOSURE_OF_DIFF))
    add_box(cell, layers.LI, emitter)
    add_box(cell, layers.MET1, emitter)
    _grid(cell, layers.LICON, emitter, LICON_SIZE, LICON_SPACE, LI_ENCLOSURE_OF_LICON)
    _grid(cell, layers.MCON, emitter, MCON_SIZE, MCON_SPACE, MET1_ENCLOSURE_OF_MCON_ADJACENT)
    bar = _across(emitter, 0)
    add_box(cell, layers.MET2, bar)
    _, y = _middle(emitter)
    for left in _cuts(emitter[0] + VIA_ENCLOSURE_ADJACENT, emitter[2] - VIA_ENCLOSURE_ADJACENT, VIA_SIZE, VIA_SPACE):
        add_box(cell, layers.VIA, (left, y - VIA_SIZE // 2, left + VIA_SIZE, y + VIA_SIZE // 2))

    # add_ring pins its band as vdd, so the ring is drawn in a scratch cell and copied without the pin or its well band
    scratch = gdstk.Cell("base_ring")
    guard_ring.add_ring(scratch, "nwell", emitter)
    cell.add(*[polygon for polygon in scratch.polygons if (polygon.layer, polygon.datatype) not in (layers.MET1_PIN, layers.NWELL)])
    well = grown(emitter, BASE_EDGE)
    add_box(cell, layers.NWELL, well)
    add_box(cell, layers.PNP_MARKER, grown(well, PNP_MARKER_ENCLOSURE))


def _cuts(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + ((high - low - span) // 2 // GRID) * GRID
    return [start + step * (size + space) for step in range(count)]


def _grid(cell, layer, box, size, space, margin):
    for left in _cuts(box[0] + margin, box[2] - margin, size, space):
        for bottom in _cuts(box[1] + margin, box[3] - margin, size, space):
            add_box(cell, layer, (left, bottom, left + size, bottom + size))


# Layout check

def check(gds_path, name):
    """Problems of a built PNP array, its collector ring, emitters, bases and emitter nets, or an empty list. The
    array's side is read from the netlist in the spice folder next to the gds folder."""
    cell, problems = load(gds_path, name)
    if problems:
        return problems
    side, problems = read_netlist(Path(gds_path).parent.parent / "spice" / f"{name}.spice", name)
    return problems or guard_ring.check_layout(cell, name, "ptap") + check_units(cell, name, side)


def read_netlist(path, name):
    """The side of the array that the subcircuit describes and an empty list, or None and the problems."""
    path = Path(path)
    text, problems = netlist_text(path)
    if problems:
        return None, problems
    header, body = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if header is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
                header = (number, words[2:])
        elif words[0].lower() == ".ends":
            return _side(path, name, header, body)
        else:
            body.append((number, " ".join(words)))
    return None, [f"{path}: no complete subcircuit {name}"]


def _side(path, name, header, body):
    """The side that the subcircuit's outer port names, if its units are exactly those of that array."""
    number, ports = header
    sides = {outer_net(side): side for side in SIDES}
    if len(ports) != 4 or ports[0] != CENTRE_NET or ports[1] not in sides or ports[2:] != [BASE_NET, COLLECTOR_NET]:
        known = " or ".join(f"{CENTRE_NET} {outer} {BASE_NET} {COLLECTOR_NET}" for outer in sides)
        return None, [f"{path}:{number}: subcircuit {name} has the ports {' '.join(ports)}, where a PNP array has {known}"]
    side = sides[ports[1]]
    wanted = device_lines(side)
    if len(body) != len(wanted):
        return None, [f"{path}: subcircuit {name} holds {len(body)} lines, where the {side} x {side} array has {len(wanted)} units"]
    problems = [f"{path}:{number}: {line}, where the {side} x {side} array has {expected}"
                for (number, line), expected in zip(body, wanted) if line != expected]
    return (None, problems) if problems else (side, [])


def _at(box):
    return f"({box[0] / 1000:.3f}, {box[1] / 1000:.3f})"


def _pieces(shapes):
    return [piece for piece in merged(shapes) if piece.area() > 1e-7]


def _and(first, second):
    return gdstk.boolean(first, second, "and", precision=1e-3)


def check_units(cell, name, side):
    """side x side emitters of the kit's size, each in a base under the marker and inside a closed n-tap ring on b,
    the centre one on e1 and the others on the outer net."""
    problems, emitters = [], []
    for piece in _pieces(_and(polygons(cell, layers.DIFF), polygons(cell, layers.PSDM))):
        box = bounds(piece)
        width, height = box[2] - box[0], box[3] - box[1]
        emitters.append(box)
        if abs(piece.area() * 1e6 - width * height) > 1:
            problems.append(f"{name}: the emitter at {_at(box)} is not a rectangle")
        elif width != PNP_EMITTER or height != PNP_EMITTER:
            problems.append(f"{name}: the emitter at {_at(box)} is {width / 1000:.3f} x {height / 1000:.3f} um, where the "
                            f"device's is {PNP_EMITTER / 1000:.3f} x {PNP_EMITTER / 1000:.3f} um")
    if not emitters:
        return problems + [f"{name}: no emitter (diff 65/20 under psdm 94/20)"]
    if len(emitters) != side * side:
        problems.append(f"{name}: {len(emitters)} emitters drawn, where the array has {side * side}")

    nets = Nets(cell)
    base = _and(polygons(cell, layers.NWELL), polygons(cell, layers.PNP_MARKER))
    rings = _pieces(_and(_and(polygons(cell, layers.TAP), polygons(cell, layers.NSDM)), polygons(cell, layers.NWELL)))
    for box in emitters:
        if uncovered([rectangle(box)], base):
            problems.append(f"{name}: the emitter at {_at(box)} is not in n-well under the pnp marker "
                            f"({layers.PNP_MARKER[0]}/{layers.PNP_MARKER[1]})")
        problems += _base_ring(name, box, rings, nets)

    if len(emitters) == side * side:
        problems += _emitter_nets(name, emitters, nets, outer_net(side))
    return problems


def _base_ring(name, emitter, rings, nets):
    """The smallest n-tap piece whose bounds hold the emitter must close around it and be on b."""
    around = [ring for ring in rings if _strictly_inside(emitter, bounds(ring))]
    if not around:
        return [f"{name}: no n-tap ring around the emitter at {_at(emitter)}"]
    ring = min(around, key=lambda piece: _area(bounds(piece)))
    outer = bounds(ring)
    middle = [(value / 1000) for value in _middle(emitter)]
    holding = [piece for piece in gdstk.boolean([rectangle(outer)], [ring], "not", precision=1e-3)
               if gdstk.inside([middle], [piece])[0]]
    if not holding or not _strictly_inside(bounds(holding[0]), outer):
        return [f"{name}: the n-tap ring around the emitter at {_at(emitter)} is open"]
    on = {nets.name(("tap", index)) for index, piece in enumerate(nets.pieces["tap"]) if _and([piece], [ring])}
    if on != {BASE_NET}:
        found = " and ".join(_describe(net) for net in sorted(on, key=str))
        return [f"{name}: the n-tap ring around the emitter at {_at(emitter)} is on {found}, not {BASE_NET}"]
    return []


def _emitter_nets(name, emitters, nets, outer_name):
    """The emitter at the middle of the array alone on e1, every other on the outer net, and the others' centroid on
    its centre."""
    left, bottom = min(box[0] for box in emitters), min(box[1] for box in emitters)
    right, top = max(box[2] for box in emitters), max(box[3] for box in emitters)
    middle = ((left + right) / 2000, (bottom + top) / 2000)
    centres = [box for box in emitters if gdstk.inside([middle], [rectangle(box)])[0]]
    if not centres:
        return [f"{name}: no emitter at the middle of the array"]
    [centre] = centres
    net = {box: nets.name(nets.piece_at("sd", tuple(value / 1000 for value in _middle(box)))) for box in emitters}
    outer = [box for box in emitters if box != centre]
    problems = _centroid(name, centre, outer)
    if net[centre] is not None and any(net[box] == net[centre] for box in outer):
        problems.append(f"{name}: the centre emitter at {_at(centre)} is joined to the outer emitters (net {net[centre]})")
    elif net[centre] != CENTRE_NET:
        problems.append(f"{name}: the centre emitter at {_at(centre)} is on {_describe(net[centre])}, not {CENTRE_NET}")
    for box in outer:
        if net[box] != outer_name and (net[box] is None or net[box] != net[centre]):
            problems.append(f"{name}: the emitter at {_at(box)} is on {_describe(net[box])}, not {outer_name}")
    return problems


def _centroid(name, centre, outer):
    """The outer emitters' centroid on the centre emitter's centre, give or take one outer emitter one grid step off.

    Twice the summed offsets of the outer centres from the centre's are integers in nm, so no fraction is rounded.
    """
    doubled = [sum(box[axis] + box[axis + 2] for box in outer) - len(outer) * (centre[axis] + centre[axis + 2]) for axis in (0, 1)]
    if max(abs(value) for value in doubled) <= 2 * GRID:
        return []
    dx, dy = (value / (2 * len(outer)) for value in doubled)
    return [f"{name}: the outer emitters' centroid is {dx:.3f} nm and {dy:.3f} nm from the centre emitter's centre in x and y, "
            f"where {GRID / len(outer):.3f} nm (one emitter one grid step off) is allowed"]


def _describe(net):
    return f"net {net}" if net else "a net that no label names"


def _strictly_inside(box, outer):
    return outer[0] < box[0] and outer[1] < box[1] and box[2] < outer[2] and box[3] < outer[3]


def _area(box):
    return (box[2] - box[0]) * (box[3] - box[1])
