from pathlib import Path

import gdstk
import pytest

from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives import mos_array as array_module
from cusplib.primitives.mos_array import array_name, check, mos_array, read_netlist
from cusplib.primitives.mos_common import MIN_LENGTH
from cusplib.readback import Nets
from gds_helpers import GARBAGE, add, boxes, digest, on, remove


def nmos_pair():
    return mos_array("nfet", **library.INPUT_PAIR)


def build(cell, tmp_path, spice=None):
    """Writes the cell as the build does, GDS and netlist in sibling folders, and returns its problems."""
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / f"{cell.name}.spice").write_text(cell.spice if spice is None else spice)
    return check(path, cell.name)


def gates(cell):
    """Poly boxes of every row, each row from left to right."""
    polys = boxes(cell, layers.POLY)
    rows = sorted({box[1] for box in polys})
    return [sorted(box for box in polys if box[1] == bottom) for bottom in rows]


def fingers(cell, letter):
    """Poly boxes of every gate of the letter in the input pair."""
    found = []
    for row, text in zip(gates(cell), library.INPUT_PAIR["rows"]):
        owners = [None] + [owner for owner in text for _ in range(2)] + [None]
        found += [box for box, owner in zip(row, owners) if owner == letter]
    return found


def row_of(cell, box):
    """The diffusion row that a gate's poly crosses."""
    [row] = [diff for diff in boxes(cell, layers.DIFF) if box[1] < diff[1] and diff[3] < box[3]]
    return row


def move(cell, layer, box, dx):
    remove(cell, layer, box)
    return add(cell, layer, (box[0] + dx, box[1], box[2] + dx, box[3]))


def test_library_arrays_pass(tmp_path):
    for cell in (nmos_pair(), mos_array("pfet", **library.INPUT_PAIR), mos_array(**library.NMOS_MIRROR),
                 mos_array(**library.PMOS_MIRROR)):
        assert build(cell, tmp_path) == [], cell.name


def test_pair_has_1000_um2_of_gate_per_device():
    cell = nmos_pair()
    devices = [line.split() for line in cell.spice.splitlines() if line.startswith("xa")]
    area = sum(float(fields[6][2:]) * float(fields[7][2:]) for fields in devices)
    assert area == pytest.approx(1000)


def test_pmos_mirror_is_one_to_two():
    lines = mos_array(**library.PMOS_MIRROR).spice.splitlines()
    assert sum(line.startswith("xa") for line in lines) * 2 == sum(line.startswith("xb") for line in lines) == 8


@pytest.mark.parametrize("row, end", [(0, 0), (0, -1), (1, 0), (1, -1)])
def test_dummy_removed(tmp_path, row, end):
    cell = nmos_pair()
    remove(cell, layers.POLY, gates(cell)[row][end])
    problems = build(cell, tmp_path)
    side = "left" if end == 0 else "right"
    assert any(f"no dummy tied to s at the {side} end of the row" in problem for problem in problems), problems
    assert any("dummies: 3 drawn, where the netlist has 4" in problem for problem in problems), problems


def test_finger_out_of_order(tmp_path, monkeypatch):
    # B A B A in the first row puts A half a unit (one finger pitch, 6.54 um) right of B; the netlist still
    # matches the drawing
    monkeypatch.setattr(array_module, "_arrangement", tuple)
    cell = mos_array("nfet", **{**library.INPUT_PAIR, "rows": ("BABA", "BAAB")})
    problems = build(cell, tmp_path)
    assert len(problems) == 1 and "the centroids of gate ga with da and s and gate gb with db and s are -6.540 um and 0.000 um apart" in problems[0], problems


