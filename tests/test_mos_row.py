import pytest

from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives import mos_common
from cusplib.primitives import mos_row as row_module
from cusplib.primitives.mos_array import BUS_PITCH
from cusplib.primitives.mos_row import MV_DIFF_SPACE, check, mos_row, read_netlist
from gds_helpers import GARBAGE, add, boxes, remove


def logic_row():
    return mos_row(**library.NMOS_LOGIC_ROW)


def stack():
    return mos_row(**library.PMOS_STACK)


def build(cell, tmp_path, spice=None):
    """Writes the cell as the build does, GDS and netlist in sibling folders, and returns its problems."""
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / f"{cell.name}.spice").write_text(cell.spice if spice is None else spice)
    return check(path, cell.name)


def gates(cell):
    """Poly boxes from left to right, the end dummies included."""
    return sorted(boxes(cell, layers.POLY))


def diffusion_of(cell, gate):
    [diff] = [box for box in boxes(cell, layers.DIFF) if box[0] < gate[0] and gate[2] < box[2]]
    return diff


def where(cell, gate):
    return f"the gate at ({gate[0] / 1000:.3f}, {diffusion_of(cell, gate)[1] / 1000:.3f})"


def between(cell, layer, left, right):
    """Boxes on the layer that lie between two x positions, within the height of the diffusions."""
    diffs = boxes(cell, layers.DIFF)
    low, high = min(box[1] for box in diffs), max(box[3] for box in diffs)
    return [box for box in boxes(cell, layer) if left <= box[0] and box[2] <= right and low <= box[1] and box[3] <= high]


def subcircuit(cell):
    lines = [line.split() for line in cell.spice.splitlines()]
    [header] = [words for words in lines if words[0] == ".subckt"]
    return header[2:], [words for words in lines if words[0].startswith("x")]


def label_y(cell, net):
    [label] = [label for label in cell.gds.labels if label.text == net]
    return round(label.origin[1] * 1000)


# Library cells and the subcircuit

def test_library_rows_pass(tmp_path):
    for cell in (stack(), logic_row()):
        assert build(cell, tmp_path) == [], cell.name


def test_stack_netlist():
    cell = stack()
    ports, devices = subcircuit(cell)
    assert cell.name == "cusp_pmos_row_w0p42_l20p00_n11_stack"
    assert ports == ["g", "d", "vdd"]
    model = "vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20"
    nodes = ["vdd"] + [f"n{number}" for number in range(1, 11)] + ["d"]
    assert [" ".join(words) for words in devices[:11]] == [f"x{number} {nodes[number]} g {nodes[number - 1]} {model}" for number in range(1, 12)]
    assert [" ".join(words) for words in devices[11:]] == [f"xdummy{number} vdd vdd vdd {model}" for number in (1, 2)]
    assert "m=" not in cell.spice


def test_logic_row_netlist():
    cell = logic_row()
    ports, devices = subcircuit(cell)
    assert ports == ["a", "x", "b", "y", "c", "d", "vss"]
    assert [" ".join(words[:4]) + " " + " ".join(words[6:]) for words in devices] == [
        "x1 x a vss w=0.42 l=1", "x2 y b x w=0.42 l=4", "x3 y x vss w=1 l=0.5", "x4 n1 c y w=2 l=0.5", "x5 vss d n1 w=2 l=2",
        "xdummy1 vss vss vss w=0.42 l=1", "xdummy2 vss vss vss w=2 l=2"]
    assert {pin.name: pin.layer for pin in cell.pins} == {**{net: layers.MET2 for net in ports[:-1]}, "vss": layers.MET1}


def test_metal_is_m1_and_m2_only():
    held = {(polygon.layer, polygon.datatype) for cell in (stack(), logic_row()) for polygon in cell.gds.polygons}
    wiring = {layers.LI, layers.MCON, layers.MET1, layers.MET1_PIN, layers.VIA, layers.MET2, layers.MET2_PIN}
    assert {layer for layer in held if 67 <= layer[0] <= 72} == wiring


