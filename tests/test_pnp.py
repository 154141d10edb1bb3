import hashlib
import subprocess
import sys

import gdstk
import pytest

from cusplib import layers
from cusplib.cell import LayoutError
from cusplib.primitives.guard_ring import add_ring
from cusplib.primitives.pnp import BAR, BASE_RING, NAME, NAMES, PITCH, STRAP, _add_unit, check, check_units, emitter_box, pnp
from cusplib.rules import MET2_SPACE
from gds_helpers import GARBAGE, add, box_of, boxes, on, remove

SIDES = (3, 5)
CORNER = (0, 0)

# sha256 of the 3 x 3 cell's polygons, labels and netlist as signed off, before the 5 x 5 was added
SIGNED_OFF_3X3 = "268b5c03bae65277ca5cb0d3b5e209ff4d1377b00c971b19728d7416eda384e4"


def centre_of(side):
    return (side // 2, side // 2)


def outer_of(side):
    return f"e{side * side - 1}"


def problems_of(cell, tmp_path, spice=None):
    """Writes the cell as the build does, GDS and netlist in sibling folders, and returns its problems."""
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / f"{cell.name}.spice").write_text(cell.spice if spice is None else spice)
    return check(path, cell.name)


def at(unit):
    left, bottom, _, _ = emitter_box(*unit)
    return f"({left / 1000:.3f}, {bottom / 1000:.3f})"


def base_taps(cell, unit):
    """The four tap rectangles of the unit's n-tap ring."""
    left, bottom, right, top = emitter_box(*unit)
    reach = BASE_RING + STRAP // 2
    return [box for box in boxes(cell, layers.TAP)
            if left - reach <= box[0] and box[2] <= right + reach and bottom - reach <= box[1] and box[3] <= top + reach]


def cut(cell, box, low, high):
    """Replaces a tap side by two pieces that leave low..high open along it."""
    remove(cell, layers.TAP, box)
    if box[2] - box[0] > box[3] - box[1]:
        return add(cell, layers.TAP, (box[0], box[1], low, box[3]), (high, box[1], box[2], box[3]))
    return add(cell, layers.TAP, (box[0], box[1], box[2], low), (box[0], high, box[2], box[3]))


def move(cell, unit, dx, dy):
    emitter = emitter_box(*unit)
    remove(cell, layers.DIFF, emitter)
    return add(cell, layers.DIFF, (emitter[0] + dx, emitter[1] + dy, emitter[2] + dx, emitter[3] + dy))


def off_centre(name, dx, dy, side=3):
    outer = side * side - 1
    return (f"{name}: the outer emitters' centroid is {dx:.3f} nm and {dy:.3f} nm from the centre emitter's centre in x and y, "
            f"where {5 / outer:.3f} nm (one emitter one grid step off) is allowed")


def resize(cell, unit, width, height):
    emitter = emitter_box(*unit)
    remove(cell, layers.DIFF, emitter)
    return add(cell, layers.DIFF, (emitter[0], emitter[1], emitter[0] + width, emitter[1] + height))


def digest(gds_cell, spice):
    shapes = sorted((polygon.layer, polygon.datatype, tuple((round(x * 1000), round(y * 1000)) for x, y in polygon.points))
                    for polygon in gds_cell.polygons)
    texts = sorted((label.text, label.layer, label.texttype, round(label.origin[0] * 1000), round(label.origin[1] * 1000))
                   for label in gds_cell.labels)
    return hashlib.sha256(repr((shapes, texts, spice)).encode()).hexdigest()


# Clean cell

@pytest.mark.parametrize("side", SIDES)
def test_clean_cell_passes(side, tmp_path):
    assert problems_of(pnp(side=side), tmp_path) == []


@pytest.mark.parametrize("side", SIDES)
def test_name(side, tmp_path):
    assert pnp(side=side).name == NAMES[side] == f"cusp_pnp_w3p40_{side}x{side}"
    cell = pnp("bandgap_pnp", side=side)
    assert cell.spice.splitlines()[1] == f".subckt bandgap_pnp e1 {outer_of(side)} b vss"
    assert problems_of(cell, tmp_path) == []


def test_default_is_3x3():
    assert NAME == NAMES[3] and pnp().name == NAME
    assert digest(pnp().gds, pnp().spice) == digest(pnp(side=3).gds, pnp(side=3).spice)