@pytest.mark.parametrize("dx, dy, fails", [
    (5, 0, False), (10, 0, True), (-5, 0, False), (-10, 0, True),
    (0, 5, False), (0, 10, True), (0, -5, False), (0, -10, True),
    (10, 5, True), (5, 10, True), (5, 5, False),
])
def test_centroid_within_one_grid_step(tmp_path, dx, dy, fails):
    # Every A gate is moved by dx and grown by 2 dy of diffusion at its top (or its bottom for a negative dy).
    # The strip is exactly as wide as the gate and stays under its poly, so it adds no source or drain. Every
    # A gate keeps one area, so each centre and the area-weighted centroid of A move by exactly (dx, dy).
    cell = nmos_pair()
    for box, row in [(box, row_of(cell, box)) for box in fingers(cell, "A")]:
        move(cell, layers.POLY, box, dx)
        left, right = box[0] + dx, box[2] + dx
        if dy > 0:
            add(cell, layers.DIFF, (left, row[3], right, row[3] + 2 * dy))
        elif dy < 0:
            add(cell, layers.DIFF, (left, row[1] + 2 * dy, right, row[1]))
    problems = build(cell, tmp_path)
    expected = [f"{cell.name}: the centroids of gate ga with da and s and gate gb with db and s are "
                f"{-dx / 1000:.3f} um and {-dy / 1000:.3f} um apart in x and y"]
    assert problems == (expected if fails else [])


@pytest.mark.parametrize("change, drawn, listed", [("drop", 8, 7), ("repeat", 8, 9)])
def test_finger_count_against_netlist(tmp_path, change, drawn, listed):
    cell = nmos_pair()
    lines = cell.spice.splitlines()
    [first] = [number for number, line in enumerate(lines) if line.startswith("xa1 ")]
    lines[first:first + 1] = [] if change == "drop" else [lines[first], lines[first].replace("xa1", "xa9")]
    problems = build(cell, tmp_path, "\n".join(lines) + "\n")
    assert problems == [f"{cell.name}: fingers of gate ga with da and s: {drawn} drawn, where the netlist has {listed}"]


def test_finger_moved_to_the_other_gate(tmp_path):
    # the gate via of one A finger moved from the ga bus to the gb bus, with its m1 run up to it
    cell = nmos_pair()
    first_a = gates(cell)[0][1]
    vias = [box for box in boxes(cell, layers.VIA) if first_a[0] < box[0] < first_a[2] and first_a[3] < box[1] < first_a[3] + 2000]
    [via] = vias
    remove(cell, layers.VIA, via)
    add(cell, layers.VIA, (via[0], via[1] + array_module.BUS_PITCH, via[2], via[3] + array_module.BUS_PITCH))
    stub = [box for box in boxes(cell, layers.MET1) if box[0] == first_a[0] + array_module.MET1_PAD_INSET and box[3] == via[3] + 85]
    [stub] = stub
    add(cell, layers.MET1, (stub[0], stub[1], stub[2], stub[3] + array_module.BUS_PITCH))
    problems = build(cell, tmp_path)
    assert f"{cell.name}: fingers of gate ga with da and s: 7 drawn, where the netlist has 8" in problems
    assert f"{cell.name}: fingers of gate gb with da and s: 1 drawn, where the netlist has 0" in problems


