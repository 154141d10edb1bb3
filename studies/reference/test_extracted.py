import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("extracted", Path(__file__).with_name("extracted.py"))
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

NETLIST = """* cusp_reference, extracted by Magic
.subckt cusp_reference vdda vss vref ib_comp ib_delay ib_out supply_ok
X0 pbias amp vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=10
X2 st amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
C0 amp vss 1.5e-13
C1 amp la 2e-14
C2 la vss 3e-14
.ends
"""


def test_loop_form_moves_only_the_second_stage_gate():
    form = extracted.loop_form(NETLIST)
    assert ".subckt cusp_reference_loop vdda vss vref ib_comp ib_delay ib_out supply_ok amp ampx" in form
    assert "X0 pbias ampx vss vss" in form and "X2 st amp vss vss" in form and ".ends cusp_reference_loop" in form


@pytest.mark.parametrize("text, found", [(NETLIST.replace("X0 pbias amp", "X0 pbias amp2"), 0),
                                         (NETLIST.replace("X2 st amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2",
                                                          "X2 pbias amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10"), 2)])
def test_loop_form_needs_exactly_one_second_stage(text, found):
    with pytest.raises(extracted.ExtractedError, match=f"holds {found} second stages"):
        extracted.loop_form(text)


def test_loop_form_refuses_a_netlist_without_the_reference():
    with pytest.raises(extracted.ExtractedError, match="no complete subcircuit"):
        extracted.loop_form(NETLIST.replace(".ends\n", ""))
    with pytest.raises(extracted.ExtractedError, match="no complete subcircuit"):
        extracted.loop_form("not a netlist\x00\xff")


def test_capacitances_sum_both_ends_in_femtofarad():
    caps = extracted.capacitances(NETLIST)
    assert caps["amp"]["vss"] == pytest.approx(150) and caps["amp"]["la"] == pytest.approx(20)
    assert caps["la"]["amp"] == pytest.approx(20) and sum(caps["la"].values()) == pytest.approx(50)


def test_garbled_capacitor_fails():
    with pytest.raises(extracted.ExtractedError, match="not a number"):
        extracted.capacitances(NETLIST.replace("3e-14", "3ef"))
    with pytest.raises(extracted.ExtractedError, match="can't read"):
        extracted.capacitances(NETLIST.replace("C2 la vss 3e-14", "C2 la"))


def test_main_fails_on_a_missing_file_or_net(tmp_path, capsys):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    path = tmp_path / "small.spice"
    path.write_text(NETLIST)
    assert extracted.main([str(path), str(tmp_path / "out")]) == 1
    assert "no capacitance on nb" in capsys.readouterr().err


@pytest.mark.parametrize("others", [{"vss": 90.0, "la": 20.0, "nb": 30.0}, {"nb": 30.0, "la": 20.0, "vss": 90.0}])
def test_largest_coupling_leaves_out_vss_in_either_order(others):
    assert extracted.largest_coupling(others) == (30.0, "nb")
