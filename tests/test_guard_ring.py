import gdstk
import pytest

from cusplib import build as build_module
from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives.guard_ring import add_ring, check, checker, guard_ring, least_box
from cusplib.primitives.mos_array import mos_array
from cusplib.primitives.poly_resistor import poly_resistor
from cusplib.primitives.resistor_string import resistor_string
from gds_helpers import GARBAGE, add, box_of, boxes, on


SIZES_UM = [(5.0, 5.0), (1.24, 3.2), (3.2, 1.24), (20.0, 7.0), (1.24, 1.24)]
FORMS = [("ptap", False), ("nwell", False), ("ptap", True), ("nwell", True)]


def problems_of(cell, tmp_path, kind=None):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    return cell.check(path, cell.name) if kind is None else check(path, cell.name, kind)


def sides(cell, layer=layers.TAP):
    """The ring's four rectangles on a layer, by side."""
    found = boxes(cell, layer)
    upright = sorted((box for box in found if box[3] - box[1] > box[2] - box[0]), key=lambda box: box[0])
    lying = sorted((box for box in found if box[3] - box[1] <= box[2] - box[0]), key=lambda box: box[1])
    assert len(upright) == len(lying) == 2
    return {"left": upright[0], "right": upright[1], "bottom": lying[0], "top": lying[1]}