@pytest.mark.parametrize("make", [lambda: nmos_pair(), lambda: series_mirror()], ids=["pair", "series"])
def test_missing_and_garbled_inputs(tmp_path, make):
    cell = make()
    assert "no such GDS" in check(tmp_path / "none.gds", cell.name)[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(GARBAGE)
    assert "not a readable GDS" in check(garbled, cell.name)[0]
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    assert "no such netlist" in check(path, cell.name)[0]
    assert "no cell" in check(path, "other")[0]


@pytest.mark.parametrize("text, expected", [
    (b"\xff\xfe\x00garbage", "not a readable netlist"),
    (".subckt other a b\n.ends other\n", "no complete subcircuit"),
    (".subckt NAME a b\nxa1 da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=6.25\n", "no complete subcircuit"),
    (".subckt NAME a b\nr1 a b 1k\n.ends NAME\n", "not a transistor of this array"),
    (".subckt NAME a b\nxa1 da ga s vss nokit_nfet w=20 l=6.25\n.ends NAME\n", "not a transistor of this array"),
    (".subckt NAME a b\n.ends NAME\n", "holds no transistor"),
])
def test_netlist_problems(tmp_path, text, expected):
    path = tmp_path / "cell.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text.replace("NAME", "cell"))
    netlist, problems = read_netlist(path, "cell")
    assert any(expected in problem for problem in problems), problems


def test_mixed_devices_fail(tmp_path):
    cell = nmos_pair()
    spice = cell.spice.replace("xa1 da ga s vss sky130_fd_pr__nfet_g5v0d10v5", "xa1 da ga s vss sky130_fd_pr__pfet_g5v0d10v5")
    assert build(cell, tmp_path, spice) == [f"{cell.name}: the netlist mixes nfet and pfet in one array"]


def test_missing_ring_fails(tmp_path):
    # the ring's four sides are the taps on the outer edge of all the tap; the tie row between the rows stays
    cell = nmos_pair()
    taps = boxes(cell, layers.TAP)
    outside = (min(box[0] for box in taps), min(box[1] for box in taps), max(box[2] for box in taps), max(box[3] for box in taps))
    ring = [box for box in taps if any(box[side] == outside[side] for side in range(4))]
    assert len(ring) == 4 and len(taps) == 5
    for box in ring:
        remove(cell, layers.TAP, box)
    assert build(cell, tmp_path) == [f"{cell.name}: no p-tap ring (tap 65/44 under psdm 94/20)"]


def test_netlist_of_dummies_only(tmp_path):
    cell = nmos_pair()
    spice = "\n".join(line for line in cell.spice.splitlines() if not line.startswith(("xa", "xb"))) + "\n"
    assert build(cell, tmp_path, spice) == [f"{cell.name}: the netlist holds no active transistor"]


@pytest.mark.parametrize("nets, shared", [("db gb sb", 0), ("da gb s", 2)])
def test_netlist_without_one_source_rail(tmp_path, nets, shared):
    # B on a source of its own shares no net with A; B on A's drain shares two
    cell = nmos_pair()
    spice = "\n".join(line.replace("db gb s", nets) if line.startswith("xb") else line for line in cell.spice.splitlines())
    assert build(cell, tmp_path, spice + "\n") == [
        f"{cell.name}: the netlist's devices share {shared} source nets, where an array has one"]


def test_no_gate_drawn(tmp_path):
    cell = nmos_pair()
    cell.gds.remove(*on(cell, layers.POLY))
    assert build(cell, tmp_path) == [f"{cell.name}: no gate drawn"]


@pytest.mark.parametrize("net", ["ga", "da"])
def test_gate_on_no_named_net(tmp_path, net):
    # without its label the net of every A gate, or of every A drain, has no name, so no A finger is counted
    cell = nmos_pair()
    [label] = [label for label in cell.gds.labels if label.text == net]
    cell.gds.remove(label)
    expected = [f"{cell.name}: the gate at ({box[0] / 1000:.3f}, {row_of(cell, box)[1] / 1000:.3f}) or its source or drain "
                f"is on no named net" for box in fingers(cell, "A")]
    expected.append(f"{cell.name}: fingers of gate ga with da and s: 0 drawn, where the netlist has {len(expected)}")
    assert sorted(build(cell, tmp_path)) == sorted(expected)


@pytest.mark.parametrize("arguments, message", [
    ({"device": "nokit"}, "no transistor 'nokit'"),
    ({"width_um": 0.415}, "under the 0.42 um of diff/tap.2"),
    ({"length_um": MIN_LENGTH / 1000 - 0.005}, "that a gate pad between the strips needs"),
    ({"length_um": 20.205}, "L = 20.205 um is over the 20.2 um that the kit's models cover"),
    ({"fingers": 3}, "fingers must be an even whole number"),
    ({"fingers": 0}, "fingers must be an even whole number"),
    ({"rows": ("ABAB",)}, "not common-centroid: A at (1, 0), B at (2, 0)"),
    ({"rows": ("ABBA", "BA")}, "differ in length"),
    ({"rows": ("AbbA",)}, "strings of capital letters"),
    ({"rows": ()}, "rows is empty; give one string of capital letters per row, such as ('ABBA',)"),
    ({"rows": []}, "rows is empty"),
    ({"rows": ("",)}, "strings of capital letters"),
    ({"rows": ("AAAA",)}, "rows ('AAAA',) name one device; an array matches two or more"),
    ({"rows": ("ABBA",), "diode": "C"}, "diode 'C' is not a device"),
])
def test_refused_sizes_and_orders(arguments, message):
    with pytest.raises(LayoutError, match=None) as error:
        mos_array(**arguments)
    assert message in str(error.value)


def test_shortest_and_narrowest_draw(tmp_path):
    cell = mos_array("pfet", width_um=0.42, length_um=MIN_LENGTH / 1000, rows=("AB", "BA"))
    assert build(cell, tmp_path) == []


def test_longest_draws():
    cell = mos_array("nfet", width_um=0.5, length_um=20.2, rows=("AB", "BA"), diode="A")
    assert "l=20.2" in cell.spice


def test_names_carry_every_size():
    rows = ("ABBA",)
    names = {array_name("nfet", 4000, 4000, rows, 2, None), array_name("nfet", 4005, 4000, rows, 2, None),
             array_name("nfet", 4000, 4005, rows, 2, None), array_name("nfet", 4000, 4000, rows, 4, None),
             array_name("pfet", 4000, 4000, rows, 2, None), array_name("nfet", 4000, 4000, rows, 2, "A"),
             array_name("nfet", 4000, 4000, rows, 2, "B"), array_name("nfet", 4000, 4000, ("AB", "BA"), 2, None)}
    assert len(names) == 8
    assert array_name("nfet", 20000, 6250, ("ABBA", "BAAB"), 2, None) == "cusp_nmos_pair_w20p00_l6p25_abba_baab"


def test_mirror_gates_are_the_diode_drain():
    cell = mos_array(**library.NMOS_MIRROR)
    devices = [line.split() for line in cell.spice.splitlines() if line.startswith("x") and not line.startswith("xdummy")]
    assert {fields[2] for fields in devices} == {"da"}
    assert cell.spice.splitlines()[1] == f".subckt {cell.name} da db s vss"


def test_nets_join_through_cuts_and_name_by_labels():
    cell = gdstk.Cell("nets")
    add_to = lambda layer, box: cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                                         layer=layer[0], datatype=layer[1]))
    add_to(layers.MET1, (0, 0, 1000, 300))
    add_to(layers.MET2, (700, 0, 2000, 300))
    add_to(layers.VIA, (775, 75, 925, 225))
    add_to(layers.MET1, (3000, 0, 4000, 300))
    add_to(layers.MET2, (5000, 0, 6000, 300))
    cell.add(gdstk.Label("left", (0.1, 0.1), layer=layers.MET1_LABEL[0], texttype=layers.MET1_LABEL[1]))
    cell.add(gdstk.Label("right", (1.9, 0.1), layer=layers.MET2_LABEL[0], texttype=layers.MET2_LABEL[1]))
    nets = Nets(cell)
    assert nets.name(nets.piece_at("m1", (0.5, 0.1))) == "left+right"
    assert nets.name(nets.piece_at("m1", (3.5, 0.1))) is None
    assert nets.name(nets.piece_at("m2", (5.5, 0.1))) is None
    assert nets.piece_at("m2", (2.5, 0.1)) is None