def test_buses_span_the_row():
    # x is a side net and a gate net, so it has a bus on each side of the row and a spine joining them
    cell = logic_row()
    row_right = max(box[2] for box in boxes(cell, layers.DIFF))
    buses = boxes(cell, layers.MET2)
    assert len(buses) == 7
    assert all(box[0] <= 0 and box[2] == row_right for box in buses)
    diffs = boxes(cell, layers.DIFF)
    spine_buses = [box for box in buses if box[0] < 0]
    assert len(spine_buses) == 2
    assert spine_buses[0][3] < min(box[1] for box in diffs) and spine_buses[1][1] > max(box[3] for box in diffs)


# Shared strips and series nodes

def test_series_node_is_bare_diffusion():
    cell = logic_row()
    row = gates(cell)
    left, right = row[4][2], row[5][0]
    assert right - left == 210
    assert between(cell, layers.LICON, left, right) == []
    assert diffusion_of(cell, row[4]) == diffusion_of(cell, row[5])


def test_shared_net_used_elsewhere_is_contacted():
    # x is shared by the first two devices and is the third one's gate, so its strip is on the x bus
    cell = logic_row()
    row = gates(cell)
    left, right = row[1][2], row[2][0]
    assert right - left == 290
    assert diffusion_of(cell, row[1]) == diffusion_of(cell, row[2])
    assert len(between(cell, layers.LICON, left, right)) == 1
    [via] = [box for box in boxes(cell, layers.VIA) if left <= box[0] and box[2] <= right]
    assert (via[1] + via[3]) // 2 == label_y(cell, "x")


@pytest.mark.parametrize("transistors, shared, contacted", [
    ([("vss", "a", "n", 1, 1), ("n", "b", "y", 1, 1)], True, False),
    ([("vss", "a", "n", 1, 1), ("n", "b", "y", 1, 1), ("y", "n", "vss", 1, 1)], True, True),
    ([("vss", "a", "n", 1, 1), ("n", "b", "y", 1.5, 1)], False, True),
    ([("vss", "a", "n", 1.5, 1), ("n", "b", "y", 1, 1)], False, True),
    ([("vss", "a", "n", 1, 1), ("m", "b", "y", 1, 1)], False, True),
])
def test_sharing_both_ways(tmp_path, transistors, shared, contacted):
    # Equal W and equal facing nets share a strip, which is bare only when its net is used nowhere else. Unequal W
    # in either order, or unequal nets, leave two diffusions 0.3 um apart, each end contacted.
    cell = mos_row("nfet", transistors, name="row")
    row = gates(cell)
    first, second = diffusion_of(cell, row[1]), diffusion_of(cell, row[2])
    assert (first == second) == shared
    if not shared:
        assert second[0] - first[2] == MV_DIFF_SPACE
    assert bool(between(cell, layers.LICON, row[1][2], row[2][0])) == contacted
    assert build(cell, tmp_path) == []


def test_default_names():
    assert mos_row("nfet", [("vss", "a", "n", 1, 1), ("n", "b", "y", 1, 1)]).name == "cusp_nmos_row_w1p00_l1p00_n2_stack"
    assert mos_row("nfet", [("d", "a", "vss", 1, 1), ("vss", "b", "d", 1, 1)]).name == "cusp_nmos_row_w1p00_l1p00_n2"
    assert mos_row("pfet", [("s", "g", "d", 0.42, 0.5)]).name == "cusp_pmos_row_w0p42_l0p50_n1"
    assert mos_row("pfet", [("s", "g", "d", 0.42, 0.5)], name="cusp_switch").name == "cusp_switch"


@pytest.mark.parametrize("sizes", [((0.42, 1), (2, 4)), ((2, 4), (0.42, 1))])
def test_unequal_ends_in_both_orders(tmp_path, sizes):
    # the widest device sets the one top edge of every diffusion, and each dummy takes the size of its neighbour
    (first_w, first_l), (last_w, last_l) = sizes
    cell = mos_row("pfet", [("vdd", "a", "p", first_w, first_l), ("q", "b", "vdd", last_w, last_l)], name="row")
    assert len({diff[3] for diff in boxes(cell, layers.DIFF)}) == 1
    _, devices = subcircuit(cell)
    assert [words[6:] for words in devices[2:]] == [[f"w={first_w:g}", f"l={first_l:g}"], [f"w={last_w:g}", f"l={last_l:g}"]]
    assert build(cell, tmp_path) == []


# Sizes and bad input

def test_just_past_each_limit(tmp_path):
    for width, length in ((0.42, 1), (1, 0.5), (1, 20.2)):
        cell = mos_row("nfet", [("s", "g", "d", width, length)])
        assert f"w={width:g} l={length:g}" in cell.spice
        assert build(cell, tmp_path) == [], cell.name


