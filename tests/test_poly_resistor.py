import math
import subprocess
import sys

import gdstk
import pytest

from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives.poly_resistor import check, head_boxes, mcon_array, poly_resistor, slot_columns
from cusplib.supervisor import layout

GARBAGE = b"not a gds stream\x00\xff\x13" * 64


def boxes(cell, layer):
    found = []
    for polygon in cell.gds.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (left, bottom), (right, top) = polygon.bounding_box()
            found.append(tuple(round(value * 1000) for value in (left, bottom, right, top)))
    return found


def replaced(cell, layer, *rectangles):
    cell.gds.remove(*[p for p in cell.gds.polygons if (p.layer, p.datatype) == layer])
    for low, high in rectangles:
        cell.gds.add(gdstk.rectangle(low, high, layer=layer[0], datatype=layer[1]))
    return cell


def problems_of(cell, tmp_path):
    path = cell.write_gds(tmp_path / f"{cell.name}.gds")
    return check(path, cell.name)


# Slot count at the 1.01 um step

def test_slot_count_step():
    # 2 slots span 0.19 + 0.51 + 0.19 = 0.89 um, margin (W - 0.89) / 2, and poly must enclose licon by 0.06 um:
    # W = 1.00 leaves 0.055 um, so one slot; W = 1.01 leaves 0.060 um, so two
    assert slot_columns(1000)[0] == 1
    assert slot_columns(1010) == (2, 60)


# mcon columns at W = 0.56 um

def reference_mcon_columns(met1_width_um):
    count = math.ceil(met1_width_um / 0.34)
    if met1_width_um - count * 0.17 - (count - 1) * 0.17 < 0.06:
        count -= 1
    return count


def test_mcon_columns_against_reference():
    # The m1 head is 0.58 um. Reference: ceil(0.58 / 0.34) = 2, whole margin 0.58 - 0.51 = 0.07 >= 0.06,
    # so 2 columns at 0.17 um space, under ct.2. Ours: 0.17 + 0.19 + 0.17 = 0.53 um plus 2 x 0.03 um
    # of m1.4 is 0.59 um, over 0.58 um, so 1 column
    assert reference_mcon_columns(0.58) == 2
    assert mcon_array(*head_boxes(0, 560, 0))[0] == 1


def test_mcon_enclosure_at_w_0p56():
    cell = poly_resistor(0.56, 10)
    lis, met1s, mcons = boxes(cell, layers.LI), boxes(cell, layers.MET1), boxes(cell, layers.MCON)
    assert len(mcons) == 2 * 6
    for left, bottom, right, top in mcons:
        assert any(li[0] <= left and li[1] <= bottom and right <= li[2] and top <= li[3] for li in lis)
        assert any(
            left - m[0] >= 30 and m[2] - right >= 30 and bottom - m[1] >= 60 and m[3] - top >= 60 for m in met1s
        )


# Odd width

def test_odd_width_on_grid():
    cell = poly_resistor(0.705, 10)
    for polygon in cell.gds.polygons:
        for x, y in polygon.points:
            for value in (x * 1000, y * 1000):
                assert abs(value - round(value)) < 1e-6
                assert round(value) % 5 == 0
    count, offset = slot_columns(705)
    assert (count, offset) == (1, 255)
    assert 705 - offset - 190 == 260


# Bad input

def build_and_write(width, length, folder):
    cell = poly_resistor(width, length)
    cell.write_gds(folder / "out.gds")


@pytest.mark.parametrize(
    "width, length",
    [
        (0.345, 10),
        (0.352, 10),
        (0.35, 10.002),
        (0, 10),
        (-1, 10),
        (0.35, 0),
        (0.35, 0.005),
        (0.35, 0.505),
        ("0.35", 10),
        (None, 10),
        (float("nan"), 10),
        (True, 10),
    ],
)
def test_bad_input(width, length, tmp_path):
    with pytest.raises(LayoutError):
        build_and_write(width, length, tmp_path)
    assert list(tmp_path.iterdir()) == []


# Shortest body

def test_shortest_body(tmp_path):
    cell = poly_resistor(0.35, 0.51)
    [marker] = boxes(cell, layers.POLY_RESISTOR)
    assert marker == (0, 0, 350, 510)
    assert "l=0.51" in cell.spice.split()
    assert problems_of(cell, tmp_path) == []


def test_shorter_body_names_the_rule(tmp_path):
    with pytest.raises(LayoutError, match=r"under the 0\.51 um shortest body .*P\+ poly\.1a.*draw L = 0\.51 um"):
        build_and_write(0.35, 0.505, tmp_path)