# Series fingers

def series_mirror():
    return mos_array(**library.SERIES_NMOS_MIRROR)


def series_pair():
    return mos_array("nfet", width_um=1.0, length_um=2.0, rows=("ABBA",), series=2)


def gaps(row):
    """(left, right) of the diffusion between each two neighbouring gates of a row."""
    return [(first[2], second[0]) for first, second in zip(row, row[1:])]


def subcircuit(cell):
    """Ports, and the device lines split into words."""
    lines = [line.split() for line in cell.spice.splitlines()]
    [header] = [words for words in lines if words[0] == ".subckt"]
    return header[2:], [words for words in lines if words[0].startswith("x")]


def test_series_arrays_pass(tmp_path):
    for cell in (series_mirror(), series_pair(), mos_array("pfet", width_um=0.42, length_um=MIN_LENGTH / 1000, rows=("AB", "BA"), series=3)):
        assert build(cell, tmp_path) == [], cell.name


def test_series_mirror_is_eight_chains_of_two_per_device():
    cell = series_mirror()
    ports, devices = subcircuit(cell)
    assert cell.name == "cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab"
    assert ports == ["da", "db", "s", "vss"]
    for letter in "ab":
        lines = [words for words in devices if words[0].startswith(f"x{letter}")]
        assert len(lines) == 16 and len({words[0].split("_")[0] for words in lines}) == 8
        assert sum(float(words[6][2:]) * float(words[7][2:]) for words in lines) == pytest.approx(160)
    assert sum(words[0].startswith("xdummy") for words in devices) == 4