@pytest.mark.parametrize("transistors, message", [
    ([("s", "g", "d", 0.415, 1)], "transistor 1: W = 0.415 um is under the 0.42 um of diff/tap.2"),
    ([("s", "g", "d", 1, 0.495)], "transistor 1: L = 0.495 um is under the 0.5 um of hvpoly.13"),
    ([("s", "g", "d", 1, 20.205)], "transistor 1: L = 20.205 um is over the 20.2 um that the kit's models cover; draw gates in series"),
    ([("s", "g", "d", 1, 1), ("d", "g", "s", 1.0025, 1)], "W of transistor 2 = 1.0025 um is off the 5 nm grid"),
    ([("s", "g", "d", 1, 0)], "L of transistor 1 must be positive, not 0 um"),
    ([("s", "g", "d", "1", 1)], "W of transistor 1 must be a number in um, not '1'"),
    ([], "transistors is empty"),
    ("sgd", "transistors must be a list of (left, gate, right, width_um, length_um)"),
    (None, "transistors must be a list of (left, gate, right, width_um, length_um)"),
    ([("s", "g", "d", 1)], "transistor 1 must be (left, gate, right, width_um, length_um)"),
    ([("s", "g-1", "d", 1, 1)], "transistor 1: net 'g-1' is not a plain identifier"),
    ([("s", "1g", "d", 1, 1)], "transistor 1: net '1g' is not a plain identifier"),
    ([("s", "", "d", 1, 1)], "transistor 1: net '' is not a plain identifier"),
    ([("s", 3, "d", 1, 1)], "transistor 1: net 3 is not a plain identifier"),
    ([("s", "g", "d", 1, 1), ("D", "g", "s", 1, 1)], "transistor 2: nets d and D differ only in case"),
    ([("s", "g", "d", 1, 1), ("vss", "vss", "vss", 1, 1)], "transistor 2 has every terminal on vss"),
    ([("s", "g", "d", 1, 1), ("d", "g", "s", 1, 2)], "the transistors differ in W or L, so the row needs a name"),
])
def test_refused_with_nothing_drawn(monkeypatch, transistors, message):
    drawn = []
    for module in (row_module, mos_common):
        monkeypatch.setattr(module, "add_box", lambda *arguments: drawn.append(arguments))
    with pytest.raises(LayoutError) as error:
        mos_row("nfet", transistors)
    assert message in str(error.value)
    assert drawn == []


@pytest.mark.parametrize("device, name, message", [
    ("nokit", None, "no transistor 'nokit'; draw one of nfet, pfet"),
    ("nfet", "row-1", "name 'row-1' is not a plain identifier"),
])
def test_refused_device_and_name(device, name, message):
    with pytest.raises(LayoutError) as error:
        mos_row(device, [("s", "g", "d", 1, 1)], name=name)
    assert str(error.value) == message


# Dummies and ring

@pytest.mark.parametrize("end, side, what, dummy", [
    (0, "left", "gate a between vss and x, 0.42 x 1", "0.42 x 1"),
    (-1, "right", "one of 2 gates in series between vss and y: d 2 x 2, c 2 x 0.5", "2 x 2"),
])
def test_dummy_removed(tmp_path, end, side, what, dummy):
    cell = logic_row()
    row = gates(cell)
    remove(cell, layers.POLY, row[end])
    neighbour = row[1 if end == 0 else -2]
    assert build(cell, tmp_path) == [
        f"{cell.name}: no dummy tied to vss at the {side} end of the row: {where(cell, neighbour)} is {what}",
        f"{cell.name}: dummy on vss, {dummy}: 0 drawn, where the netlist has 1"]


@pytest.mark.parametrize("end, side", [(0, "left"), (-1, "right")])
def test_stack_dummy_removed(tmp_path, end, side):
    cell = stack()
    row = gates(cell)
    remove(cell, layers.POLY, row[end])
    problems = build(cell, tmp_path)
    neighbour = row[1 if end == 0 else -2]
    assert problems == [
        f"{cell.name}: no dummy tied to vdd at the {side} end of the row: {where(cell, neighbour)} is one of 11 gates in series "
        f"between d and vdd: g 0.42 x 20 (11 times)",
        f"{cell.name}: dummy on vdd, 0.42 x 20: 1 drawn, where the netlist has 2"]


