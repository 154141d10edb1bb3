import dataclasses

import gdstk
import pytest

from cusplib import layers
from cusplib.cell import LayoutError
from cusplib.supervisor import circuit, layout, wiring
from cusplib.supervisor.wiring import Landing, Router

M1, M2 = layers.MET1, layers.MET2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    assert layout.main([str(folder)]) == 0
    return folder


def reference_gds(folder):
    return folder / "gds" / "cusp_reference.gds"


def top_of(path):
    return next(cell for cell in gdstk.read_gds(path).cells if cell.name == "cusp_reference")


# the reference's layout

def test_every_instance_is_placed_once(built):
    top = top_of(reference_gds(built))
    names = [reference.cell.name for reference in top.references]
    sizes = circuit.load_sizes()
    count = sizes["reference"]["amplifier"]["compensation"]["count"]
    assert names.count("cusp_ncap_w20p00_l12p60_x2") == count
    cells = [instance for instance in circuit.reference(sizes).instances if instance.cell]
    assert len(names) == len(cells) + len(layout.ROWS) + 2  # the rows, the bank and the stack
    boxes = sorted(tuple(round(value, 3) for point in reference.bounding_box() for value in point) for reference in top.references)
    assert all(first[2] <= second[0] or first[3] <= second[1] or second[3] <= first[1]
               for index, first in enumerate(boxes) for second in boxes[index + 1:]), "two placed cells overlap"


def test_ports_are_labelled_on_m4(built):
    top = top_of(reference_gds(built))
    texts = {label.text for label in top.get_labels(layer=layers.MET4_LABEL[0], texttype=layers.MET4_LABEL[1])}
    assert texts == set(circuit.REFERENCE_PORTS)


def test_reference_check_passes_and_reads_every_placed_cell(built):
    assert layout.check(reference_gds(built), "cusp_reference") == []


def test_deleted_ring_is_caught(built, tmp_path):
    library = gdstk.read_gds(reference_gds(built))
    [string] = [cell for cell in library.cells if cell.name.startswith("cusp_rstring_w0p35_l20p00_n12")]
    string.filter([layers.TAP], remove=True)
    (tmp_path / "gds").mkdir()
    path = tmp_path / "gds" / "cusp_reference.gds"
    library.write_gds(path)
    (tmp_path / "spice").symlink_to(built / "spice")
    assert layout.check(path, "cusp_reference") == [f"{string.name}: no p-tap ring (tap 65/44 under psdm 94/20)"]


def test_unknown_placed_cell_is_refused(built, tmp_path):
    library = gdstk.read_gds(reference_gds(built))
    top = next(cell for cell in library.cells if cell.name == "cusp_reference")
    stray = gdstk.Cell("stray")
    stray.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.add(stray)
    top.add(gdstk.Reference(stray, (-10, -10)))
    path = tmp_path / "stray.gds"
    library.write_gds(path)
    assert "cusp_reference: no layout check for the placed cell stray" in layout.check(path, "cusp_reference")


def test_garbled_or_missing_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a gds stream\x00\xff" * 64)
    assert "not a readable GDS" in layout.check(path, "cusp_reference")[0]
    assert layout.check(tmp_path / "none.gds", "cusp_reference") == [f"{tmp_path / 'none.gds'}: no such GDS"]
    assert layout.check(reference_gds_missing_cell(tmp_path), "cusp_reference") == [f"{tmp_path / 'other.gds'}: no cell cusp_reference"]


def reference_gds_missing_cell(tmp_path):
    library = gdstk.Library()
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1)))
    path = tmp_path / "other.gds"
    library.write_gds(path)
    return path


def test_floorplan_must_place_every_cell(monkeypatch):
    bands = layout.BANDS
    monkeypatch.setattr(layout, "BANDS", [[name for name in band if name != "xkickcap"] for band in bands])
    with pytest.raises(LayoutError, match="leave out xkickcap$"):
        layout.reference_layout(circuit.load_sizes())
    monkeypatch.setattr(layout, "BANDS", bands + [["xr1"]])
    with pytest.raises(LayoutError, match="place xr1 twice"):
        layout.reference_layout(circuit.load_sizes())


def test_floorplan_naming_an_unknown_instance_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "ROWS", layout.ROWS + [("cusp_nmos_row_extra", "nfet", ["xnone"])])
    with pytest.raises(LayoutError, match="xnone"):
        layout.reference_layout(circuit.load_sizes())


def test_row_of_two_bodies_is_refused(monkeypatch):
    monkeypatch.setattr(layout, "ROWS", [("cusp_pmos_row_mixed", "pfet", ["xtlim", "xlr1"])] + layout.ROWS)
    with pytest.raises(LayoutError, match="bodies"):
        layout.reference_layout(circuit.load_sizes())


def test_area_table_sums_the_placed_cells():
    block, placements = layout.reference_layout(circuit.load_sizes())
    rows, area = layout.area_table(block, placements)
    assert sum(count for _, count, _ in rows) == len(placements)
    parts = sum(count * each for _, count, each in rows)
    assert parts < area < 3 * parts