def test_series_unit_netlist():
    cell = mos_array("nfet", width_um=1.0, length_um=2.0, rows=("AB", "BA"), diode="A", series=3)
    ports, devices = subcircuit(cell)
    model = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2"
    first_unit = [" ".join(words) for words in devices[1:7]]
    assert first_unit == [f"xa1_1 da da a1_1 vss {model}", f"xa1_2 a1_1 da a1_2 vss {model}", f"xa1_3 a1_2 da s vss {model}",
                          f"xa2_1 da da a2_1 vss {model}", f"xa2_2 a2_1 da a2_2 vss {model}", f"xa2_3 a2_2 da s vss {model}"]
    assert "m=" not in cell.spice.lower()

    # two local nets in each of the 8 chains, each joining two devices of its own chain
    local = {}
    for words in devices:
        for net in (words[1], words[3]):
            if net not in ports:
                local.setdefault(net, []).append(words[0])
    assert len(local) == 16
    for net, users in local.items():
        assert len(users) == 2 and users[0].rsplit("_", 1)[0] == users[1].rsplit("_", 1)[0] == "x" + net.split("_")[0], net


def test_series_one_is_unchanged(tmp_path):
    blocks = {}
    for line in (Path(__file__).parent / "cases" / "mos_array_series_one.digest").read_text().splitlines():
        if line.startswith("cell "):
            block = blocks.setdefault(line, [line])
        elif line and not line.startswith("#"):
            block.append(line)
    arguments = [{"device": "nfet", **library.INPUT_PAIR}, {"device": "pfet", **library.INPUT_PAIR}, library.NMOS_MIRROR, library.PMOS_MIRROR]
    assert len(blocks) == len(arguments)
    for keywords in arguments:
        for cell in (mos_array(**keywords), mos_array(**keywords, series=1)):
            path = cell.write_gds(tmp_path / f"{cell.name}.gds")
            [written] = [found for found in gdstk.read_gds(path).cells if found.name == cell.name]
            assert digest(written, cell.spice) == blocks[f"cell {cell.name}"], cell.name


def test_series_names():
    rows = ("ABBA", "BAAB")
    names = {array_name("nfet", 500, 20000, rows, 2, "A", series) for series in (1, 2, 3)}
    assert len(names) == 3
    assert array_name("nfet", 500, 20000, rows, 2, "A", 2) == "cusp_nmos_mirror_w0p50_l20p00_s2_abba_baab"
    assert array_name("nfet", 500, 20000, rows, 4, None, 3) == "cusp_nmos_pair_w0p50_l20p00_s3_f4_abba_baab"
    assert array_name("nfet", 500, 20000, rows, 2, "A") == array_name("nfet", 500, 20000, rows, 2, "A", 1) == "cusp_nmos_mirror_w0p50_l20p00_abba_baab"


def test_series_strip_is_the_poly_space():
    row = gates(series_mirror())[0]
    widths = [right - left for left, right in gaps(row)]
    assert widths == [290] + [210, 290] * 8


