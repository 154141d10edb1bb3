import re

import gdstk
import pytest

import cusplib.build
from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives.poly_resistor import slot_columns
from cusplib.primitives.resistor_string import check, least_pitch, resistor_string
from gds_helpers import GARBAGE, add, box_of, boxes, on, remove


def six_segment():
    return resistor_string(**library.SIX_SEGMENT_STRING)


def folded():
    return resistor_string(**library.FOLDED_STRING)


def problems_of(cell, tmp_path):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    return check(path, cell.name)


def hole(cell):
    """Inner edges of the ring's tap, in nm."""
    taps = boxes(cell, layers.TAP)
    upright = [box for box in taps if box[3] - box[1] > box[2] - box[0]]
    lying = [box for box in taps if box[3] - box[1] <= box[2] - box[0]]
    return (min(box[2] for box in upright), min(box[3] for box in lying),
            max(box[0] for box in upright), max(box[1] for box in lying))


def column(cell, index):
    """Polygons and labels of resistor `index`, counted from the left dummy, out to the middle of the gaps
    on either side; a dummy's column runs out to the ring."""
    markers = boxes(cell, layers.POLY_RESISTOR)
    left, _, right, _ = markers[index]
    half_gap = (markers[1][0] - markers[0][2]) // 2
    inner = hole(cell)
    low = inner[0] if index == 0 else left - half_gap
    high = inner[2] if index == len(markers) - 1 else right + half_gap

    def within(box):
        return low <= box[0] and box[2] <= high and inner[1] <= box[1] and box[3] <= inner[3]

    polygons = [p for p in cell.gds.polygons if within(box_of(p))]
    texts = [label for label in cell.gds.labels if within(2 * tuple(round(v * 1000) for v in label.origin))]
    return polygons, texts


def shift_column(cell, index, dx=0, dy=0):
    polygons, texts = column(cell, index)
    for polygon in polygons:
        polygon.translate(dx / 1000, dy / 1000)
    for label in texts:
        label.origin = (label.origin[0] + dx / 1000, label.origin[1] + dy / 1000)
    return cell


def head_m1(cell, index, end):
    """m1 box of the bottom (0) or top (1) head of resistor `index`."""
    left, bottom, right, top = boxes(cell, layers.POLY_RESISTOR)[index]
    heads = [box for box in boxes(cell, layers.MET1) if box[0] == left - 10 and box[2] == right + 10]
    return sorted(heads, key=lambda box: box[1])[0 if end == 0 else -1]


def devices(cell):
    return [line.split() for line in cell.spice.splitlines() if line.startswith("x")]


# Library strings as built

@pytest.mark.parametrize("build", [six_segment, folded])
def test_library_strings_pass(build, tmp_path):
    assert problems_of(build(), tmp_path) == []


# Heads

def test_one_mcon_missing(tmp_path):
    cell = six_segment()
    head = head_m1(cell, 3, 1)
    mcons = [p for p in on(cell, layers.MCON) if head[0] <= box_of(p)[0] and box_of(p)[2] <= head[2]
             and head[1] <= box_of(p)[1] and box_of(p)[3] <= head[3]]
    assert len(mcons) == 6
    cell.gds.remove(mcons[2])
    problems = problems_of(cell, tmp_path)
    assert any("head r1 of the resistor at (2.100, 0.000) has 5 mcons, not its array of 1 x 6" in problem for problem in problems)


def test_mcon_array_missing(tmp_path):
    cell = six_segment()
    head = head_m1(cell, 2, 1)
    cell.gds.remove(*[p for p in on(cell, layers.MCON) if head[0] <= box_of(p)[0] and box_of(p)[2] <= head[2]
                      and head[1] <= box_of(p)[1] and box_of(p)[3] <= head[3]])
    problems = problems_of(cell, tmp_path)
    assert any("head r1 of the resistor at (1.400, 0.000) has 0 mcons" in problem for problem in problems)


# Dummies

@pytest.mark.parametrize("build", [six_segment, folded])
@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_missing(build, end, tmp_path):
    cell = build()
    count = len(boxes(cell, layers.POLY_RESISTOR))
    polygons, texts = column(cell, 0 if end == "left" else count - 1)
    assert texts == []
    cell.gds.remove(*polygons)
    assert len(boxes(cell, layers.POLY_RESISTOR)) == count - 1
    assert any(f"no dummy at the {end} end" in problem for problem in problems_of(cell, tmp_path))


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_not_strapped(end, tmp_path):
    cell = six_segment()
    inner = hole(cell)
    [strap] = [p for p in on(cell, layers.MET1) if (box_of(p)[0] == inner[0] if end == "left" else box_of(p)[2] == inner[2])]
    cell.gds.remove(strap)
    assert any(f"no dummy at the {end} end" in problem for problem in problems_of(cell, tmp_path))