def test_3x3_unchanged(tmp_path):
    # read back from GDS, as sign-off saw it
    cell = pnp()
    path = cell.write_gds(tmp_path / "pnp.gds")
    [written] = gdstk.read_gds(path).cells
    assert digest(written, cell.spice) == SIGNED_OFF_3X3


@pytest.mark.parametrize("side", [1, 2, 4, 7, 0, -3, 3.0, "5", True, None])
def test_side_refused(side):
    with pytest.raises(LayoutError, match="a PNP array is 3 x 3 or 5 x 5"):
        pnp(side=side)


@pytest.mark.parametrize("side", SIDES)
def test_subcircuit(side):
    lines = pnp(side=side).spice.splitlines()
    devices = [line for line in lines if line.startswith("x")]
    assert f".subckt cusp_pnp_w3p40_{side}x{side} e1 {outer_of(side)} b vss" in lines
    assert devices[0] == "xq1 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert devices[1:] == [f"xq{number} vss b {outer_of(side)} sky130_fd_pr__pnp_05v5_W3p40L3p40"
                           for number in range(2, side * side + 1)]
    assert "m=" not in pnp(side=side).spice


@pytest.mark.parametrize("side", SIDES)
def test_emitters_and_pins(side):
    cell = pnp(side=side)
    assert boxes(cell, layers.DIFF) == sorted(emitter_box(column, row) for column in range(side) for row in range(side))
    assert {pin.name: pin.layer for pin in cell.pins} == {"e1": layers.MET2, outer_of(side): layers.MET2, "b": layers.MET1,
                                                          "vss": layers.MET1}


@pytest.mark.parametrize("side", SIDES)
def test_centre_escape_crosses_no_outer_metal(side):
    # e1 and the outer net are apart on m2 by at least the m2 space
    cell = pnp(side=side)
    [centre_pin] = [pin for pin in cell.pins if pin.name == "e1"]
    m2 = gdstk.boolean(on(cell, layers.MET2), [], "or", precision=1e-3)
    [escape] = [piece for piece in m2 if gdstk.inside([((centre_pin.box[0] + centre_pin.box[2]) / 2000,
                                                        (centre_pin.box[1] + centre_pin.box[3]) / 2000)], [piece])[0]]
    others = [piece for piece in m2 if piece is not escape]
    assert len(others) == 1
    assert not gdstk.boolean(gdstk.offset([escape], MET2_SPACE / 1000, join="miter"), others, "and", precision=1e-3)


# Emitters

REMOVED = [(3, CORNER), (3, (1, 1)), (3, (2, 1)), (5, CORNER), (5, (1, 1)), (5, (3, 2)), (5, (2, 2)), (5, (4, 2))]


@pytest.mark.parametrize("side, unit", REMOVED)
def test_emitter_removed(side, unit, tmp_path):
    cell = remove(pnp(side=side), layers.DIFF, emitter_box(*unit))
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: {side * side - 1} emitters drawn, where the array has {side * side}"]


@pytest.mark.parametrize("side", SIDES)
def test_no_emitter(side, tmp_path):
    cell = pnp(side=side)
    cell.gds.remove(*on(cell, layers.DIFF))
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: no emitter (diff 65/20 under psdm 94/20)"]


@pytest.mark.parametrize("side", SIDES)
def test_emitter_without_implant(side, tmp_path):
    cell = pnp(side=side)
    emitter = emitter_box(*CORNER)
    [implant] = [p for p in on(cell, layers.PSDM) if box_of(p) == (emitter[0] - 125, emitter[1] - 125, emitter[2] + 125, emitter[3] + 125)]
    cell.gds.remove(implant)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: {side * side - 1} emitters drawn, where the array has {side * side}"]


@pytest.mark.parametrize("width, height", [(3395, 3400), (3405, 3400), (3400, 3395), (3400, 3405), (3395, 3405), (3405, 3395)])
@pytest.mark.parametrize("side, unit", [(3, CORNER), (3, (1, 1)), (5, CORNER), (5, (2, 2))])
def test_emitter_wrong_size(side, unit, width, height, tmp_path):
    # the resized centre emitter's own centre moves by half the change, which the centroid check also reports
    cell = resize(pnp(side=side), unit, width, height)
    shifted = [off_centre(NAMES[side], (3400 - width) / 2, (3400 - height) / 2, side)] if unit == centre_of(side) else []
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the emitter at {at(unit)} is {width / 1000:.3f} x {height / 1000:.3f} um, "
                                           f"where the device's is 3.400 x 3.400 um"] + shifted