def test_dummy_of_the_wrong_size(tmp_path):
    cell = logic_row()
    spice = cell.spice.replace("xdummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2",
                               "xdummy2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5")
    assert build(cell, tmp_path, spice) == [f"{cell.name}: dummy on vss, 2 x 0.5: 0 drawn, where the netlist has 1",
                                            f"{cell.name}: dummy on vss, 2 x 2: 1 drawn, where the netlist has 0"]


def ring_sides(cell):
    taps = boxes(cell, layers.TAP)
    assert len(taps) == 4
    return taps


@pytest.mark.parametrize("make, title", [(logic_row, "no p-tap ring (tap 65/44 under psdm 94/20)"),
                                         (stack, "no n-well ring (tap 65/44 under nsdm 93/44, in nwell 64/20)")])
def test_ring_deleted(tmp_path, make, title):
    cell = make()
    for box in ring_sides(cell):
        remove(cell, layers.TAP, box)
    assert build(cell, tmp_path) == [f"{cell.name}: {title}"]


@pytest.mark.parametrize("make", [logic_row, stack])
def test_ring_opened(tmp_path, make):
    cell = make()
    top = max(ring_sides(cell), key=lambda box: box[1])
    middle = (top[0] + top[2]) // 2 // 5 * 5
    remove(cell, layers.TAP, top)
    add(cell, layers.TAP, (top[0], top[1], middle, top[3]), (middle + 5, top[1], top[2], top[3]))
    problems = build(cell, tmp_path)
    assert len(problems) == 1 and "ring is open near" in problems[0], problems


# Gates moved, cut or resized

def test_gate_moved_to_another_bus(tmp_path):
    # the first device's gate via moved from the a bus to the next one up, which is x's, with its m1 run up to it
    cell = logic_row()
    gate = gates(cell)[1]
    [via] = [box for box in boxes(cell, layers.VIA) if gate[0] < box[0] < gate[2] and box[1] > gate[3]]
    remove(cell, layers.VIA, via)
    add(cell, layers.VIA, (via[0], via[1] + BUS_PITCH, via[2], via[3] + BUS_PITCH))
    [column] = [box for box in boxes(cell, layers.MET1) if box[0] < via[0] and via[2] < box[2] and box[3] == via[3] + 85]
    add(cell, layers.MET1, (column[0], column[1], column[2], column[3] + BUS_PITCH))
    assert build(cell, tmp_path) == [f"{cell.name}: gate a between vss and x, 0.42 x 1: 0 drawn, where the netlist has 1",
                                     f"{cell.name}: gate x between vss and x, 0.42 x 1: 1 drawn, where the netlist has 0"]


def test_gate_cut_from_its_pad(tmp_path):
    cell = logic_row()
    gate = gates(cell)[3]
    top = diffusion_of(cell, gate)[3]
    remove(cell, layers.POLY, gate)
    add(cell, layers.POLY, (gate[0], gate[1], gate[2], top + 50), (gate[0], top + 150, gate[2], gate[3]))
    assert build(cell, tmp_path) == [f"{cell.name}: {where(cell, gate)} is on no named net"]


def test_gate_cut_across_the_diffusion(tmp_path):
    # a 0.1 um slot through the second device's gate joins x and y through the diffusion, and leaves the lower
    # part of the gate floating
    cell = logic_row()
    gate = gates(cell)[2]
    diff = diffusion_of(cell, gate)
    middle = (diff[1] + diff[3]) // 2
    remove(cell, layers.POLY, gate)
    add(cell, layers.POLY, (gate[0], gate[1], gate[2], middle - 50), (gate[0], middle + 50, gate[2], gate[3]))
    assert build(cell, tmp_path) == [f"{cell.name}: {where(cell, gate)} is on no named net"]


def test_gate_slot_joins_its_sides(tmp_path):
    # a slot through the gate from its foot up into the diffusion keeps the gate on b, but joins x and y
    cell = logic_row()
    gate = gates(cell)[2]
    diff = diffusion_of(cell, gate)
    remove(cell, layers.POLY, gate)
    middle = (gate[0] + gate[2]) // 2
    add(cell, layers.POLY, (gate[0], gate[1], middle - 100, gate[3]), (middle + 100, gate[1], gate[2], gate[3]),
        (middle - 100, diff[1] + 200, middle + 100, gate[3]))
    problems = build(cell, tmp_path)
    assert f"{cell.name}: {where(cell, gate)} is not a rectangle" in problems, problems