# Stripe spacing

@pytest.mark.parametrize("shift, gap", [(0, None), (-5, "0.505"), (5, "0.505")])
def test_last_stripe_shifted(shift, gap, tmp_path):
    cell = six_segment()
    last = len(boxes(cell, layers.POLY_RESISTOR)) - 2
    problems = problems_of(shift_column(cell, last, dx=shift), tmp_path)
    if gap is None:
        assert problems == []
    else:
        assert any("licon.2c" in problem and f"are {gap} um apart" in problem for problem in problems)


# One odd stripe

def test_stripe_of_another_width(tmp_path):
    cell = six_segment()
    marker = boxes(cell, layers.POLY_RESISTOR)[3]
    left, right = marker[0], marker[2]
    for polygon in cell.gds.polygons:
        box = box_of(polygon)
        layer = (polygon.layer, polygon.datatype)
        widened = {layers.POLY_RESISTOR: (left, right), layers.POLY: (left, right), layers.LI: (left, right),
                   layers.MET1: (left - 10, right + 10)}
        if layer in widened and (box[0], box[2]) == widened[layer]:
            cell.gds.remove(polygon)
            add(cell, layer, (box[0], box[1], box[2] + 5, box[3]))
    assert boxes(cell, layers.POLY_RESISTOR)[3] == (left, 0, right + 5, 10000)
    problems = problems_of(cell, tmp_path)
    assert any("more than one W: 0.35, 0.355 um" in problem for problem in problems)


@pytest.mark.parametrize("change, lengths", [(5, "10, 10.005"), (-5, "9.995, 10")])
def test_stripe_of_another_length(change, lengths, tmp_path):
    # the marker's top edge alone moves, so the stripe no longer lines up either
    cell = six_segment()
    marker = boxes(cell, layers.POLY_RESISTOR)[3]
    remove(cell, layers.POLY_RESISTOR, marker)
    add(cell, layers.POLY_RESISTOR, (marker[0], marker[1], marker[2], marker[3] + change))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: resistors of more than one L: {lengths} um",
                                           f"{cell.name}: resistors that do not line up at both ends"]


def test_stripe_of_another_pitch(tmp_path):
    # The right dummy is moved out by 5 nm, which widens the last gap alone. Its poly then comes 5 nm nearer
    # the edges of the rpm and npc, which are drawn at their least enclosure.
    cell = shift_column(six_segment(), 7, dx=5)
    assert problems_of(cell, tmp_path) == [
        f"{cell.name}: rpm.3: rpm encloses the poly by 0.195 um, under 0.2 um, near (5.450, -2.320)",
        f"{cell.name}: rpm.5: npc encloses the resistor poly by 0.090 um, under 0.095 um, near (5.345, -0.095)",
        f"{cell.name}: resistors of more than one pitch: 0.7, 0.705 um",
    ]


def test_stripe_out_of_line(tmp_path):
    # the whole column moves, so its poly also comes 5 nm nearer the top edge of the rpm
    cell = shift_column(six_segment(), 3, dy=5)
    assert problems_of(cell, tmp_path) == [
        f"{cell.name}: rpm.3: rpm encloses the poly by 0.195 um, under 0.2 um, near (1.900, 12.320)",
        f"{cell.name}: resistors that do not line up at both ends",
    ]


@pytest.mark.parametrize("kept, count", [(0, "0 resistors"), (1, "1 resistor"), (2, "2 resistors")])
def test_too_few_resistors(kept, count, tmp_path):
    cell = six_segment()
    markers = boxes(cell, layers.POLY_RESISTOR)
    for marker in markers[:-kept] if kept == 1 else markers[1:-1] if kept == 2 else markers:
        remove(cell, layers.POLY_RESISTOR, marker)
    assert len(boxes(cell, layers.POLY_RESISTOR)) == kept
    expected = [] if kept else [f"{cell.name}: no poly resistor marker (66/13)"]
    expected.append(f"{cell.name}: {count}, where a string has a dummy at each end and one segment or more")
    assert problems_of(cell, tmp_path) == expected