@pytest.mark.parametrize("side", SIDES)
def test_emitter_not_a_rectangle(side, tmp_path):
    # a notch of one grid step keeps the bounds at 3.40 x 3.40
    cell = pnp(side=side)
    left, bottom, right, top = emitter_box(*CORNER)
    remove(cell, layers.DIFF, (left, bottom, right, top))
    add(cell, layers.DIFF, (left, bottom + 5, right, top), (left + 5, bottom, right, bottom + 5))
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the emitter at {at(CORNER)} is not a rectangle"]


@pytest.mark.parametrize("side", SIDES)
def test_emitter_out_of_marker(side, tmp_path):
    cell = pnp(side=side)
    [marker] = [p for p in on(cell, layers.PNP_MARKER) if box_of(p)[0] < 0 and box_of(p)[1] < 0]
    cell.gds.remove(marker)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the emitter at {at(CORNER)} is not in n-well under the pnp marker (82/44)"]


def spread(middle_column):
    """Nine labelled units on columns 0, middle_column and 28.44 um, so that the middle of the array is at 15.92 um."""
    cell = gdstk.Cell("spread")
    for x in (0, middle_column, 4 * PITCH):
        for y in (0, PITCH, 2 * PITCH):
            _add_unit(cell, (x, y, x + 3400, y + 3400))
            net = "e1" if (x, y) == (middle_column, PITCH) else "e8"
            cell.add(gdstk.Label(net, ((x + 1700) / 1000, (y + 1700) / 1000), layer=layers.MET2_LABEL[0], texttype=layers.MET2_LABEL[1]),
                     gdstk.Label("b", ((x + 1700) / 1000, (y - BASE_RING) / 1000), layer=layers.MET1_LABEL[0], texttype=layers.MET1_LABEL[1]))
    return cell


@pytest.mark.parametrize("middle_column, problems", [(12525, [off_centre("spread", 1271.25, 0)]),
                                                     (12515, ["spread: no emitter at the middle of the array"])])
def test_emitter_at_the_middle(middle_column, problems):
    # the middle column's emitters end 5 nm past the middle of the array, or 5 nm short of it; the uneven columns
    # put the outer emitters' centroid off the centre once the centre emitter is found
    assert check_units(spread(middle_column), "spread", 3) == problems


# Centroid

MOVED = [(3, CORNER), (3, (2, 1)), (5, CORNER), (5, (3, 2))]


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5), (5, 5), (5, -5)])
@pytest.mark.parametrize("side, unit", MOVED)
def test_outer_emitter_one_grid_step_off(side, unit, dx, dy, tmp_path):
    assert problems_of(move(pnp(side=side), unit, dx, dy), tmp_path) == []


@pytest.mark.parametrize("dx, dy", [(10, 0), (-10, 0), (0, 10), (0, -10), (10, 5), (5, 10), (-5, -10)])
@pytest.mark.parametrize("side, unit", MOVED)
def test_outer_emitter_two_grid_steps_off(side, unit, dx, dy, tmp_path):
    outer = side * side - 1
    assert problems_of(move(pnp(side=side), unit, dx, dy), tmp_path) == [off_centre(NAMES[side], dx / outer, dy / outer, side)]


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, -5)])
@pytest.mark.parametrize("side", SIDES)
def test_centre_emitter_one_grid_step_off(side, dx, dy, tmp_path):
    assert problems_of(move(pnp(side=side), centre_of(side), dx, dy), tmp_path) == [off_centre(NAMES[side], -dx, -dy, side)]


@pytest.mark.parametrize("side", SIDES)
def test_all_emitters_moved_together(side, tmp_path):
    cell = pnp(side=side)
    for column in range(side):
        for row in range(side):
            move(cell, (column, row), 10, -10)
    assert problems_of(cell, tmp_path) == []


# Emitter nets