# Layout check

@pytest.mark.parametrize("name", [cell.name for cell in library.cells() if cell.check is check])
def test_library_resistors_pass(name, tmp_path):
    [cell] = [cell for cell in library.cells() if cell.name == name]
    assert problems_of(cell, tmp_path) == []


@pytest.mark.parametrize(
    "width, edge",
    [(0.35, "bottom"), (0.35, "top"), (5.73, "left")],
)
@pytest.mark.parametrize("enclosure, passes", [(0.200, True), (0.195, False)])
def test_rpm_enclosure(width, edge, enclosure, passes, tmp_path):
    cell = poly_resistor(width, 10)
    [rpm] = boxes(cell, layers.RPM)
    left, bottom, right, top = (value / 1000 for value in rpm)
    if edge == "bottom":
        bottom = -2.12 - enclosure
    elif edge == "top":
        top = 10 + 2.12 + enclosure
    else:
        left = -enclosure
    replaced(cell, layers.RPM, ((left, bottom), (right, top)))
    problems = problems_of(cell, tmp_path)
    if passes:
        assert problems == []
    else:
        assert any("rpm.3" in problem for problem in problems)


@pytest.mark.parametrize("bottom_cut, top_cut", [(0.190, 0.195), (0.195, 0.190)])
def test_rpm_enclosure_reports_least(bottom_cut, top_cut, tmp_path):
    cell = poly_resistor(0.35, 10)
    [rpm] = boxes(cell, layers.RPM)
    left, right = rpm[0] / 1000, rpm[2] / 1000
    replaced(cell, layers.RPM, ((left, -2.12 - bottom_cut), (right, 12.12 + top_cut)))
    assert any("rpm encloses the poly by 0.190 um" in problem for problem in problems_of(cell, tmp_path))


def test_missing_gds(tmp_path):
    assert check(tmp_path / "none.gds", "cusp_res_hpo_w0p35")


def test_gds_without_cell(tmp_path):
    cell = poly_resistor(0.35, 10)
    path = cell.write_gds(tmp_path / "res.gds")
    assert check(path, "cusp_res_hpo_w9p99")


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(GARBAGE)
    assert check(path, "cusp_res_hpo_w0p35")


def test_missing_slots(tmp_path):
    cell = poly_resistor(1.01, 10)
    head_slots = [p for p in cell.gds.polygons if (p.layer, p.datatype) == layers.LICON and p.bounding_box()[0][1] > 10]
    cell.gds.remove(*head_slots)
    assert any("licon slots" in problem for problem in problems_of(cell, tmp_path))


def test_missing_mcon(tmp_path):
    cell = poly_resistor(0.35, 10)
    mcon = next(p for p in cell.gds.polygons if (p.layer, p.datatype) == layers.MCON)
    cell.gds.remove(mcon)
    assert any("mcons" in problem for problem in problems_of(cell, tmp_path))


@pytest.mark.parametrize("layer, by, rule", [(layers.NPC, 0.09, "rpm.5"), (layers.PSDM, 0.105, "rpm.4")])
def test_implant_cut(layer, by, rule, tmp_path):
    cell = replaced(poly_resistor(0.35, 10), layer, ((-by, -by), (0.35 + by, 10 + by)))
    assert any(rule in problem for problem in problems_of(cell, tmp_path))


@pytest.mark.parametrize("layer, by", [(layers.NPC, 0.095), (layers.PSDM, 0.110)])
def test_implant_at_rule(layer, by, tmp_path):
    cell = replaced(poly_resistor(0.35, 10), layer, ((-by, -by), (0.35 + by, 10 + by)))
    assert problems_of(cell, tmp_path) == []


@pytest.mark.parametrize("rpm_width, passes", [(1.270, True), (1.265, False)])
def test_rpm_width(rpm_width, passes, tmp_path):
    cell = poly_resistor(0.35, 10)
    [rpm] = boxes(cell, layers.RPM)
    left = 0.175 - rpm_width / 2
    replaced(cell, layers.RPM, ((round(left, 4), rpm[1] / 1000), (round(left + rpm_width, 4), rpm[3] / 1000)))
    problems = problems_of(cell, tmp_path)
    assert (problems == []) if passes else any("rpm.1a" in problem for problem in problems)