@pytest.mark.parametrize("series", [0, -1, 1.5, 2.0, True, "2", None])
def test_series_refused_with_nothing_drawn(monkeypatch, series):
    drawn = []
    monkeypatch.setattr(array_module, "add_box", lambda *arguments: drawn.append(arguments))
    with pytest.raises(LayoutError) as error:
        mos_array(**{**library.SERIES_NMOS_MIRROR, "series": series})
    assert str(error.value) == f"series must be a whole number of gates in each finger, 1 or more, not {series!r}"
    assert drawn == []


@pytest.mark.parametrize("row, end", [(0, 0), (0, -1), (1, 0), (1, -1)])
def test_series_dummy_removed(tmp_path, row, end):
    cell = series_mirror()
    box = gates(cell)[row][end]
    neighbour = gates(cell)[row][1 if end == 0 else -2]
    remove(cell, layers.POLY, box)
    problems = build(cell, tmp_path)
    side = "left" if end == 0 else "right"
    where = f"({neighbour[0] / 1000:.3f}, {row_of(cell, neighbour)[1] / 1000:.3f})"
    drain = "d" + library.SERIES_NMOS_MIRROR["rows"][row][end].lower()
    assert (f"{cell.name}: no dummy tied to s at the {side} end of the row: the end gate at {where} is gate da with {drain} and s, "
            f"2 gates in series") in problems, problems
    assert f"{cell.name}: dummies: 3 drawn, where the netlist has 4" in problems, problems


@pytest.mark.parametrize("index", [1, 2])
def test_series_gate_removed(tmp_path, index):
    # the first chain of row 0 loses its gate next to the source strip or the one next to the drain strip; the other
    # gate is left between the source and the drain as a plain finger
    cell = series_mirror()
    remove(cell, layers.POLY, gates(cell)[0][index])
    problems = build(cell, tmp_path)
    assert f"{cell.name}: fingers of gate da with da and s, 2 gates in series: 7 drawn, where the netlist has 8" in problems, problems
    assert f"{cell.name}: fingers of gate da with da and s: 1 drawn, where the netlist has 0" in problems, problems


def test_series_chain_one_gate_short_in_the_netlist(tmp_path):
    cell = series_mirror()
    spice = cell.spice.replace("xa1_1 da da a1_1 ", "xa1_1 da da s ")
    spice = "\n".join(line for line in spice.splitlines() if not line.startswith("xa1_2 ")) + "\n"
    assert build(cell, tmp_path, spice) == [
        f"{cell.name}: fingers of gate da with da and s: 0 drawn, where the netlist has 1",
        f"{cell.name}: fingers of gate da with da and s, 2 gates in series: 8 drawn, where the netlist has 7",
    ]


def test_series_chain_one_gate_longer_in_the_netlist(tmp_path):
    cell = series_mirror()
    spice = cell.spice.replace("xa1_2 a1_1 da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20",
                               "xa1_2 a1_1 da a1_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20\n"
                               "xa1_3 a1_9 da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20")
    assert build(cell, tmp_path, spice) == [
        f"{cell.name}: fingers of gate da with da and s, 2 gates in series: 8 drawn, where the netlist has 7",
        f"{cell.name}: fingers of gate da with da and s, 3 gates in series: 0 drawn, where the netlist has 1",
    ]


@pytest.mark.parametrize("net", ["s", "da"])
def test_series_strip_joined_to_a_bus(tmp_path, net):
    # a licon, li, mcon and m1 column on the first series strip of row 0, run down to the bus of the net with a via
    cell = series_mirror()
    left, right = gaps(gates(cell)[0])[1]
    diff = row_of(cell, gates(cell)[0][1])
    [label] = [label for label in cell.gds.labels if label.text == net]
    bus = round(label.origin[1] * 1000)
    middle = (left + right) // 2
    add(cell, layers.LICON, (middle - 85, diff[1] + 165, middle + 85, diff[1] + 335))
    add(cell, layers.LI, (middle - 85, diff[1], middle + 85, diff[3]))
    add(cell, layers.MCON, (middle - 85, diff[1] + 165, middle + 85, diff[1] + 335))
    add(cell, layers.MET1, (middle - 145, bus - 160, middle + 145, diff[3]))
    add(cell, layers.VIA, (middle - 75, bus - 75, middle + 75, bus + 75))
    problems = build(cell, tmp_path)
    assert f"{cell.name}: fingers of gate da with da and s, 2 gates in series: 7 drawn, where the netlist has 8" in problems, problems
    assert f"{cell.name}: fingers of gate da with {net} on both sides: 1 drawn, where the netlist has 0" in problems, problems
    assert f"{cell.name}: fingers of gate da with da and s: 1 drawn, where the netlist has 0" in problems, problems