@pytest.mark.parametrize("side", SIDES)
def test_centre_joined_to_outer(side, tmp_path):
    # an m2 bridge from the e1 bar in the gap to the outer bar of the unit on its right
    cell = pnp(side=side)
    column, row = centre_of(side)
    right = emitter_box(column + 1, row)
    middle = (right[1] + right[3]) // 2
    add(cell, layers.MET2, (right[0] - 2000, middle - 160, right[0] + 500, middle + 160))
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the centre emitter at {at(centre_of(side))} is joined to the outer "
                                           f"emitters (net e1+{outer_of(side)})"]


@pytest.mark.parametrize("side", SIDES)
def test_centre_joined_on_m1(side, tmp_path):
    # an m1 bar from the centre emitter across its own base ring to the left neighbour's emitter; it also
    # shorts both emitters to the base ring on m1
    cell = pnp(side=side)
    column, row = centre_of(side)
    centre, left = emitter_box(column, row), emitter_box(column - 1, row)
    add(cell, layers.MET1, (left[2] - 500, centre[1] + 500, centre[0] + 500, centre[1] + 900))
    assert (f"{NAMES[side]}: the centre emitter at {at(centre_of(side))} is joined to the outer emitters (net b+e1+{outer_of(side)})"
            in problems_of(cell, tmp_path))


@pytest.mark.parametrize("side", SIDES)
def test_centre_label_removed(side, tmp_path):
    cell = pnp(side=side)
    cell.gds.remove(*[label for label in cell.gds.labels if label.text == "e1"])
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the centre emitter at {at(centre_of(side))} is on a net that no label "
                                           f"names, not e1"]


@pytest.mark.parametrize("side", SIDES)
def test_labels_swapped(side, tmp_path):
    cell = pnp(side=side)
    outer_net = outer_of(side)
    for label in cell.gds.labels:
        label.text = {"e1": outer_net, outer_net: "e1"}.get(label.text, label.text)
    outer = [(column, row) for column in range(side) for row in range(side) if (column, row) != centre_of(side)]
    assert sorted(problems_of(cell, tmp_path)) == sorted([f"{NAMES[side]}: the centre emitter at {at(centre_of(side))} is on net "
                                                          f"{outer_net}, not e1"] +
                                                         [f"{NAMES[side]}: the emitter at {at(unit)} is on net e1, not {outer_net}"
                                                          for unit in outer])


def cut_vias(cell, unit):
    emitter = emitter_box(*unit)
    cell.gds.remove(*[p for p in on(cell, layers.VIA) if emitter[0] <= box_of(p)[0] and box_of(p)[2] <= emitter[2]
                      and emitter[1] <= box_of(p)[1] and box_of(p)[3] <= emitter[3]])