@pytest.mark.parametrize("grow, expected", [
    ("length", "gate x between vss and y, 1 x 0.505: 1 drawn, where the netlist has 0"),
    ("width", "gate x between vss and y, 1.005 x 0.5: 1 drawn, where the netlist has 0"),
])
def test_gate_size_against_the_netlist(tmp_path, grow, expected):
    cell = logic_row()
    gate = gates(cell)[3]
    diff = diffusion_of(cell, gate)
    if grow == "length":
        add(cell, layers.POLY, (gate[2], gate[1], gate[2] + 5, gate[3]))
    else:
        add(cell, layers.DIFF, (diff[0], diff[1] - 5, diff[2], diff[1]))
    assert build(cell, tmp_path) == [f"{cell.name}: gate x between vss and y, 1 x 0.5: 0 drawn, where the netlist has 1",
                                     f"{cell.name}: {expected}"]


def test_contact_removed_from_a_shared_strip(tmp_path):
    # Without its licons the x strip between the first two devices is a series node on no net, so the two are drawn
    # as one chain from vss to y.
    cell = logic_row()
    row = gates(cell)
    for box in between(cell, layers.LICON, row[1][2], row[2][0]):
        remove(cell, layers.LICON, box)
    assert build(cell, tmp_path) == [
        f"{cell.name}: 2 gates in series between vss and y: a 0.42 x 1, b 0.42 x 4: 1 drawn, where the netlist has 0",
        f"{cell.name}: gate a between vss and x, 0.42 x 1: 0 drawn, where the netlist has 1",
        f"{cell.name}: gate b between x and y, 0.42 x 4: 0 drawn, where the netlist has 1"]


def test_contact_removed_from_an_end_strip(tmp_path):
    cell = logic_row()
    row = gates(cell)
    diff = diffusion_of(cell, row[3])
    for box in between(cell, layers.LICON, row[3][2], diff[2]):
        remove(cell, layers.LICON, box)
    assert build(cell, tmp_path) == [f"{cell.name}: an unnamed strip ends at {where(cell, row[3])}, where a series node joins two gates"]


def test_series_node_joined_to_a_bus(tmp_path):
    # licons, li, mcon and m1 on the n1 strip, run down to the y bus with a via
    cell = logic_row()
    row = gates(cell)
    left, right = row[4][2], row[5][0]
    diff = diffusion_of(cell, row[4])
    bus = label_y(cell, "y")
    middle = (left + right) // 2
    add(cell, layers.LICON, (middle - 85, diff[1] + 165, middle + 85, diff[1] + 335))
    add(cell, layers.LI, (middle - 85, diff[1], middle + 85, diff[3]))
    add(cell, layers.MCON, (middle - 85, diff[1] + 165, middle + 85, diff[1] + 335))
    add(cell, layers.MET1, (middle - 100, bus - 160, middle + 100, diff[3]))
    add(cell, layers.VIA, (middle - 75, bus - 75, middle + 75, bus + 75))
    assert build(cell, tmp_path) == [
        f"{cell.name}: 2 gates in series between vss and y: d 2 x 2, c 2 x 0.5: 0 drawn, where the netlist has 1",
        f"{cell.name}: gate c with y on both sides, 2 x 0.5: 1 drawn, where the netlist has 0",
        f"{cell.name}: gate d between vss and y, 2 x 2: 1 drawn, where the netlist has 0"]


def test_no_gate_drawn(tmp_path):
    cell = logic_row()
    cell.gds.remove(*[polygon for polygon in cell.gds.polygons if (polygon.layer, polygon.datatype) == layers.POLY])
    assert build(cell, tmp_path) == [f"{cell.name}: no gate drawn"]


def test_gate_with_no_diffusion_beside_it(tmp_path):
    # a stray poly over the left edge of the first dummy's diffusion
    cell = logic_row()
    diff = diffusion_of(cell, gates(cell)[0])
    add(cell, layers.POLY, (diff[0] - 100, diff[1] - 130, diff[0] + 100, diff[3] + 130))
    stray = f"the gate at ({diff[0] / 1000:.3f}, {diff[1] / 1000:.3f})"
    assert build(cell, tmp_path) == [f"{cell.name}: {stray} is on no named net", f"{cell.name}: {stray} has no diffusion on its left"]