# Inner head on vss

@pytest.mark.parametrize("index, end", [(1, 0), (3, 1), (6, 0)])
def test_inner_head_on_vss(index, end, tmp_path):
    cell = six_segment()
    head = head_m1(cell, index, end)
    inner = hole(cell)
    if end == 0:
        add(cell, layers.MET1, (head[0], inner[1] - 10, head[2], head[1] + 10))
    else:
        add(cell, layers.MET1, (head[0], head[3] - 10, head[2], inner[3] + 10))
    left = boxes(cell, layers.POLY_RESISTOR)[index][0]
    problems = problems_of(cell, tmp_path)
    assert any(f"resistor at ({left / 1000:.3f}, 0.000) inside the string has a head on vss" in problem for problem in problems)


# Unreadable input

def test_missing_gds(tmp_path):
    problems = check(tmp_path / "none.gds", six_segment().name)
    assert len(problems) == 1 and "no such GDS" in problems[0]


def test_gds_without_cell(tmp_path):
    cell = six_segment()
    path = cell.write_gds(tmp_path / "string.gds")
    problems = check(path, folded().name)
    assert len(problems) == 1 and f"no cell {folded().name}" in problems[0]


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(GARBAGE)
    problems = check(path, six_segment().name)
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


# Generator

def test_least_pitch():
    assert least_pitch(350) == 700
    assert slot_columns(1000) == (1, 405)
    assert least_pitch(1000) == 1000 + 210


def test_pitch_over_least(tmp_path):
    cell = resistor_string(6, taps=(0, 4, 6), pitch_um=0.8)
    assert "_p0p80" in cell.name
    markers = boxes(cell, layers.POLY_RESISTOR)
    assert {b[0] - a[0] for a, b in zip(markers, markers[1:])} == {800}
    assert problems_of(cell, tmp_path) == []


TAPS_WITHOUT_AN_END = ({"segments": 6, "taps": (0, 4)}, "taps (0, 4) must include both ends, 0 and 6, and lie between them")
PITCH_UNDER_LEAST = ({"segments": 6, "taps": (0, 4, 6), "pitch_um": 0.695},
                     "pitch = 0.695 um is under the 0.7 um that W = 0.35 um allows "
                     "(poly.2, li.3, m1.2 and licon.2c between neighbouring heads)")
REFUSED = [
    TAPS_WITHOUT_AN_END,
    ({"segments": 6, "taps": (4, 6)}, "taps (4, 6) must include both ends, 0 and 6, and lie between them"),
    ({"segments": 6, "taps": (0, 4, 7)}, "taps (0, 4, 7) must include both ends, 0 and 6, and lie between them"),
    ({"segments": 6, "taps": (0, 2.5, 6)}, "taps must be whole numbers of segments, not (0, 2.5, 6)"),
    ({"segments": 6, "taps": (0, "4", 6)}, "taps must be whole numbers of segments, not (0, '4', 6)"),
    ({"segments": 6, "taps": (0, True, 6)}, "taps must be whole numbers of segments, not (0, True, 6)"),
    ({"segments": 0}, "segments must be a whole number of 1 or more, not 0"),
    ({"segments": 2.0}, "segments must be a whole number of 1 or more, not 2.0"),
    ({"segments": 6, "stripes": True}, "stripes must be a whole number of 1 or more, not True"),
    ({"segments": 6, "stripes": 0}, "stripes must be a whole number of 1 or more, not 0"),
    ({"segments": 6, "width_um": 0.34}, "W = 0.34 um is under the 0.35 um minimum of res_high_po (P+ poly.1a); draw W = 0.35 um or wider"),
    ({"segments": 6, "width_um": "0.35"}, "W must be a number in um, not '0.35'"),
    ({"segments": 6, "length_um": 0.505},
     "L = 0.505 um is under the 0.51 um shortest body of res_high_po (P+ poly.1a on the marker less 0.08 um of licon.8a "
     "terminal at each end); draw L = 0.51 um or longer"),
    PITCH_UNDER_LEAST,
    ({"segments": 6, "pitch_um": 0.7025}, "pitch = 0.7025 um is off the 5 nm grid"),
]


@pytest.mark.parametrize("arguments, message", REFUSED)
def test_refused(arguments, message):
    with pytest.raises(LayoutError) as error:
        resistor_string(**arguments)
    assert str(error.value) == message


