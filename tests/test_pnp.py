import gdstk
import pytest

from cusplib import layers
from cusplib.primitives.guard_ring import add_ring
from cusplib.primitives.pnp import BASE_RING, NAME, PITCH, STRAP, _add_unit, check, check_units, emitter_box, pnp
from gds_helpers import GARBAGE, add, box_of, boxes, on, remove

CORNER, CENTRE, EDGE = (0, 0), (1, 1), (2, 1)


def problems_of(cell, tmp_path):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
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


def off_centre(name, dx, dy):
    return (f"{name}: the outer emitters' centroid is {dx:.3f} nm and {dy:.3f} nm from the centre emitter's centre in x and y, "
            f"where 0.625 nm (one emitter one grid step off) is allowed")


def resize(cell, unit, width, height):
    emitter = emitter_box(*unit)
    remove(cell, layers.DIFF, emitter)
    return add(cell, layers.DIFF, (emitter[0], emitter[1], emitter[0] + width, emitter[1] + height))


# Clean cell

def test_clean_cell_passes(tmp_path):
    assert problems_of(pnp(), tmp_path) == []


def test_name(tmp_path):
    assert pnp().name == NAME == "cusp_pnp_w3p40_3x3"
    cell = pnp("bandgap_pnp")
    assert cell.spice.splitlines()[1] == ".subckt bandgap_pnp e1 e8 b vss"
    assert problems_of(cell, tmp_path) == []


def test_subcircuit():
    lines = pnp().spice.splitlines()
    devices = [line for line in lines if line.startswith("x")]
    assert ".subckt cusp_pnp_w3p40_3x3 e1 e8 b vss" in lines
    assert devices[0] == "xq1 vss b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert devices[1:] == [f"xq{number} vss b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40" for number in range(2, 10)]
    assert "m=" not in pnp().spice


def test_emitters_and_pins():
    cell = pnp()
    assert boxes(cell, layers.DIFF) == sorted(emitter_box(column, row) for column in range(3) for row in range(3))
    assert {pin.name: pin.layer for pin in cell.pins} == {"e1": layers.MET2, "e8": layers.MET2, "b": layers.MET1, "vss": layers.MET1}


# Emitters

@pytest.mark.parametrize("unit", [CORNER, CENTRE, EDGE])
def test_emitter_removed(unit, tmp_path):
    cell = remove(pnp(), layers.DIFF, emitter_box(*unit))
    assert problems_of(cell, tmp_path) == [f"{NAME}: 8 emitters drawn, where the array has 9"]


def test_no_emitter(tmp_path):
    cell = pnp()
    cell.gds.remove(*on(cell, layers.DIFF))
    assert problems_of(cell, tmp_path) == [f"{NAME}: no emitter (diff 65/20 under psdm 94/20)"]


def test_emitter_without_implant(tmp_path):
    cell = pnp()
    emitter = emitter_box(*CORNER)
    [implant] = [p for p in on(cell, layers.PSDM) if box_of(p) == (emitter[0] - 125, emitter[1] - 125, emitter[2] + 125, emitter[3] + 125)]
    cell.gds.remove(implant)
    assert problems_of(cell, tmp_path) == [f"{NAME}: 8 emitters drawn, where the array has 9"]


@pytest.mark.parametrize("width, height", [(3395, 3400), (3405, 3400), (3400, 3395), (3400, 3405), (3395, 3405), (3405, 3395)])
@pytest.mark.parametrize("unit", [CORNER, CENTRE])
def test_emitter_wrong_size(unit, width, height, tmp_path):
    # the resized centre emitter's own centre moves by half the change, which the centroid check also reports
    cell = resize(pnp(), unit, width, height)
    shifted = [off_centre(NAME, (3400 - width) / 2, (3400 - height) / 2)] if unit == CENTRE else []
    assert problems_of(cell, tmp_path) == [f"{NAME}: the emitter at {at(unit)} is {width / 1000:.3f} x {height / 1000:.3f} um, "
                                           f"where the device's is 3.400 x 3.400 um"] + shifted