def cut_join(cell, unit):
    """Removes the m2 bar that joins a unit of the centre column to its left neighbour."""
    column, row = unit
    left, right = emitter_box(column - 1, row), emitter_box(column, row)
    middle = (left[1] + left[3]) // 2
    remove(cell, layers.MET2, (left[0], middle - BAR // 2, right[2], middle + BAR // 2))


# The corner units reach the outer net only through their column's bar, and a unit of the centre column below or
# above the centre only through its join to the left
@pytest.mark.parametrize("side, unit, damage", [(3, (2, 0), cut_vias), (5, (4, 0), cut_vias), (5, (0, 4), cut_vias),
                                                (3, (1, 0), cut_join), (5, (2, 1), cut_join), (5, (2, 0), cut_join),
                                                (5, (2, 3), cut_join)])
def test_outer_emitter_cut_off(side, unit, damage, tmp_path):
    cell = pnp(side=side)
    damage(cell, unit)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the emitter at {at(unit)} is on a net that no label names, "
                                           f"not {outer_of(side)}"]


# Collector ring

def outer_taps(cell, side):
    inner = {box for column in range(side) for row in range(side) for box in base_taps(cell, (column, row))}
    return [box for box in boxes(cell, layers.TAP) if box not in inner]


@pytest.mark.parametrize("side", SIDES)
def test_collector_ring_opened(side, tmp_path):
    cell = pnp(side=side)
    bottom = min(outer_taps(cell, side), key=lambda box: (box[1], box[3] - box[1]))
    cut(cell, bottom, 8000, 8005)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the p-tap ring is open near (8.000, {bottom[1] / 1000:.3f})"]


@pytest.mark.parametrize("side", SIDES)
def test_collector_ring_removed(side, tmp_path):
    cell = pnp(side=side)
    for box in outer_taps(cell, side):
        remove(cell, layers.TAP, box)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: no p-tap ring (tap 65/44 under psdm 94/20)"]


# Base rings

BASE_UNITS = [(3, CORNER), (3, (1, 1)), (5, CORNER), (5, (1, 1)), (5, (2, 2))]


@pytest.mark.parametrize("side, unit", BASE_UNITS)
@pytest.mark.parametrize("edge", ["bottom", "left"])
def test_base_ring_opened(side, unit, edge, tmp_path):
    cell = pnp(side=side)
    taps = base_taps(cell, unit)
    if edge == "bottom":
        box = min(taps, key=lambda box: (box[1], box[3] - box[1]))
    else:
        box = min(taps, key=lambda box: (box[0], box[2] - box[0]))
    middle = ((box[0] + box[2]) // 2) if edge == "bottom" else ((box[1] + box[3]) // 2)
    cut(cell, box, middle, middle + 5)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the n-tap ring around the emitter at {at(unit)} is open"]


@pytest.mark.parametrize("side, unit", BASE_UNITS)
def test_base_ring_removed(side, unit, tmp_path):
    cell = pnp(side=side)
    for box in base_taps(cell, unit):
        remove(cell, layers.TAP, box)
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: no n-tap ring around the emitter at {at(unit)}"]


@pytest.mark.parametrize("side", SIDES)
def test_base_ring_off_b(side, tmp_path):
    # the top right unit's straps to its two neighbours removed
    cell = pnp(side=side)
    last = side - 1
    unit, left, below = emitter_box(last, last), emitter_box(last - 1, last), emitter_box(last, last - 1)
    x, y = (unit[0] + unit[2]) // 2, (unit[1] + unit[3]) // 2
    remove(cell, layers.MET1, (left[2] + BASE_RING, y - STRAP // 2, unit[0] - BASE_RING, y + STRAP // 2))
    remove(cell, layers.MET1, (x - STRAP // 2, below[3] + BASE_RING, x + STRAP // 2, unit[1] - BASE_RING))
    assert problems_of(cell, tmp_path) == [f"{NAMES[side]}: the n-tap ring around the emitter at {at((last, last))} is on a net "
                                           f"that no label names, not b"]


def nested_rings(open_ring):
    """One emitter in n-well under the marker, inside two n-tap rings, with one of them cut at its bottom."""
    cell = gdstk.Cell("nested")
    for layer, (left, bottom, right, top) in ((layers.DIFF, (0, 0, 3.4, 3.4)), (layers.PSDM, (-0.125, -0.125, 3.525, 3.525)),
                                              (layers.NWELL, (-4, -4, 7.4, 7.4)), (layers.PNP_MARKER, (-4.4, -4.4, 7.8, 7.8))):
        cell.add(gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1]))
    for number, grow in enumerate((0, 1500)):
        ring = gdstk.Cell("ring")
        add_ring(ring, "nwell", (-grow, -grow, 3400 + grow, 3400 + grow))
        taps = [p for p in ring.polygons if (p.layer, p.datatype) == layers.TAP]
        if number == open_ring:
            bottom = min(taps, key=lambda p: (box_of(p)[1], box_of(p)[3] - box_of(p)[1]))
            ring.remove(bottom)
            left, low, right, high = box_of(bottom)
            ring.add(*[gdstk.rectangle((a / 1000, low / 1000), (b / 1000, high / 1000), layer=layers.TAP[0], datatype=layers.TAP[1])
                       for a, b in ((left, 1700), (1705, right))])
        cell.add(*ring.polygons)
        cell.add(*[gdstk.Label("b", label.origin, layer=label.layer, texttype=label.texttype) for label in ring.labels])
    return cell


@pytest.mark.parametrize("open_ring, problems", [(0, ["nested: the n-tap ring around the emitter at (0.000, 0.000) is open"]),
                                                 (1, [])])
def test_smallest_ring_judged(open_ring, problems):
    # whichever of the two rings is open, the inner one is the base ring
    assert check_units(nested_rings(open_ring), "nested", 3) == ["nested: 1 emitters drawn, where the array has 9"] + problems


# Netlist

@pytest.mark.parametrize("drawn, listed", [(5, 3), (3, 5)])
def test_netlist_of_the_other_side(drawn, listed, tmp_path):
    cell = pnp("bandgap_pnp", side=drawn)
    spice = pnp("bandgap_pnp", side=listed).spice
    assert problems_of(cell, tmp_path, spice) == [f"bandgap_pnp: {drawn * drawn} emitters drawn, where the array has {listed * listed}"]


def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


FIVE = pnp(side=5).spice
BAD_NETLISTS = {
    "seven_a_side": (edited(FIVE, " e24 b vss\n", " e48 b vss\n"),
                     ":2: subcircuit cusp_pnp_w3p40_5x5 has the ports e1 e48 b vss, where a PNP array has e1 e8 b vss or e1 e24 b vss"),
    "ports_swapped": (edited(FIVE, " e1 e24 b vss\n", " e24 e1 b vss\n"),
                      ":2: subcircuit cusp_pnp_w3p40_5x5 has the ports e24 e1 b vss, where a PNP array has e1 e8 b vss or e1 e24 b vss"),
    "unit_missing": (edited(FIVE, "xq25 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40\n", ""),
                     ": subcircuit cusp_pnp_w3p40_5x5 holds 24 lines, where the 5 x 5 array has 25 units"),
    "unit_added": (edited(FIVE, ".ends", "xq26 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends"),
                   ": subcircuit cusp_pnp_w3p40_5x5 holds 26 lines, where the 5 x 5 array has 25 units"),
    "unit_on_e1": (edited(FIVE, "xq7 vss b e24", "xq7 vss b e1"),
                   ":9: xq7 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40, where the 5 x 5 array has "
                   "xq7 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    "multiplier": (edited(FIVE, "xq2 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40", "xq2 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1"),
                   ":4: xq2 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1, where the 5 x 5 array has "
                   "xq2 vss b e24 sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    "no_ends": (edited(FIVE, ".ends cusp_pnp_w3p40_5x5", ""), ": no complete subcircuit cusp_pnp_w3p40_5x5"),
    "other_name": (FIVE.replace("cusp_pnp_w3p40_5x5", "cusp_pnp_w3p40_7x7"), ": no complete subcircuit cusp_pnp_w3p40_5x5"),
    "empty": ("", ": no complete subcircuit cusp_pnp_w3p40_5x5"),
}


@pytest.mark.parametrize("case", BAD_NETLISTS)
def test_bad_netlist(case, tmp_path):
    spice, problem = BAD_NETLISTS[case]
    assert problems_of(pnp(side=5), tmp_path, spice) == [f"{tmp_path / 'spice' / 'cusp_pnp_w3p40_5x5.spice'}{problem}"]


@pytest.mark.parametrize("side", SIDES)
def test_missing_netlist(side, tmp_path):
    cell = pnp(side=side)
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    assert check(path, cell.name) == [f"{tmp_path / 'spice' / cell.name}.spice: no such netlist"]


def test_garbled_netlist(tmp_path):
    cell = pnp(side=5)
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    netlist = tmp_path / "spice" / f"{cell.name}.spice"
    netlist.parent.mkdir()
    netlist.write_bytes(GARBAGE)
    problems = check(path, cell.name)
    assert len(problems) == 1 and problems[0].startswith(f"{netlist}: not a readable netlist (")


# Unreadable input

def test_missing_gds(tmp_path):
    assert check(tmp_path / "none.gds", NAME) == [f"{tmp_path / 'none.gds'}: no such GDS"]


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(GARBAGE)
    problems = check(path, NAME)
    assert len(problems) == 1 and problems[0].startswith(f"{path}: not a readable GDS (")


def test_gds_without_cell(tmp_path):
    path = pnp().write_gds(tmp_path / "pnp.gds")
    assert check(path, "cusp_pnp_w0p68_3x3") == [f"{path}: no cell cusp_pnp_w0p68_3x3"]


# Command line

def test_command_line(tmp_path):
    cell = pnp(side=5)
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    command = [sys.executable, "-m", "cusplib.check", "pnp", str(path), cell.name]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1 and "no such netlist" in result.stdout

    cell.write_spice(tmp_path / "spice" / f"{cell.name}.spice")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout == f"PASS pnp {cell.name}\n"
