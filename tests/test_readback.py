import itertools

import gdstk
import pytest

from cusplib import layers
from cusplib.readback import Nets, load, netlist_text, shares_edge, touching
from gds_helpers import GARBAGE

A = (0, 0, 1000, 1000)
BOTH_ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["a_first", "b_first"])


def middle(box):
    return (box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000


def shape(box):
    return gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000), layer=layers.MET1[0], datatype=layers.MET1[1])


def nets_of(tmp_path, drawn):
    """Nets read back from a GDS of m1 boxes, each labelled in its middle with its name."""
    library = gdstk.Library()
    cell = library.new_cell("touch")
    for name, box in drawn:
        cell.add(shape(box))
        cell.add(gdstk.Label(name, middle(box), layer=layers.MET1_LABEL[0], texttype=layers.MET1_LABEL[1]))
    library.write_gds(tmp_path / "touch.gds")
    flat, problems = load(tmp_path / "touch.gds", "touch")
    assert problems == []
    return Nets(flat)


def names(tmp_path, b, reverse):
    drawn = [("a", A), ("b", b)]
    nets = nets_of(tmp_path, drawn[::-1] if reverse else drawn)
    return [nets.name(nets.piece_at("m1", middle(box))) for box in (A, b)]


# Touching on one layer

@BOTH_ORDERS
def test_shared_edge_is_one_net(tmp_path, reverse):
    assert names(tmp_path, (1000, 0, 2000, 1000), reverse) == ["a+b", "a+b"]


@BOTH_ORDERS
def test_shared_part_of_edge_is_one_net(tmp_path, reverse):
    assert names(tmp_path, (1000, 500, 2000, 2000), reverse) == ["a+b", "a+b"]


@BOTH_ORDERS
def test_one_grid_step_of_shared_edge_is_one_net(tmp_path, reverse):
    assert names(tmp_path, (1000, 995, 2000, 2000), reverse) == ["a+b", "a+b"]


@BOTH_ORDERS
def test_shared_corner_is_two_nets(tmp_path, reverse):
    assert names(tmp_path, (1000, 1000, 2000, 2000), reverse) == ["a", "b"]


@BOTH_ORDERS
def test_one_grid_step_apart_is_two_nets(tmp_path, reverse):
    assert names(tmp_path, (1005, 0, 2000, 1000), reverse) == ["a", "b"]


@BOTH_ORDERS
def test_one_grid_step_past_the_corner_is_two_nets(tmp_path, reverse):
    assert names(tmp_path, (1000, 1005, 2000, 2000), reverse) == ["a", "b"]


# The union gives back a and the strap as one polygon and b as another, though b shares part of a's top edge.
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=lambda order: "".join("abc"[i] for i in order))
def test_shared_edge_beside_a_strap_is_one_net(tmp_path, order):
    drawn = [("a", A), ("b", (500, 1000, 2000, 2000)), ("c", (200, 500, 300, 1800))]
    nets = nets_of(tmp_path, [drawn[index] for index in order])
    assert len(nets.pieces["m1"]) == 2
    assert {nets.name(nets.piece_at("m1", middle(box))) for _, box in drawn} == {"a+b+c"}


# Outlines

def outline(box):
    return [(box[0], box[1]), (box[2], box[1]), (box[2], box[3]), (box[0], box[3])]


@pytest.mark.parametrize("first, second, shared", [
    (A, (1000, 0, 2000, 1000), True),
    (A, (1000, 995, 2000, 2000), True),
    (A, (1000, 1000, 2000, 2000), False),
    (A, (1005, 0, 2000, 1000), False),
    (A, (2000, 0, 3000, 1000), False),
    (A, (500, 500, 1500, 1500), False),
])
def test_shares_edge_either_way(first, second, shared):
    assert shares_edge(outline(first), outline(second)) is shared
    assert shares_edge(outline(second), outline(first)) is shared


def test_touching_pairs_in_order():
    boxes = [A, (3000, 0, 4000, 1000), (1000, 0, 2000, 1000), (2000, 0, 3000, 1000)]
    assert touching([shape(box) for box in boxes]) == [(0, 2), (1, 3), (2, 3)]


def test_empty_outline_touches_nothing():
    assert not shares_edge([], outline(A))
    assert touching([]) == []


# Reading the GDS

def test_missing_gds(tmp_path):
    cell, problems = load(tmp_path / "none.gds", "touch")
    assert cell is None and problems == [f"{tmp_path / 'none.gds'}: no such GDS"]


def test_garbled_gds(tmp_path):
    (tmp_path / "touch.gds").write_bytes(GARBAGE)
    cell, problems = load(tmp_path / "touch.gds", "touch")
    assert cell is None and len(problems) == 1 and "not a readable GDS" in problems[0]


def test_missing_cell(tmp_path):
    nets_of(tmp_path, [("a", A)])
    cell, problems = load(tmp_path / "touch.gds", "other")
    assert cell is None and problems == [f"{tmp_path / 'touch.gds'}: no cell other"]


def test_netlist_text(tmp_path):
    path = tmp_path / "cell.spice"
    assert netlist_text(path) == (None, [f"{path}: no such netlist"])
    path.write_bytes(b"\xff\xfe\x00garbage")
    text, problems = netlist_text(path)
    assert text is None and problems[0].startswith(f"{path}: not a readable netlist (")
    path.write_text(".subckt cell a\n.ends cell\n")
    assert netlist_text(str(path)) == (".subckt cell a\n.ends cell\n", [])