# wiring

def bus(net, left, y, right, layer=M2):
    return Landing(net, layer, (left, y, right, y + 320), net)


def bar(net, x, bottom, top, layer=M1):
    return Landing(net, layer, (x, bottom, x + 370, top), net)


def apart(first, second, space):
    return wiring._apart(first, second, space)


def test_two_nets_on_one_bus_column_get_apart():
    router = Router([bus("a", 0, 0, 20000), bus("b", 0, 2000, 20000)], [])
    router.route({"a": 10000, "b": 10000})
    [(_, first), (_, second)] = router.drops
    assert apart(first, second, 300)
    assert abs(router.tracks["a"].y - router.tracks["b"].y) >= wiring.TRACK_PITCH


def test_narrow_pins_keep_their_place_and_flexible_ones_move():
    for order in (["a", "b"], ["b", "a"]):
        landings = {"a": bar("a", 1000, 0, 2000), "b": bus("b", 0, 3000, 4000)}
        router = Router([landings[net] for net in order], [])
        router.route({"a": 10000, "b": 10000})
        drops = dict(router.drops)
        assert drops["a"][0] == 1000 + 185 - wiring.DROP_WIDTH // 2
        assert apart(drops["a"], drops["b"], 300)


def test_no_room_for_a_drop_is_refused():
    router = Router([bar("a", 1000, 0, 2000), bar("b", 1000, 3000, 5000)], [])
    with pytest.raises(LayoutError, match="no room for the drop of"):
        router.route({"a": 10000, "b": 10000})


def test_m1_pad_keeps_off_the_cells_m2():
    blocked = [(800, 500, 1500, 700)]
    router = Router([bar("a", 1000, 0, 4000)], blocked)
    router.route({"a": 10000})
    [(_, pad)] = router.pads
    assert apart(pad, blocked[0], 140)


def test_single_pin_net_gets_metal_above_the_least_area():
    router = Router([bus("a", 0, 0, 800)], [])
    router.route({"a": 160})
    [(_, drop)] = router.drops
    track = router.tracks["a"]
    assert (drop[3] - drop[1]) * (drop[2] - drop[0]) >= 240000
    assert (track.right - track.left) * track.width >= 240000


def test_tracks_of_overlapping_nets_are_a_pitch_apart_either_way():
    for wanted in ({"a": 5000, "b": 5200}, {"a": 5200, "b": 5000}):
        router = Router([bus("a", 0, 0, 9000), bus("b", 0, 9000, 18000)], [])
        router.route(wanted)
        assert abs(router.tracks["a"].y - router.tracks["b"].y) >= wiring.TRACK_PITCH


def test_landing_on_a_pin_without_a_net_is_refused():
    cell = layout.reference_layout(circuit.load_sizes())[1][0][1]
    with pytest.raises(LayoutError, match="has no net"):
        wiring.landings(cell, (0, 0), {}, "xsu1")


@pytest.mark.parametrize("counts", [{"a": 1, "b": 3}, {"b": 3, "a": 1}, {"p": 1, "v": 12, "t": 2, "c": 2, "d": 1, "o": 3, "l": 1}])
def test_spread_keeps_every_count_and_leaves_no_run_of_the_larger(counts):
    sequence = layout.spread(counts)
    assert {key: sequence.count(key) for key in counts} == counts
    larger = max(counts, key=counts.get)
    run = counts[larger] // (sum(counts.values()) - counts[larger]) + 2
    assert all(sequence[index:index + run] != [larger] * run for index in range(len(sequence)))


def test_bank_pairs_share_their_source_on_vdda():
    sizes = circuit.load_sizes()
    instances = {instance.name: instance for instance in circuit.reference(sizes).instances}
    members = layout._bank_members(layout.BANK[1], instances)
    bias = sizes["reference"]["bias"]
    assert len(members) == sum(bias[branch] for branch in ("diode", "core", "tail", "comparator", "delay", "output")) + 1
    assert [member.startswith("-") for member in members] == [index % 2 == 0 for index in range(len(members))]
    core = [index for index, member in enumerate(members) if "core" in member]
    assert max(second - first for first, second in zip(core, core[1:])) <= 2


def test_bank_of_two_unit_sizes_is_refused(monkeypatch):
    sizes = circuit.load_sizes()
    instances = {instance.name: instance for instance in circuit.reference(sizes).instances}
    instances["xlt1"] = dataclasses.replace(instances["xlt1"], width=1.0)
    with pytest.raises(LayoutError, match="differ in size"):
        layout._bank_members(layout.BANK[1], instances)


def test_band_entries_become_columns():
    names = ["xcomp1", "xcomp2", "xr1", "xq"]
    assert layout._columns("xcomp*", names) == [["xcomp1"], ["xcomp2"]]
    assert layout._columns(("xr1", "xq"), names) == [["xr1", "xq"]]
    with pytest.raises(LayoutError, match="xnone"):
        layout._columns(("xr1", "xnone"), names)