@pytest.mark.parametrize("arguments, message", [TAPS_WITHOUT_AN_END, PITCH_UNDER_LEAST])
def test_build_writes_nothing_for_a_refused_string(arguments, message, tmp_path, monkeypatch):
    # the refused string goes last, so that a build writing each cell as it is made would leave files behind
    def cells():
        return library.cells() + [resistor_string(**arguments)]

    monkeypatch.setattr(cusplib.build, "cells", cells)
    with pytest.raises(LayoutError, match=re.escape(message)):
        cusplib.build.main([str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


def test_spice_six_segment():
    cell = six_segment()
    lines = cell.spice.splitlines()
    assert f".subckt {cell.name} tap0 tap4 tap6 vss" in lines
    found = devices(cell)
    dummies = [device for device in found if device[1:4] == ["vss", "vss", "vss"]]
    active = [device for device in found if device not in dummies]
    assert len(dummies) == 2 and len(active) == 6
    for device in found:
        assert device[4] == "sky130_fd_pr__res_high_po"
        assert device[5:] == ["w=0.35", "l=10"]
    assert all(device[3] == "vss" for device in active)

    nodes = [active[0][1]] + [device[2] for device in active]
    assert all(before[2] == after[1] for before, after in zip(active, active[1:]))
    assert len(set(nodes)) == len(nodes)
    assert nodes[0] == "tap0" and nodes[4] == "tap4" and nodes[6] == "tap6"
    assert not any(node.startswith("tap") for node in nodes[1:4] + nodes[5:6])


def test_spice_folded():
    found = [device for device in devices(folded()) if device[1:4] != ["vss", "vss", "vss"]]
    nodes = [found[0][1]] + [device[2] for device in found]
    assert len(found) == 4
    assert [nodes.index(tap) for tap in ("tap0", "tap1", "tap2")] == [0, 2, 4]


@pytest.mark.parametrize("build, names", [(six_segment, ["tap0", "tap4", "tap6", "vss"]), (folded, ["tap0", "tap1", "tap2", "vss"])])
def test_pin_labels_on_m1(build, names):
    cell = build()
    met1 = on(cell, layers.MET1)
    texts = cell.gds.get_labels(layer=layers.MET1_LABEL[0], texttype=layers.MET1_LABEL[1])
    assert sorted(label.text for label in texts) == sorted(names)
    for label in texts:
        assert any(gdstk.inside([label.origin], [polygon])[0] for polygon in met1), label.text


def test_tap_pins_on_their_nodes():
    cell = six_segment()
    pins = {pin.name: pin.box for pin in cell.pins}
    assert pins["tap0"] == head_m1(cell, 1, 0)
    assert pins["tap6"] == head_m1(cell, 6, 0)
    assert pins["tap4"][0] == head_m1(cell, 4, 0)[0] and pins["tap4"][2] == head_m1(cell, 5, 0)[2]


# Other sizes

@pytest.mark.parametrize(
    "arguments, slots",
    [
        ({"segments": 6, "width_um": 1.01, "taps": (0, 4, 6)}, 2),
        ({"segments": 2, "stripes": 2, "width_um": 1.01}, 2),
        ({"segments": 6, "length_um": 0.51, "taps": (0, 4, 6)}, 1),
        ({"segments": 3, "width_um": 1.00}, 1),
        ({"segments": 1}, 1),
    ],
)
def test_other_sizes_pass(arguments, slots, tmp_path):
    cell = resistor_string(**arguments)
    markers = boxes(cell, layers.POLY_RESISTOR)
    head_slots = [box for box in boxes(cell, layers.LICON) if box[3] - box[1] == 2000]
    assert len(head_slots) == 2 * slots * len(markers)
    assert problems_of(cell, tmp_path) == []


# One npc, one rpm, one psdm

@pytest.mark.parametrize("build", [six_segment, folded])
def test_one_implant_of_each_over_the_string(build):
    cell = build()
    bodies = boxes(cell, layers.POLY)
    span = (min(box[0] for box in bodies), min(box[1] for box in bodies), max(box[2] for box in bodies), max(box[3] for box in bodies))
    for layer in (layers.NPC, layers.RPM):
        [implant] = boxes(cell, layer)
        assert implant[0] < span[0] and implant[1] < span[1] and span[2] < implant[2] and span[3] < implant[3]
    string_psdm = [box for box in boxes(cell, layers.PSDM) if box[0] < span[0] < box[2] and box[1] < span[1] < box[3]]
    assert len(string_psdm) == 1