def test_emitter_not_a_rectangle(tmp_path):
    # a notch of one grid step keeps the bounds at 3.40 x 3.40
    cell = pnp()
    left, bottom, right, top = emitter_box(*CORNER)
    remove(cell, layers.DIFF, (left, bottom, right, top))
    add(cell, layers.DIFF, (left, bottom + 5, right, top), (left + 5, bottom, right, bottom + 5))
    assert problems_of(cell, tmp_path) == [f"{NAME}: the emitter at {at(CORNER)} is not a rectangle"]


def test_emitter_out_of_marker(tmp_path):
    cell = pnp()
    [marker] = [p for p in on(cell, layers.PNP_MARKER) if box_of(p)[0] < 0 and box_of(p)[1] < 0]
    cell.gds.remove(marker)
    assert problems_of(cell, tmp_path) == [f"{NAME}: the emitter at {at(CORNER)} is not in n-well under the pnp marker (82/44)"]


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
    assert check_units(spread(middle_column), "spread") == problems


# Centroid

@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5), (5, 5), (5, -5)])
@pytest.mark.parametrize("unit", [CORNER, EDGE])
def test_outer_emitter_one_grid_step_off(unit, dx, dy, tmp_path):
    assert problems_of(move(pnp(), unit, dx, dy), tmp_path) == []


@pytest.mark.parametrize("dx, dy", [(10, 0), (-10, 0), (0, 10), (0, -10), (10, 5), (5, 10), (-5, -10)])
@pytest.mark.parametrize("unit", [CORNER, EDGE])
def test_outer_emitter_two_grid_steps_off(unit, dx, dy, tmp_path):
    assert problems_of(move(pnp(), unit, dx, dy), tmp_path) == [off_centre(NAME, dx / 8, dy / 8)]


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, -5)])
def test_centre_emitter_one_grid_step_off(dx, dy, tmp_path):
    assert problems_of(move(pnp(), CENTRE, dx, dy), tmp_path) == [off_centre(NAME, -dx, -dy)]


def test_all_emitters_moved_together(tmp_path):
    cell = pnp()
    for column in range(3):
        for row in range(3):
            move(cell, (column, row), 10, -10)
    assert problems_of(cell, tmp_path) == []


# Emitter nets

def test_centre_joined_to_outer(tmp_path):
    # an m2 bridge from the e1 bar in the gap to the e8 bar of the unit on its right
    cell = pnp()
    right = emitter_box(*EDGE)
    middle = (right[1] + right[3]) // 2
    add(cell, layers.MET2, (right[0] - 2000, middle - 160, right[0] + 500, middle + 160))
    assert problems_of(cell, tmp_path) == [f"{NAME}: the centre emitter at {at(CENTRE)} is joined to the outer emitters (net e1+e8)"]


def test_centre_joined_on_m1(tmp_path):
    # an m1 bar from the centre emitter across its own base ring to the left neighbour's emitter; it also
    # shorts both emitters to the base ring on m1
    cell = pnp()
    centre, left = emitter_box(*CENTRE), emitter_box(0, 1)
    add(cell, layers.MET1, (left[2] - 500, centre[1] + 500, centre[0] + 500, centre[1] + 900))
    assert f"{NAME}: the centre emitter at {at(CENTRE)} is joined to the outer emitters (net b+e1+e8)" in problems_of(cell, tmp_path)


def test_centre_label_removed(tmp_path):
    cell = pnp()
    cell.gds.remove(*[label for label in cell.gds.labels if label.text == "e1"])
    assert problems_of(cell, tmp_path) == [f"{NAME}: the centre emitter at {at(CENTRE)} is on a net that no label names, not e1"]