def centre_line(cell):
    band = sides(cell)
    return ((band["left"][0] + band["left"][2]) // 2, (band["bottom"][1] + band["bottom"][3]) // 2,
            (band["right"][0] + band["right"][2]) // 2, (band["top"][1] + band["top"][3]) // 2)


def hole(cell):
    band = sides(cell)
    return band["left"][2], band["bottom"][3], band["right"][0], band["top"][1]


def centres(cell, layer):
    return [((left + right) // 2, (bottom + top) // 2) for left, bottom, right, top in boxes(cell, layer)]


def split(cell, layer, side, low, high):
    """Replaces one side's rectangle by two, leaving the span low..high between them."""
    box = sides(cell, layer)[side]
    [polygon] = [p for p in on(cell, layer) if box_of(p) == box]
    cell.gds.remove(polygon)
    if side in ("bottom", "top"):
        add(cell, layer, (box[0], box[1], low, box[3]), (high, box[1], box[2], box[3]))
    else:
        add(cell, layer, (box[0], box[1], box[2], low), (box[0], high, box[2], box[3]))
    return cell


def bottom_contacts(cell, layer, gaps, pitch=500):
    """Redraws the contacts between the bottom corners: first at the given gaps from the left corner, then
    every `pitch` while the right corner is further than that."""
    left, y, right, _ = centre_line(cell)
    cell.gds.remove(*[p for p in on(cell, layer) if (box_of(p)[1] + box_of(p)[3]) // 2 == y
                      and left < (box_of(p)[0] + box_of(p)[2]) // 2 < right])
    placed, x = [], left
    for gap in gaps:
        x += gap
        placed.append(x)
    while right - x > pitch:
        x += pitch
        placed.append(x)
    add(cell, layer, *[(x - 85, y - 85, x + 85, y + 85) for x in placed])
    return placed


def two_rings(first, second, offsets, name):
    """One cell holding both rings' shapes, drawn in the given order."""
    combined = gdstk.Cell(name)
    for ring, (dx, dy) in zip((first, second), offsets):
        combined.add(*[polygon.copy().translate(dx, dy) for polygon in ring.gds.polygons])
        combined.add(*[gdstk.Label(label.text, (label.origin[0] + dx, label.origin[1] + dy), layer=label.layer,
                                   texttype=label.texttype) for label in ring.gds.labels])
    return combined


def write(gds_cell, path):
    library_out = gdstk.Library("cusplib", unit=1e-6, precision=1e-9)
    library_out.add(gds_cell)
    library_out.write_gds(path)
    return path


# Rings alone

@pytest.mark.parametrize("kind, thick", FORMS)
@pytest.mark.parametrize("size", SIZES_UM)
def test_ring_alone_passes(kind, thick, size, tmp_path):
    assert problems_of(guard_ring(kind, size, thick), tmp_path) == []


@pytest.mark.parametrize("kind, size", [("ptap", (0.35, 0.35)), ("ptap", (0.005, 0.005)), ("nwell", (0.51, 0.51)), ("nwell", (0.51, 5.0))])
def test_small_thin_ring_passes(kind, size, tmp_path):
    assert problems_of(guard_ring(kind, size), tmp_path) == []


@pytest.mark.parametrize("kind, thick", FORMS)
@pytest.mark.parametrize("size", SIZES_UM)
@pytest.mark.parametrize("layer, least", [(layers.LICON, 340), (layers.MCON, 360)])
def test_contact_spacing_along_sides(kind, thick, size, layer, least):
    cell = guard_ring(kind, size, thick)
    line = centre_line(cell)
    points = centres(cell, layer)
    corners = [(x, y) for x in (line[0], line[2]) for y in (line[1], line[3])]
    assert all(corner in points for corner in corners)
    assert all(x in (line[0], line[2]) or y in (line[1], line[3]) for x, y in points)
    for fixed, axis, along in ((line[1], 1, 0), (line[3], 1, 0), (line[0], 0, 1), (line[2], 0, 1)):
        row = sorted(point[along] for point in points if point[axis] == fixed)
        steps = [b - a for a, b in zip(row, row[1:])]
        assert steps and least <= min(steps) and max(steps) <= 500, (fixed, steps)


def test_library_rings():
    names = [cell.name for cell in library.cells() if cell.name.startswith("cusp_ring_")]
    assert names == ["cusp_ring_nwell_w5p00_h5p00", "cusp_ring_nwell_w0p51_h0p51", "cusp_ring_nwell_hv_w1p24_h1p24"]


# Smallest n-well box: nwell.2a across the hole, nwell.8 under hvi

@pytest.mark.parametrize("thick, least, rule", [(False, 510, "nwell.2a (1.27 um between n-wells)"),
                                                (True, 1240, "nwell.8 (2.0 um between n-wells under hvi)")])
@pytest.mark.parametrize("narrow", ["width", "height"])
def test_nwell_box_at_its_limit(thick, least, rule, narrow, tmp_path):
    assert least_box("nwell", thick) == least
    long_side = 5.0
    at = (least / 1000, long_side) if narrow == "width" else (long_side, least / 1000)
    under = tuple(side - 0.005 if side != long_side else side for side in at)
    assert problems_of(guard_ring("nwell", at, thick), tmp_path) == []
    form = "thick-oxide n-well" if thick else "n-well"
    with pytest.raises(LayoutError) as error:
        guard_ring("nwell", under, thick)
    assert str(error.value) == (f"a box of {under[0]:g} x {under[1]:g} um leaves the hole of the {form} ring under {rule}; "
                                f"draw a box of at least {least / 1000:g} um a side")


def test_small_box_refused_in_another_cell():
    with pytest.raises(LayoutError, match="under nwell.8"):
        add_ring(gdstk.Cell("array"), "nwell", (0, 0, 1235, 20000), thick_oxide=True)


def test_refused_ring_writes_nothing(tmp_path, monkeypatch):
    # the build makes every cell before it writes one, so a refused size leaves the folder empty
    monkeypatch.setattr(build_module, "cells", lambda: library.cells() + [guard_ring("nwell", (0.505, 0.505))])
    with pytest.raises(LayoutError, match="nwell.2a"):
        build_module.main([str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


# Thick-oxide form

@pytest.mark.parametrize("kind, outer_layer, margin", [("ptap", layers.TAP, 185), ("nwell", layers.NWELL, 0)])
def test_thick_ring_under_hvi(kind, outer_layer, margin):
    cell = guard_ring(kind, (5.0, 5.0), thick_oxide=True)
    assert cell.name == f"cusp_ring_{kind}_hv_w5p00_h5p00"
    band = sides(cell, outer_layer)
    outer = (band["left"][0], band["bottom"][1], band["right"][2], band["top"][3])
    assert boxes(cell, layers.HVI) == [(outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)]
    assert boxes(guard_ring(kind, (5.0, 5.0)), layers.HVI) == []


def test_thick_ring_around_cell_named():
    resistor = poly_resistor(0.35, 10)
    assert guard_ring("nwell", around=resistor, thick_oxide=True).name == f"{resistor.name}_nwell_hv_ring"


@pytest.mark.parametrize("mirror", [library.NMOS_MIRROR, library.PMOS_MIRROR])
@pytest.mark.parametrize("kind", ["ptap", "nwell"])
@pytest.mark.parametrize("thick", [False, True])
def test_ring_around_5v_array(mirror, kind, thick, tmp_path):
    # an n-well ring ends 0.38 um from a PMOS array's own n-well, and a thin one leaves an NMOS array under hvi.5
    array = mos_array(**mirror)
    refusal = None
    if kind == "nwell" and mirror["device"] == "pfet":
        refusal = (f"{array.name} has n-well of its own, which would end 0.38 um from the ring's n-well, under nwell.2a "
                   f"and nwell.8; tie that well with the cell's own n-well ring")
    elif kind == "nwell" and not thick:
        refusal = (f"{array.name} holds 5 V devices under hvi, which a thin-oxide n-well ring leaves under hvi.5; draw the "
                   f"ring with thick_oxide=True")
    if refusal:
        with pytest.raises(LayoutError) as error:
            guard_ring(kind, around=array, thick_oxide=thick)
        assert str(error.value) == refusal
        return
    ring = guard_ring(kind, around=array, thick_oxide=thick)
    combined = gdstk.Cell("array_in_ring")
    combined.add(*[polygon.copy() for polygon in array.gds.polygons + ring.gds.polygons])
    combined.add(*[label.copy() for label in ring.gds.labels])
    assert check(write(combined, tmp_path / "combined.gds"), "array_in_ring", kind) == []


# Open rings

@pytest.mark.parametrize("kind", ["ptap", "nwell"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_tap_cut(kind, side, tmp_path):
    cell = split(guard_ring(kind, (5.0, 5.0)), layers.TAP, side, 2500, 2505)
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and "is open" in problems[0]


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_tap_cut_at_corner(kind, tmp_path):
    cell = guard_ring(kind, (5.0, 5.0))
    band = sides(cell)
    [bottom] = [p for p in on(cell, layers.TAP) if box_of(p) == band["bottom"]]
    cell.gds.remove(bottom)
    add(cell, layers.TAP, (band["left"][2] + 5, band["bottom"][1], band["bottom"][2], band["bottom"][3]))
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and "is open" in problems[0]


@pytest.mark.parametrize("kind, layer", [("ptap", layers.PSDM), ("nwell", layers.NSDM), ("nwell", layers.NWELL)])
def test_implant_cut(kind, layer, tmp_path):
    cell = split(guard_ring(kind, (5.0, 5.0)), layer, "left", 2500, 2505)
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and "is open" in problems[0]


def test_ring_deleted_from_string(tmp_path):
    cell = resistor_string(**library.SIX_SEGMENT_STRING)
    ring = sides(cell)
    cell.gds.remove(*[p for p in on(cell, layers.TAP) if box_of(p) in ring.values()])
    path = cell.write_gds(tmp_path / "string.gds")
    assert any("no p-tap ring" in problem for problem in check(path, cell.name, "ptap"))


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_bar_is_no_ring(kind, tmp_path):
    # one side alone fills its bounding box, so it closes in nothing
    cell = guard_ring(kind, (5.0, 5.0))
    band = sides(cell)
    cell.gds.remove(*[p for p in on(cell, layers.TAP) if box_of(p) != band["bottom"]])
    title, words = ("p-tap ring", "tap 65/44 under psdm 94/20") if kind == "ptap" else \
        ("n-well ring", "tap 65/44 under nsdm 93/44, in nwell 64/20")
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no {title} ({words})"]


# Contacts along the loop

@pytest.mark.parametrize("kind, layer, what", [("ptap", layers.LICON, "licons"), ("nwell", layers.MCON, "mcons")])
@pytest.mark.parametrize("pitch, gap", [(500, None), (505, "0.505")])
def test_contact_pitch(kind, layer, what, pitch, gap, tmp_path):
    cell = guard_ring(kind, (5.0, 5.0))
    bottom_contacts(cell, layer, [], pitch)
    problems = problems_of(cell, tmp_path)
    if gap is None:
        assert problems == []
    else:
        assert len(problems) == 1 and f"has {gap} um between {what}" in problems[0]


@pytest.mark.parametrize("gaps, after", [([505, 510], (-0.205, -0.71)), ([510, 505], (-0.71, -0.71))])
def test_widest_licon_gap_reported(gaps, after, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    bottom_contacts(cell, layers.LICON, gaps)
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1
    assert f"has 0.510 um between licons after ({after[0]:.3f}, {after[1]:.3f})" in problems[0]


@pytest.mark.parametrize("layer, what", [(layers.LICON, "licons"), (layers.MCON, "mcons")])
@pytest.mark.parametrize("corner", range(4))
def test_corner_contact_missing(layer, what, corner, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    line = centre_line(cell)
    x, y = [(line[0], line[1]), (line[2], line[1]), (line[2], line[3]), (line[0], line[3])][corner]
    [polygon] = [p for p in on(cell, layer) if box_of(p) == (x - 85, y - 85, x + 85, y + 85)]
    cell.gds.remove(polygon)
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and f"um between {what}" in problems[0]


@pytest.mark.parametrize("layer, what", [(layers.LICON, "licon"), (layers.MCON, "mcon")])
def test_contacts_all_missing(layer, what, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    cell.gds.remove(*on(cell, layer))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no {what} on the p-tap ring"]


@pytest.mark.parametrize("cut, what, cover, side, edge, height", [
    (layers.LICON, "licon", layers.LI, "bottom", 1, -0.795),
    (layers.MCON, "mcon", layers.MET1, "top", 3, 5.625),
])
def test_contact_off_its_cover(cut, what, cover, side, edge, height, tmp_path):
    # cutting li under a licon also leaves the mcon above it bare, so that case reports two
    cell = guard_ring("ptap", (5.0, 5.0))
    line = centre_line(cell)
    x = sorted(x for x, y in centres(cell, cut) if y == line[edge])[2]
    split(cell, cover, side, x - 85, x + 85)
    problems = problems_of(cell, tmp_path)
    assert len(problems) == (2 if cut == layers.LICON else 1)
    assert any(f"{what} at ({(x - 85) / 1000:.3f}, {height:.3f}) on the ring is not covered by" in problem for problem in problems)


# Pin

def test_label_removed(tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    cell.gds.remove(*cell.gds.labels)
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no vss label on the m1 of the p-tap ring"]


@pytest.mark.parametrize(
    "text, origin, texttype",
    [
        ("vss", (2.5, 2.5), 5),
        ("vss", (2.5, -0.92), 5),
        ("vss", (-1.5, 2.5), 5),
        ("vdd", (2.5, -0.71), 5),
        ("vss", (2.5, -0.71), 16),
    ],
)
def test_label_off_ring(text, origin, texttype, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    cell.gds.remove(*cell.gds.labels)
    cell.gds.add(gdstk.Label(text, origin, layer=68, texttype=texttype))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no vss label on the m1 of the p-tap ring"]


def test_label_on_inner_m1(tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    cell.gds.remove(*cell.gds.labels)
    add(cell, layers.MET1, (1000, 1000, 2000, 2000))
    cell.gds.add(gdstk.Label("vss", (1.5, 1.5), layer=68, texttype=5))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no vss label on the m1 of the p-tap ring"]


def test_nwell_label_removed(tmp_path):
    cell = guard_ring("nwell", (5.0, 5.0))
    cell.gds.remove(*cell.gds.labels)
    assert problems_of(cell, tmp_path) == [f"{cell.name}: no vdd label on the m1 of the n-well ring"]


@pytest.mark.parametrize("side", ["left", "right", "top"])
def test_label_on_any_side(side, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    box = sides(cell, layers.MET1)[side]
    cell.gds.remove(*cell.gds.labels)
    cell.gds.add(gdstk.Label("vss", ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000), layer=68, texttype=5))
    assert problems_of(cell, tmp_path) == []


# Content

@pytest.mark.parametrize("build", [lambda: resistor_string(**library.SIX_SEGMENT_STRING), lambda: resistor_string(**library.FOLDED_STRING)])
def test_string_content_held(build, tmp_path):
    assert problems_of(build(), tmp_path, "ptap") == []


@pytest.mark.parametrize("layer", [layers.POLY, layers.DIFF, layers.RPM, layers.POLY_RESISTOR, layers.NWELL])
def test_content_across_ring(layer, tmp_path):
    cell = add(guard_ring("ptap", (5.0, 5.0)), layer, (2000, -2000, 2200, 1000))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: {layer[0]}/{layer[1]} reaches out of the p-tap ring near (2.000, -2.000)"]


@pytest.mark.parametrize("layer", [layers.POLY, layers.DIFF, layers.RPM, layers.POLY_RESISTOR])
def test_content_into_band(layer, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    inner = hole(cell)
    add(cell, layer, (2000, inner[1] - 5, 2200, 1000))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: {layer[0]}/{layer[1]} reaches out of the p-tap ring near (2.000, -0.510)"]


@pytest.mark.parametrize("layer, words", [(layers.POLY, "66/20 reaches out of"), (layers.DIFF, "65/20 reaches out of"),
                                          (layers.TAP, "tap outside")])
def test_content_outside_ring(layer, words, tmp_path):
    cell = add(guard_ring("ptap", (5.0, 5.0)), layer, (8000, 1000, 9000, 2000))
    assert problems_of(cell, tmp_path) == [f"{cell.name}: {words} the p-tap ring near (8.000, 1.000)"]


def test_nwell_inside_ptap_ring(tmp_path):
    cell = add(guard_ring("ptap", (5.0, 5.0)), layers.NWELL, (1000, 1000, 4000, 4000))
    assert problems_of(cell, tmp_path) == []


def test_nwell_straddling_ptap_ring(tmp_path):
    cell = add(guard_ring("ptap", (5.0, 5.0)), layers.NWELL, (1000, 4000, 4000, 7000))
    assert problems_of(cell, tmp_path)


def test_nwell_into_ptap_band(tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    inner = hole(cell)
    add(cell, layers.NWELL, (1000, 1000, inner[2] + 5, 4000))
    assert any("64/20 reaches out" in problem for problem in problems_of(cell, tmp_path))


# Wrong layers and kinds

@pytest.mark.parametrize("drawn, instead, words", [(layers.TAP, layers.DIFF, "on diff"), (layers.PSDM, layers.NSDM, "under nsdm")])
def test_ptap_ring_on_wrong_layer(drawn, instead, words, tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    for polygon in on(cell, drawn):
        polygon.layer, polygon.datatype = instead
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and "no p-tap ring" in problems[0], words


def test_nwell_ring_without_nwell(tmp_path):
    cell = guard_ring("nwell", (5.0, 5.0))
    cell.gds.remove(*on(cell, layers.NWELL))
    problems = problems_of(cell, tmp_path)
    assert len(problems) == 1 and "no n-well ring" in problems[0]


@pytest.mark.parametrize("built, checked, title", [("nwell", "ptap", "p-tap ring"), ("ptap", "nwell", "n-well ring")])
def test_checked_as_other_kind(built, checked, title, tmp_path):
    cell = guard_ring(built, (5.0, 5.0))
    problems = problems_of(cell, tmp_path, checked)
    assert len(problems) == 1 and f"no {title}" in problems[0]


def test_unknown_kind(tmp_path):
    with pytest.raises(LayoutError):
        guard_ring("deepwell", (5.0, 5.0))
    cell = guard_ring("ptap", (5.0, 5.0))
    path = cell.write_gds(tmp_path / "ring.gds")
    assert len(check(path, cell.name, "deepwell")) == 1
    assert len(checker("deepwell")(path, cell.name)) == 1


@pytest.mark.parametrize("around, message", [
    ((0, 5.0), "width must be positive, not 0 um"),
    ((5.0, -1), "height must be positive, not -1 um"),
    ((5.002, 5.0), "width = 5.002 um is off the 5 nm grid"),
    (("5", 5.0), "width must be a number in um, not '5'"),
    ("55", "around must be a (width, height) pair in um or a Cell, not '55'"),
    (5.0, "around must be a (width, height) pair in um or a Cell, not 5.0"),
    ((5.0,), "around must be a (width, height) pair in um or a Cell, not (5.0,)"),
    ((5.0, 5.0, 5.0), "around must be a (width, height) pair in um or a Cell, not (5.0, 5.0, 5.0)"),
    (None, "around must be a (width, height) pair in um or a Cell, not None"),
])
def test_bad_box_refused(around, message):
    with pytest.raises(LayoutError) as error:
        guard_ring("ptap", around)
    assert str(error.value) == message


# Unreadable input

def test_missing_gds(tmp_path):
    problems = check(tmp_path / "none.gds", "cusp_ring_ptap_w5p00_h5p00", "ptap")
    assert len(problems) == 1 and "no such GDS" in problems[0]


def test_gds_without_cell(tmp_path):
    cell = guard_ring("ptap", (5.0, 5.0))
    path = cell.write_gds(tmp_path / "ring.gds")
    problems = check(path, "cusp_ring_ptap_w9p00_h9p00", "ptap")
    assert len(problems) == 1 and "no cell cusp_ring_ptap_w9p00_h9p00" in problems[0]


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(GARBAGE)
    problems = check(path, "cusp_ring_ptap_w5p00_h5p00", "ptap")
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


# Two rings in one cell

@pytest.mark.parametrize("place", ["nested", "beside"])
def test_larger_ring_judged(place, tmp_path):
    large, small = guard_ring("ptap", (10.0, 10.0)), guard_ring("ptap", (2.0, 2.0))
    offset = (4.0, 4.0) if place == "nested" else (14.0, 4.0)
    outcomes = []
    for order in ("large_first", "small_first"):
        name = f"two_rings_{order}"
        if order == "large_first":
            combined = two_rings(large, small, [(0, 0), offset], name)
        else:
            combined = two_rings(small, large, [offset, (0, 0)], name)
        outcomes.append([problem.replace(name, "cell") for problem in check(write(combined, tmp_path / f"{name}.gds"), name, "ptap")])
    assert outcomes[0] == outcomes[1]
    if place == "nested":
        assert outcomes[0] == []
    else:
        assert outcomes[0] == ["cell: tap outside the p-tap ring near (13.085, 3.085)"]


# Ring around a cell

@pytest.mark.parametrize("kind, bands", [("ptap", [layers.PSDM]), ("nwell", [layers.NSDM, layers.NWELL])])
@pytest.mark.parametrize("width", [0.35, 5.73])
def test_ring_around_cell(kind, bands, width, tmp_path):
    resistor = poly_resistor(width, 10)
    ring = guard_ring(kind, around=resistor)
    assert ring.name == f"{resistor.name}_{kind}_ring"
    (left, bottom), (right, top) = resistor.gds.bounding_box()
    content = tuple(round(value * 1000) for value in (left, bottom, right, top))
    for layer in bands:
        band = sides(ring, layer)
        inner = (band["left"][2], band["bottom"][3], band["right"][0], band["top"][1])
        margins = (content[0] - inner[0], content[1] - inner[1], inner[2] - content[2], inner[3] - content[3])
        assert min(margins) >= 380, (layer, margins)

    combined = gdstk.Cell("resistor_in_ring")
    combined.add(*[polygon.copy() for polygon in resistor.gds.polygons + ring.gds.polygons])
    combined.add(*[label.copy() for label in ring.gds.labels])
    assert check(write(combined, tmp_path / "combined.gds"), "resistor_in_ring", kind) == []


@pytest.mark.parametrize("thick, enclosure", [(False, 215), (True, 330)])
def test_nwell_band_around_the_tap(thick, enclosure, tmp_path):
    # an mv n-tap under hvi needs 0.33 um of n-well (hvdifftap.19), a thin one 0.18 um (difftap.10)
    cell = gdstk.Cell("ring")
    add_ring(cell, "nwell", (0, 0, 5000, 5000), thick_oxide=thick)
    path = write(cell, tmp_path / "ring.gds")
    taps = [box_of(p) for p in cell.polygons if (p.layer, p.datatype) == layers.TAP]
    wells = [box_of(p) for p in cell.polygons if (p.layer, p.datatype) == layers.NWELL]
    outer = (min(b[0] for b in taps), min(b[1] for b in taps), max(b[2] for b in taps), max(b[3] for b in taps))
    well = (min(b[0] for b in wells), min(b[1] for b in wells), max(b[2] for b in wells), max(b[3] for b in wells))
    assert outer[0] - well[0] == well[2] - outer[2] == enclosure
    assert check(path, "ring", "nwell") == []