def test_series_strip_between_two_gate_nets(tmp_path):
    # The source strip between the second A unit and the first B unit loses its licons. On no named net, it sits
    # between a ga and a gb gate, so it joins no chain, and both chains beside it are reported.
    cell = series_pair()
    row = gates(cell)[0]
    left, right = gaps(row)[4]
    assert right - left == 290
    for box in boxes(cell, layers.LICON):
        if left < box[0] and box[2] < right and box[3] < row[0][3]:
            remove(cell, layers.LICON, box)
    problems = build(cell, tmp_path)
    diff = row_of(cell, row[0])
    for box in row[3:7]:
        assert f"{cell.name}: the gate at ({box[0] / 1000:.3f}, {diff[1] / 1000:.3f}) or its source or drain is on no named net" in problems
    assert f"{cell.name}: fingers of gate ga with da and s, 2 gates in series: 3 drawn, where the netlist has 4" in problems
    assert f"{cell.name}: fingers of gate gb with db and s, 2 gates in series: 3 drawn, where the netlist has 4" in problems


def test_series_finger_out_of_order(tmp_path, monkeypatch):
    # B A B A puts A one unit (two chains of 2 x 20 + 0.21 + 0.29 um) right of B in the first row, and B A A B keeps
    # the second row in balance, so A ends up half a unit, 40.5 um, right of B
    monkeypatch.setattr(array_module, "_arrangement", tuple)
    cell = mos_array(**{**library.SERIES_NMOS_MIRROR, "rows": ("BABA", "BAAB")})
    problems = build(cell, tmp_path)
    assert problems == [f"{cell.name}: the centroids of gate da with da and s, 2 gates in series and gate da with db and s, "
                        f"2 gates in series are -40.500 um and 0.000 um apart in x and y"], problems


@pytest.mark.parametrize("make, old, new, message", [
    (series_mirror, "xa1_2 a1_1 da s ", "xa1_2 a1_7 da s ",
     "the netlist's local net a1_1 ends at xa1_1, where a node inside a series finger joins two transistors"),
    (series_pair, "xa1_2 a1_1 ga s ", "xa1_2 a1_1 gb s ",
     "the netlist's local net a1_1 joins xa1_1 on gate ga and xa1_2 on gate gb in series, where a finger has one gate net"),
])
def test_series_netlist_problems(tmp_path, make, old, new, message):
    cell = make()
    assert old in cell.spice
    problems = build(cell, tmp_path, cell.spice.replace(old, new))
    assert f"{cell.name}: {message}" in problems, problems


def test_series_netlist_loop(tmp_path):
    cell = series_mirror()
    spice = cell.spice.replace("xa1_1 da da a1_1 ", "xa1_1 a1_0 da a1_1 ").replace("xa1_2 a1_1 da s ", "xa1_2 a1_1 da a1_0 ")
    assert build(cell, tmp_path, spice) == [f"{cell.name}: the netlist's transistors xa1_1, xa1_2 form a loop with no end on a net of the array"]


def test_series_garbled_netlist(tmp_path):
    cell = series_mirror()
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / f"{cell.name}.spice").write_bytes(b"\xff\xfe\x00" + cell.spice.encode())
    assert "not a readable netlist" in check(path, cell.name)[0]
    (tmp_path / "spice" / f"{cell.name}.spice").write_text(cell.spice.replace(f".ends {cell.name}", ""))
    assert "no complete subcircuit" in check(path, cell.name)[-1]