def test_labels_swapped(tmp_path):
    cell = pnp()
    for label in cell.gds.labels:
        label.text = {"e1": "e8", "e8": "e1"}.get(label.text, label.text)
    outer = [(column, row) for column in range(3) for row in range(3) if (column, row) != CENTRE]
    assert sorted(problems_of(cell, tmp_path)) == sorted([f"{NAME}: the centre emitter at {at(CENTRE)} is on net e8, not e1"] +
                                                         [f"{NAME}: the emitter at {at(unit)} is on net e1, not e8" for unit in outer])


def test_outer_emitter_cut_off(tmp_path):
    # the bottom right unit reaches e8 only through the right column's m2 bar
    cell = pnp()
    unit = (2, 0)
    emitter = emitter_box(*unit)
    cell.gds.remove(*[p for p in on(cell, layers.VIA) if emitter[0] <= box_of(p)[0] and box_of(p)[2] <= emitter[2]
                      and emitter[1] <= box_of(p)[1] and box_of(p)[3] <= emitter[3]])
    assert problems_of(cell, tmp_path) == [f"{NAME}: the emitter at {at(unit)} is on a net that no label names, not e8"]


# Collector ring

def outer_taps(cell):
    inner = {box for column in range(3) for row in range(3) for box in base_taps(cell, (column, row))}
    return [box for box in boxes(cell, layers.TAP) if box not in inner]


def test_collector_ring_opened(tmp_path):
    cell = pnp()
    bottom = min(outer_taps(cell), key=lambda box: (box[1], box[3] - box[1]))
    cut(cell, bottom, 8000, 8005)
    assert problems_of(cell, tmp_path) == [f"{NAME}: the p-tap ring is open near (8.000, {bottom[1] / 1000:.3f})"]


def test_collector_ring_removed(tmp_path):
    cell = pnp()
    for box in outer_taps(cell):
        remove(cell, layers.TAP, box)
    assert problems_of(cell, tmp_path) == [f"{NAME}: no p-tap ring (tap 65/44 under psdm 94/20)"]


# Base rings

@pytest.mark.parametrize("unit", [CORNER, CENTRE])
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_base_ring_opened(unit, side, tmp_path):
    cell = pnp()
    taps = base_taps(cell, unit)
    if side == "bottom":
        box = min(taps, key=lambda box: (box[1], box[3] - box[1]))
    else:
        box = min(taps, key=lambda box: (box[0], box[2] - box[0]))
    middle = ((box[0] + box[2]) // 2) if side == "bottom" else ((box[1] + box[3]) // 2)
    cut(cell, box, middle, middle + 5)
    assert problems_of(cell, tmp_path) == [f"{NAME}: the n-tap ring around the emitter at {at(unit)} is open"]


@pytest.mark.parametrize("unit", [CORNER, CENTRE])
def test_base_ring_removed(unit, tmp_path):
    cell = pnp()
    for box in base_taps(cell, unit):
        remove(cell, layers.TAP, box)
    assert problems_of(cell, tmp_path) == [f"{NAME}: no n-tap ring around the emitter at {at(unit)}"]


def test_base_ring_off_b(tmp_path):
    # the top right unit's straps to its two neighbours removed
    cell = pnp()
    unit, left, below = emitter_box(2, 2), emitter_box(1, 2), emitter_box(2, 1)
    x, y = (unit[0] + unit[2]) // 2, (unit[1] + unit[3]) // 2
    remove(cell, layers.MET1, (left[2] + BASE_RING, y - STRAP // 2, unit[0] - BASE_RING, y + STRAP // 2))
    remove(cell, layers.MET1, (x - STRAP // 2, below[3] + BASE_RING, x + STRAP // 2, unit[1] - BASE_RING))
    assert problems_of(cell, tmp_path) == [f"{NAME}: the n-tap ring around the emitter at {at((2, 2))} is on a net that no label "
                                           f"names, not b"]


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
    assert check_units(nested_rings(open_ring), "nested") == ["nested: 1 emitters drawn, where the array has 9"] + problems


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
