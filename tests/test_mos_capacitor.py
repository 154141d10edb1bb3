import math

import gdstk
import pytest

from cusplib import check as check_module
from cusplib import layers, library
from cusplib.cell import LayoutError
from cusplib.primitives import guard_ring
from cusplib.primitives.mos_common import LONGEST, MIN_LENGTH, STRIP
from cusplib.primitives.mos_capacitor import WIDEST, capacitor_name, check, finger_count, mos_capacitor
from cusplib.rules import HV_NWELL_SPACE
from gds_helpers import GARBAGE, box_of

NMOS = library.NMOS_CAPACITOR
PMOS = library.PMOS_CAPACITOR
RING_TITLES = {"nfet": "no p-tap ring (tap 65/44 under psdm 94/20)",
               "pfet": "no n-well ring (tap 65/44 under nsdm 93/44, in nwell 64/20)"}


def built(cell, tmp_path):
    return cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")


def edited(path, name, change):
    """A copy of the built GDS with change(cell) applied to the named cell."""
    gds = gdstk.read_gds(path)
    [cell] = [cell for cell in gds.cells if cell.name == name]
    change(cell)
    copy = path.with_name(f"edited_{path.name}")
    gds.write_gds(copy)
    return copy


def on(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def remover(layer, wanted=lambda box: True):
    def change(cell):
        found = [polygon for polygon in on(cell, layer) if wanted(box_of(polygon))]
        assert found
        cell.remove(*found)
    return change


def pitch(arguments):
    return round(arguments["length_um"] * 1000) + STRIP


def width(arguments):
    return round(arguments["width_um"] * 1000)


def problems_after(arguments, tmp_path, *changes):
    cell = mos_capacitor(**arguments)
    path = built(cell, tmp_path)
    for change in changes:
        path = edited(path, cell.name, change)
    return cell.name, check(path, cell.name)


# Clean cells

def test_library_capacitors_pass(tmp_path):
    for arguments in (NMOS, PMOS):
        cell = mos_capacitor(**arguments)
        assert check(built(cell, tmp_path), cell.name) == [], cell.name


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("width_um, length_um, area_um2", [
    (0.42, MIN_LENGTH / 1000, 0.1), (WIDEST / 1000, LONGEST / 1000, 1000.0), (0.42, MIN_LENGTH / 1000, 6.6)])
def test_limits_draw_clean(device, width_um, length_um, area_um2, tmp_path):
    cell = mos_capacitor(device, area_um2, width_um, length_um)
    assert check(built(cell, tmp_path), cell.name) == []


def test_library_sizes():
    assert mos_capacitor(**NMOS).name == "cusp_ncap_w20p00_l12p60_x2"
    assert mos_capacitor(**PMOS).name == "cusp_pcap_w8p25_l8p25_x1"


def test_subcircuits():
    nmos, pmos = mos_capacitor(**NMOS), mos_capacitor(**PMOS)
    assert nmos.spice.splitlines()[1:] == [
        f".subckt {nmos.name} g vss",
        "xc1 vss g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=12.6",
        "xc2 vss g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=12.6",
        f".ends {nmos.name}"]
    assert pmos.spice.splitlines()[1:] == [
        f".subckt {pmos.name} g vdd",
        "xc1 vdd g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.25 l=8.25",
        f".ends {pmos.name}"]


def test_pins_on_met1():
    for arguments, rail in ((NMOS, "vss"), (PMOS, "vdd")):
        cell = mos_capacitor(**arguments)
        assert [(pin.name, pin.layer) for pin in cell.pins] == [("g", layers.MET1), (rail, layers.MET1)]
        texts = {(label.text, label.layer, label.texttype) for label in cell.gds.labels}
        assert texts == {("g", *layers.MET1_LABEL), (rail, *layers.MET1_LABEL)}


@pytest.mark.parametrize("area_um2, count", [(200.0, 2), (199.999999, 2), (200.000001, 3), (1e-6, 1), (100.0, 1)])
def test_fewest_fingers_that_reach_the_area(area_um2, count):
    assert finger_count(area_um2, 10000, 10000) == count


def test_names_carry_every_size():
    names = {capacitor_name("nfet", 10000, 10000, 5), capacitor_name("pfet", 10000, 10000, 5),
             capacitor_name("nfet", 10005, 10000, 5), capacitor_name("nfet", 10000, 10005, 5),
             capacitor_name("nfet", 10000, 10000, 6)}
    assert len(names) == 5
    assert capacitor_name("nfet", 10000, 10000, 5) == "cusp_ncap_w10p00_l10p00_x5"


def test_registered_check(tmp_path, capsys):
    assert check_module.CHECKS["mos_capacitor"] is check
    cell = mos_capacitor(**NMOS)
    assert check_module.main(["mos_capacitor", str(built(cell, tmp_path)), cell.name]) == 0
    assert capsys.readouterr().out == f"PASS mos_capacitor {cell.name}\n"


# Ties, ring and well

@pytest.mark.parametrize("arguments", [NMOS, PMOS], ids=["nfet", "pfet"])
@pytest.mark.parametrize("strip", [0, -1])
def test_tie_removed(arguments, strip, tmp_path):
    # the m1 that runs from the strip down into the ring is the tie
    count = int(mos_capacitor(**arguments).name.rsplit("_x", 1)[1])
    left = (strip % (count + 1)) * pitch(arguments)
    tie = remover(layers.MET1, lambda box: box[0] == left and box[2] == left + STRIP and box[3] == width(arguments))
    name, problems = problems_after(arguments, tmp_path, tie)
    rail = "vss" if arguments["device"] == "nfet" else "vdd"
    assert problems == [f"{name}: the source/drain strip at ({left / 1000:.3f}, 0.000) is on no named net, "
                        f"where every strip is tied to {rail}"]


def test_strip_licons_removed(tmp_path):
    middle = pitch(NMOS) + STRIP // 2
    licons = remover(layers.LICON, lambda box: box[0] < middle < box[2] and 0 <= box[1] and box[3] <= width(NMOS))
    name, problems = problems_after(NMOS, tmp_path, licons)
    assert problems == [f"{name}: the source/drain strip at ({pitch(NMOS) / 1000:.3f}, 0.000) is on no named net, "
                        f"where every strip is tied to vss"]


@pytest.mark.parametrize("arguments", [NMOS, PMOS], ids=["nfet", "pfet"])
def test_ring_removed(arguments, tmp_path):
    name, problems = problems_after(arguments, tmp_path, remover(layers.TAP))
    assert problems == [f"{name}: {RING_TITLES[arguments['device']]}"]


@pytest.mark.parametrize("arguments", [NMOS, PMOS], ids=["nfet", "pfet"])
def test_ring_open(arguments, tmp_path):
    # the left side of the tap cut by one 5 nm grid step halfway up
    title = "p-tap ring" if arguments["device"] == "nfet" else "n-well ring"
    sides = sorted(box_of(polygon) for polygon in on(mos_capacitor(**arguments).gds, layers.TAP))
    left = sides[0]
    assert left[3] - left[1] > left[2] - left[0]
    gap = (left[1] + left[3]) // 2 // 5 * 5

    def cut(cell):
        [polygon] = [polygon for polygon in on(cell, layers.TAP) if box_of(polygon) == left]
        cell.remove(polygon)
        for low, high in ((left[1], gap), (gap + 5, left[3])):
            cell.add(gdstk.rectangle((left[0] / 1000, low / 1000), (left[2] / 1000, high / 1000), layer=layers.TAP[0],
                                     datatype=layers.TAP[1]))

    name, problems = problems_after(arguments, tmp_path, cut)
    assert problems == [f"{name}: the {title} is open near ({left[0] / 1000:.3f}, {gap / 1000:.3f})"]


def test_well_removed(tmp_path):
    # the pfet's own well, out to the ring band's outer edge; the band's n-well stays
    cell = mos_capacitor(**PMOS)
    wells = sorted((box_of(polygon) for polygon in on(cell.gds, layers.NWELL)), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    own = wells[-1]
    name, problems = problems_after(PMOS, tmp_path, remover(layers.NWELL, lambda box: box == own))
    assert problems == [f"{name}: the pfet diffusion near (0.000, 0.000) is outside the n-well"]


def test_all_nwell_removed(tmp_path):
    name, problems = problems_after(PMOS, tmp_path, remover(layers.NWELL))
    assert problems == [f"{name}: {RING_TITLES['pfet']}", f"{name}: the pfet diffusion near (0.000, 0.000) is outside the n-well"]


# Other problems

@pytest.mark.parametrize("arguments, implant", [(NMOS, layers.NSDM), (PMOS, layers.PSDM)], ids=["nfet", "pfet"])
def test_diffusion_implant_removed(arguments, implant, tmp_path):
    # the diffusion's implant is the box that starts 0.125 um left of it
    name, problems = problems_after(arguments, tmp_path, remover(implant, lambda box: box[0] == -125))
    assert problems == [f"{name}: the diffusion is neither all under nsdm 93/44 (nfet) nor all under psdm 94/20 (pfet)"]


def test_diffusion_under_both_implants(tmp_path):
    def both(cell):
        [diff] = [box_of(polygon) for polygon in on(cell, layers.DIFF)]
        cell.add(gdstk.rectangle((diff[0] / 1000, diff[1] / 1000), (diff[2] / 1000, diff[3] / 1000), layer=layers.PSDM[0],
                                 datatype=layers.PSDM[1]))

    name, problems = problems_after(NMOS, tmp_path, both)
    assert problems == [f"{name}: the diffusion is neither all under nsdm 93/44 (nfet) nor all under psdm 94/20 (pfet)"]


def test_no_diffusion(tmp_path):
    name, problems = problems_after(NMOS, tmp_path, remover(layers.DIFF))
    assert problems == [f"{name}: no diffusion drawn"]


def test_no_gate(tmp_path):
    name, problems = problems_after(NMOS, tmp_path, remover(layers.POLY))
    assert problems == [f"{name}: no gate drawn"]


def test_gate_label_removed(tmp_path):
    def unlabel(cell):
        [label] = [label for label in cell.labels if label.text == "g"]
        cell.remove(label)

    name, problems = problems_after(NMOS, tmp_path, unlabel)
    lefts = [STRIP + finger * pitch(NMOS) for finger in range(2)]
    assert problems == [f"{name}: the gate at ({left / 1000:.3f}, 0.000) is on no named net, where every gate is on g"
                        for left in lefts]


def test_gate_shorted_to_rail(tmp_path):
    # m1 from the g bus across to the ring's right side puts every gate and strip on g+vss
    cell = mos_capacitor(**NMOS)
    [bus] = [pin.box for pin in cell.pins if pin.name == "g"]
    right = max(box_of(polygon)[2] for polygon in on(cell.gds, layers.MET1))

    def short(cell):
        cell.add(gdstk.rectangle((bus[0] / 1000, bus[1] / 1000), (right / 1000, bus[3] / 1000), layer=layers.MET1[0],
                                 datatype=layers.MET1[1]))

    name, problems = problems_after(NMOS, tmp_path, short)
    gates = [f"{name}: the gate at ({(STRIP + finger * pitch(NMOS)) / 1000:.3f}, 0.000) is on g+vss, where every gate is on g"
             for finger in range(2)]
    strips = [f"{name}: the source/drain strip at ({strip * pitch(NMOS) / 1000:.3f}, 0.000) is on g+vss, where every strip "
              f"is tied to vss" for strip in range(3)]
    assert problems == gates + strips


# Missing and garbled inputs

def test_missing_gds(tmp_path):
    path = tmp_path / "none.gds"
    assert check(path, "cusp_ncap_w20p00_l12p60_x2") == [f"{path}: no such GDS"]


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GARBAGE)
    with pytest.raises(Exception) as error:
        gdstk.read_gds(path)
    assert check(path, "cusp_ncap_w20p00_l12p60_x2") == [f"{path}: not a readable GDS ({error.value})"]


def test_truncated_gds(tmp_path):
    cell = mos_capacitor(**NMOS)
    whole = built(cell, tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(Exception) as error:
        gdstk.read_gds(path)
    assert check(path, cell.name) == [f"{path}: not a readable GDS ({error.value})"]


def test_other_cell_only(tmp_path):
    cell = mos_capacitor(**NMOS)
    path = built(cell, tmp_path)
    assert check(path, "cusp_pcap_w8p25_l8p25_x1") == [f"{path}: no cell cusp_pcap_w8p25_l8p25_x1"]


# Refused sizes

@pytest.mark.parametrize("arguments, message", [
    ({"device": "nokit"}, "no MOS capacitor of device 'nokit'; draw one of nfet, pfet"),
    ({"width_um": 0.415}, "W = 0.415 um is under the 0.42 um of diff/tap.2"),
    ({"width_um": 20.005}, "W = 20.005 um is over 20 um, which keeps the middle of a finger near enough to the ring "
                           "for LU.2 and LU.3"),
    ({"length_um": 0.785}, "L = 0.785 um is under the 0.79 um that a gate pad between the strips needs"),
    ({"length_um": 20.205}, "L = 20.205 um is over the 20.2 um that the kit's models cover"),
    ({"width_um": 10.001}, "W = 10.001 um is off the 5 nm grid"),
    ({"length_um": -1.0}, "L must be positive, not -1.0 um"),
    ({"area_um2": 0}, "area_um2 must be a positive number of um2, not 0"),
    ({"area_um2": -504.0}, "area_um2 must be a positive number of um2, not -504.0"),
    ({"area_um2": math.nan}, "area_um2 must be a positive number of um2, not nan"),
    ({"area_um2": math.inf}, "area_um2 must be a positive number of um2, not inf"),
    ({"area_um2": "504"}, "area_um2 must be a positive number of um2, not '504'"),
    ({"area_um2": True}, "area_um2 must be a positive number of um2, not True"),
    ({"area_um2": None}, "area_um2 must be a positive number of um2, not None"),
])
def test_refused(arguments, message):
    with pytest.raises(LayoutError) as error:
        mos_capacitor(**arguments)
    assert str(error.value) == message


@pytest.mark.parametrize("arguments, name", [
    ({"width_um": 0.42}, "cusp_ncap_w0p42_l10p00_x24"),
    ({"width_um": 20.0}, "cusp_ncap_w20p00_l10p00_x1"),
    ({"length_um": 0.79}, "cusp_ncap_w10p00_l0p79_x13"),
    ({"length_um": 20.2}, "cusp_ncap_w10p00_l20p20_x1"),
])
def test_limits_drawn(arguments, name):
    assert mos_capacitor(**arguments).name == name


def test_own_name():
    cell = mos_capacitor(**PMOS, name="coupling")
    assert cell.name == cell.gds.name == "coupling"
    assert cell.spice.splitlines()[1] == ".subckt coupling g vdd"


def test_small_pfet_ring_keeps_nwell_8():
    # the content of the smallest pfet is under 1.24 um high, so the ring is drawn around a taller box
    cell = mos_capacitor("pfet", 0.1, 0.42, MIN_LENGTH / 1000)
    [own] = [box_of(polygon) for polygon in on(cell.gds, layers.NWELL)
             if box_of(polygon)[2] - box_of(polygon)[0] > 2000 and box_of(polygon)[3] - box_of(polygon)[1] > 2000]
    hole = (own[3] - own[1]) - 2 * guard_ring.nwell_band(True)
    assert HV_NWELL_SPACE <= hole < HV_NWELL_SPACE + 10
