import importlib.util
from pathlib import Path

import pytest

from cusplib.supervisor.netlist import SizesError, load_sizes, supervisor_netlist

spec = importlib.util.spec_from_file_location("trip260", Path(__file__).with_name("trip260.py"))
trip260 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip260)


@pytest.fixture
def sizes():
    return load_sizes()


def test_copy_changes_only_the_upper_string(sizes):
    design = sizes["divider"]["upper_stripes"]
    copy = trip260.study_netlist(sizes, design - 4).splitlines()
    original = supervisor_netlist(sizes).splitlines()
    assert sizes["divider"]["upper_stripes"] == design
    assert f"in place of {design}" in copy[0]
    assert f"xdivup tap_hi VDDA VSS cusp_rstring_w0p35_l24p00_n{design - 4}_t0_{design - 4}" in copy
    assert len(original) - len(copy) == 4
    changed = [line for line in copy[1:] if line not in original]
    assert changed and all(f"n{design - 4}" in line or f"tap{design - 4}" in line for line in changed)


def test_copy_with_more_stripes_also_differs(sizes):
    design = sizes["divider"]["upper_stripes"]
    assert f"_n{design + 1}_" in trip260.study_netlist(sizes, design + 1)


def test_sizes_without_the_upper_string_fail(sizes):
    del sizes["divider"]["upper_stripes"]
    with pytest.raises(SizesError, match="upper_stripes"):
        trip260.study_netlist(sizes, 55)


def test_garbled_divider_fails(sizes):
    sizes["divider"] = "59"
    with pytest.raises(SizesError, match="upper_stripes"):
        trip260.study_netlist(sizes, 55)


@pytest.mark.parametrize("upper", [0, -1, 5.5, "55"])
def test_bad_counts_fail(sizes, upper):
    with pytest.raises(SizesError):
        trip260.study_netlist(sizes, upper)


def test_unexpected_header_fails(sizes, monkeypatch):
    monkeypatch.setattr(trip260, "supervisor_netlist", lambda sizes: "* something else\n.end\n")
    with pytest.raises(SizesError, match="header"):
        trip260.study_netlist(sizes, 55)


def test_main_writes_the_copy_and_rejects_garbled_counts(tmp_path):
    assert trip260.main(["--upper", "55", "--out", str(tmp_path)]) == 0
    assert "_n55_" in (tmp_path / "cusp_supervisor.spice").read_text()
    assert trip260.main(["--upper", "0", "--out", str(tmp_path / "zero")]) == 1
    assert not (tmp_path / "zero").exists()
    with pytest.raises(SystemExit):
        trip260.main(["--upper", "x", "--out", str(tmp_path)])