@pytest.mark.parametrize("slot_width, passes", [(0.190, True), (0.185, False)])
def test_slot_size(slot_width, passes, tmp_path):
    cell = poly_resistor(0.35, 10)
    slot = next(p for p in cell.gds.polygons if (p.layer, p.datatype) == layers.LICON)
    (left, bottom), (_, top) = slot.bounding_box()
    cell.gds.remove(slot)
    cell.gds.add(gdstk.rectangle((left, bottom), (left + slot_width, top), layer=layers.LICON[0], datatype=layers.LICON[1]))
    problems = problems_of(cell, tmp_path)
    assert (problems == []) if passes else any("licon slots" in problem for problem in problems)


# Command line

def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "cusplib.check", *arguments], capture_output=True, text=True)


def test_command_line(tmp_path):
    clean = poly_resistor(0.35, 10)
    clean_path = clean.write_gds(tmp_path / "clean.gds")
    result = run_check("poly_resistor", str(clean_path), clean.name)
    assert result.returncode == 0 and "PASS" in result.stdout

    damaged = replaced(poly_resistor(0.35, 10), layers.NPC, ((-0.09, -0.09), (0.44, 10.09)))
    damaged_path = damaged.write_gds(tmp_path / "damaged.gds")
    result = run_check("poly_resistor", str(damaged_path), damaged.name)
    assert result.returncode == 1 and "FAIL" in result.stdout

    assert run_check("poly_resistor", str(clean_path)).returncode == 2
    assert run_check("transistor", str(clean_path), clean.name).returncode == 2


def test_command_line_library(tmp_path):
    for cell in library.cells():
        cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
        cell.write_spice(tmp_path / "spice" / f"{cell.name}.spice")
    failed = run_check("library", str(tmp_path))
    assert failed.returncode == 1 and "cusp_reference.gds: no such GDS" in failed.stdout
    assert layout.main([str(tmp_path)]) == 0
    assert run_check("library", str(tmp_path)).returncode == 0

    (tmp_path / "gds" / "cusp_res_hpo_w1p01.gds").unlink()
    result = run_check("library", str(tmp_path))
    assert result.returncode == 1 and "cusp_res_hpo_w1p01.gds: no such GDS" in result.stdout


# SPICE

@pytest.mark.parametrize("width, length", [(0.35, 10), (5.73, 10), (0.705, 12.5)])
def test_spice(width, length):
    cell = poly_resistor(width, length)
    lines = cell.spice.splitlines()
    assert f".subckt {cell.name} r0 r1" in lines
    [device] = [line.split() for line in lines if line.startswith("x")]
    assert device[1:3] == ["r0", "r1"]
    assert "sky130_fd_pr__res_high_po" in device
    assert f"w={width:g}" in device and f"l={length:g}" in device


# Cell names

def test_names_keep_every_digit():
    assert poly_resistor(0.70, 10).name == "cusp_res_hpo_w0p70"
    assert poly_resistor(0.705, 10).name == "cusp_res_hpo_w0p705"
    assert poly_resistor(5.73, 10).name == "cusp_res_hpo_w5p73"


def test_names_carry_length():
    assert poly_resistor(0.35, 10).name == "cusp_res_hpo_w0p35"
    assert poly_resistor(0.35, 20).name == "cusp_res_hpo_w0p35_l20p00"
    assert poly_resistor(0.35, 0.51).name == "cusp_res_hpo_w0p35_l0p51"
    assert poly_resistor(0.705, 12.505).name == "cusp_res_hpo_w0p705_l12p505"


def test_two_lengths_in_one_gds(tmp_path):
    short, long = poly_resistor(0.35, 10), poly_resistor(0.35, 20)
    gds = gdstk.Library("both", unit=1e-6, precision=1e-9)
    gds.add(short.gds, long.gds)
    gds.write_gds(tmp_path / "both.gds")
    cells = {cell.name: cell for cell in gdstk.read_gds(tmp_path / "both.gds").cells}
    assert sorted(cells) == [short.name, long.name]
    for cell, length in ((cells[short.name], 10), (cells[long.name], 20)):
        [marker] = cell.get_polygons(layer=layers.POLY_RESISTOR[0], datatype=layers.POLY_RESISTOR[1])
        assert marker.bounding_box()[1][1] == pytest.approx(length)
    assert check(tmp_path / "both.gds", long.name) == []


@pytest.mark.parametrize("layer, rule", [(layers.RPM, "rpm.3"), (layers.PSDM, "rpm.4"), (layers.NPC, "rpm.5")])
def test_implant_missing(layer, rule, tmp_path):
    cell = replaced(poly_resistor(0.35, 10), layer)
    assert any(rule in problem and "only in part" in problem for problem in problems_of(cell, tmp_path))