# The netlist

def test_netlist_in_any_order_and_direction(tmp_path):
    # drain and source swapped on every line and the lines reversed still describe the same row
    cell = logic_row()
    lines = cell.spice.splitlines()
    devices = [line.split() for line in lines if line.startswith("x")]
    swapped = [" ".join([words[0], words[3], words[2], words[1]] + words[4:]) for words in reversed(devices)]
    spice = "\n".join([line for line in lines if not line.startswith(("x", ".ends"))] + swapped + [lines[-1]]) + "\n"
    assert build(cell, tmp_path, spice) == []


def test_device_listed_twice(tmp_path):
    cell = logic_row()
    line = next(line for line in cell.spice.splitlines() if line.startswith("x3 "))
    spice = cell.spice.replace(line, line + "\n" + line.replace("x3 ", "x6 "))
    assert build(cell, tmp_path, spice) == [f"{cell.name}: gate x between vss and y, 1 x 0.5: 1 drawn, where the netlist has 2"]


@pytest.mark.parametrize("old, new, message", [
    ("x5 vss d n1 ", "x5 vss d n2 ", "the netlist's local net n1 ends at x4, so the series node is open"),
    ("x5 vss d n1 ", "x5 vss n1 vss ", "the netlist's local net n1 is the gate of x5, where a series node is only a source or drain"),
    ("x5 vss d n1 vss ", "x5 vss d n1 y ", "x5 has its body on y, where the row's ring is on vss"),
    ("x5 vss d n1 ", "x5 n1 d n1 ", "the netlist's local net n1 joins x4, x5, x5, where a series node joins two transistors"),
])
def test_netlist_problems(tmp_path, old, new, message):
    cell = logic_row()
    assert old in cell.spice
    problems = build(cell, tmp_path, cell.spice.replace(old, new))
    assert f"{cell.name}: {message}" in problems, problems


def test_netlist_loop(tmp_path):
    cell = logic_row()
    spice = cell.spice.replace("x4 n1 c y ", "x4 n1 c n2 ").replace("x5 vss d n1 ", "x5 n2 d n1 ")
    assert build(cell, tmp_path, spice) == [f"{cell.name}: the netlist's transistors x4, x5 form a loop with no end on a port"]


def test_netlist_mixes_devices(tmp_path):
    cell = logic_row()
    spice = cell.spice.replace("x1 x a vss vss sky130_fd_pr__nfet_g5v0d10v5", "x1 x a vss vss sky130_fd_pr__pfet_g5v0d10v5")
    assert build(cell, tmp_path, spice) == [f"{cell.name}: the netlist mixes nfet and pfet in one row"]


@pytest.mark.parametrize("text, expected", [
    (b"\xff\xfe\x00garbage", "not a readable netlist"),
    (".subckt other a b\n.ends other\n", "no complete subcircuit"),
    (".subckt NAME a vss\nx1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n", "no complete subcircuit"),
    (".subckt NAME a vss\nr1 a vss 1k\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\nx1 a g vss vss nokit_nfet w=1 l=1\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\nx1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\nx1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 m=2\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\nx1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1u l=1\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\nx1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=inf l=1\n.ends NAME\n", "not a transistor of this row"),
    (".subckt NAME a vss\n.ends NAME\n", "holds no transistor"),
])
def test_netlist_read_problems(tmp_path, text, expected):
    path = tmp_path / "cell.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text.replace("NAME", "cell"))
    netlist, problems = read_netlist(path, "cell")
    assert netlist is None and any(expected in problem for problem in problems), problems


@pytest.mark.parametrize("make", [logic_row, stack])
def test_missing_and_garbled_inputs(tmp_path, make):
    cell = make()
    assert "no such GDS" in check(tmp_path / "none.gds", cell.name)[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(GARBAGE)
    assert "not a readable GDS" in check(garbled, cell.name)[0]
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    assert "no such netlist" in check(path, cell.name)[0]
    assert "no cell" in check(path, "other")[0]
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / f"{cell.name}.spice").write_bytes(b"\xff\xfe\x00" + cell.spice.encode())
    assert "not a readable netlist" in check(path, cell.name)[0]
