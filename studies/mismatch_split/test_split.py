import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

import split  # noqa: E402
from cusplib.supervisor.netlist import load_sizes, supervisor_netlist  # noqa: E402
from split import SplitError  # noqa: E402

SMALL = """* small
.subckt cusp_mirror da db s vss
xa da da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20
xb db da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20
.ends cusp_mirror

.subckt cusp_reference vdda vss
xload la amp vss vss cusp_mirror
xlsense ld okb vss vss cusp_mirror
xmn pbias amp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10
.ends cusp_reference
"""


def kit_lines(text, subckt):
    lines = text.split("\n")
    first, last = split.subcircuits(lines)[subckt]
    return [line for line in lines[first + 1:last] if line.startswith("x")]


# Netlists

def test_selected_cell_gets_a_quiet_copy_and_its_other_user_keeps_the_original():
    text = split.quiet(SMALL, {"cusp_reference": ["xload", "xmn"]}, 1e6)
    reference = kit_lines(text, "cusp_reference")
    assert reference[0].endswith(" cusp_mirror_quiet")
    assert reference[1].endswith(" cusp_mirror")
    assert reference[2].endswith(" l=10 mult=1e+06")
    assert all(line.endswith(" mult=1e+06") for line in kit_lines(text, "cusp_mirror_quiet"))
    assert not any("mult" in line for line in kit_lines(text, "cusp_mirror"))


def test_copies_without_a_factor_add_no_mult():
    text = split.quiet(SMALL, {"cusp_reference": ["xload", "xmn"]}, None)
    assert "mult" not in text
    assert kit_lines(text, "cusp_mirror_quiet") == kit_lines(text, "cusp_mirror")


def test_empty_selection_changes_nothing():
    assert split.quiet(SMALL, {}, 1e6) == SMALL


@pytest.mark.parametrize("selection", [{"cusp_reference": ["xnone"]}, {"cusp_nothing": ["xload"]}])
def test_unknown_instance_or_parent_fails(selection):
    with pytest.raises(SplitError):
        split.quiet(SMALL, selection, 1e6)


def test_a_second_mult_fails():
    text = SMALL.replace("w=1 l=10", "w=1 l=10 mult=2")
    with pytest.raises(SplitError, match="already has a mult"):
        split.quiet(text, {"cusp_reference": ["xmn"]}, 1e6)


def test_a_cell_inside_a_primitive_fails():
    text = SMALL.replace("xb db da s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20", "xb db da s vss cusp_other")
    text += ".subckt cusp_other a b c d\n.ends cusp_other\n"
    with pytest.raises(SplitError, match="only kit devices"):
        split.quiet(text, {"cusp_reference": ["xload"]}, 1e6)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends cusp_reference\n", ""),
    lambda text: text.replace(".ends cusp_mirror\n", ""),
    lambda text: text + ".subckt cusp_mirror a\n.ends cusp_mirror\n",
    lambda text: text.replace("w=1 l=10", "w=1\n+ l=10"),
    lambda text: text.replace(".ends cusp_mirror", ".ends cusp_other"),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(SplitError):
        split.quiet(garble(SMALL), {"cusp_reference": ["xmn"]}, 1e6)


@pytest.fixture(scope="module")
def design():
    return supervisor_netlist(load_sizes())


def test_groups_do_not_overlap_and_all_covers_every_kit_device(design):
    lines = design.split("\n")
    groups = dict(split.GROUPS, rest=split.rest_of(lines, split.subcircuits(lines)))
    held = [(parent, name) for selection in groups.values() for parent, names in selection.items() for name in names]
    assert len(held) == len(set(held))

    selection, factor = split.variants(design)["all"]
    text = split.quiet(design, selection, factor)
    study = text.split("\n")
    spans = split.subcircuits(study)
    used, queue = set(), ["cusp_supervisor"]
    while queue:
        name = queue.pop()
        used.add(name)
        for line in kit_lines(text, name):
            model = split.model_of(line)
            if model.startswith(split.KIT):
                assert line.endswith(" mult=1e+06"), f"{name}: {line}"
            elif model not in used:
                queue.append(model)
    assert used <= set(spans)


def test_load_copy_leaves_the_lockout_sense_alone(design):
    selection, factor = split.variants(design)["load"]
    reference = kit_lines(split.quiet(design, selection, factor), "cusp_reference")
    load = next(line for line in reference if line.startswith("xload "))
    sense = next(line for line in reference if line.startswith("xlsense "))
    assert load.endswith("_quiet") and not sense.endswith("_quiet")
    original = next(line for line in kit_lines(design, "cusp_reference") if line.startswith("xload "))
    assert split.model_of(load) == split.model_of(original) + "_quiet"


# Logs

def write_log(path, vfall="2.70632", vrise="2.82266", extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"vfall               =  {vfall}e+00\nvfall_v = {vfall}\nvrise_v = {vrise}\n{extra}")
    return path


def test_figures_read_from_a_log(tmp_path):
    assert split.figures_of(write_log(tmp_path / "run.log")) == {"vfall_v": 2.70632, "vrise_v": 2.82266}


@pytest.mark.parametrize("log", [
    "vfall_v = 2.7\n",
    "vfall_v = 2.7\nvrise_v = 2.8\nvrise_v = 2.8\n",
    "vfall_v = 2.7\nvrise_v = 2.8x\n",
    "vfall_v = 2.7\nvrise_v = nan\n",
    "",
])
def test_missing_doubled_or_garbled_figure_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(SplitError):
        split.figures_of(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SplitError, match="can't read"):
        split.figures_of(tmp_path / "run.log")


def write_run(folder, falls, rises=None):
    for sample, vfall in enumerate(falls, 1):
        vrise = (rises or falls)[sample - 1]
        write_log(folder / "spec" / "trip" / f"tt_27_sample_{sample}" / "run.log", vfall, vrise)
    return folder


def test_samples_must_run_from_one_to_the_count(tmp_path):
    run = write_run(tmp_path / "run", [2.70, 2.71, 2.72])
    assert sorted(split.sample_values(run, 3)) == [1, 2, 3]
    with pytest.raises(SplitError):
        split.sample_values(run, 4)
    with pytest.raises(SplitError):
        split.sample_values(run, 2)


def write_vrefs(folder, vrefs):
    for sample, vref in enumerate(vrefs, 1):
        path = folder / "spec" / "gain" / f"tt_27_sample_{sample}" / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"vref_v = {vref}\n")
    return folder


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_match_in_both_directions(tmp_path, sign):
    trip = write_run(tmp_path / "none", [2.70, 2.74, 2.66])
    gain = write_vrefs(tmp_path / "gain", [1.24, 1.24 + sign * 0.02, 1.24 - sign * 0.02])
    found = split.reference_match(trip, gain, 3)
    assert found["correlation"] == pytest.approx(sign)
    assert found["fall"] / found["vref"] == pytest.approx(2.0)


def test_reference_match_with_a_missing_sample_fails(tmp_path):
    trip = write_run(tmp_path / "none", [2.70, 2.74, 2.66])
    gain = write_vrefs(tmp_path / "gain", [1.24, 1.25])
    with pytest.raises(SplitError):
        split.reference_match(trip, gain, 3)


def test_reference_match_with_a_flat_vref_fails(tmp_path):
    trip = write_run(tmp_path / "none", [2.70, 2.74, 2.66])
    gain = write_vrefs(tmp_path / "gain", [1.24, 1.24, 1.24])
    with pytest.raises(SplitError, match="does not vary"):
        split.reference_match(trip, gain, 3)


# Sigma and share

def test_sigma_is_the_sample_sigma():
    assert split.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(SplitError):
        split.sigma([1.0])


def test_share_keeps_the_sign_in_both_orders():
    assert split.share(5.0, 4.0) == pytest.approx(3.0)
    assert split.share(4.0, 5.0) == pytest.approx(-3.0)
    assert split.share(4.0, 4.0) == 0.0


def test_table_from_runs(tmp_path):
    base = [2.70, 2.74, 2.66, 2.70]
    quiet = [2.70, 2.72, 2.68, 2.70]
    write_run(tmp_path / "none", base)
    for name in [*split.SPLIT, "load_1e9", "copies"]:
        write_run(tmp_path / name, quiet if name == "load" else base)
    write_run(tmp_path / "all", quiet)
    table = split.split_table(tmp_path, 4)["vfall_v"]
    total = split.sigma(base)
    load = table["rows"]["load"]
    assert table["total"] == pytest.approx(total)
    assert load["without"] == pytest.approx(total / 2)
    assert load["share"] == pytest.approx(total * math.sqrt(3) / 2)
    assert load["fraction"] == pytest.approx(0.75)
    assert load["own"] == pytest.approx(total / 2)
    assert load["own_fraction"] == pytest.approx(0.25)
    assert table["rows"]["pair"]["share"] == 0.0
    assert table["residual"] == pytest.approx(0, abs=1e-12)


def test_table_residual_shows_a_difference_that_does_not_add_up(tmp_path):
    base = [2.70, 2.74, 2.66, 2.70]
    for name in ["none", *split.SPLIT, "load_1e9", "copies"]:
        write_run(tmp_path / name, base)
    write_run(tmp_path / "all", [2.70, 2.73, 2.66, 2.70])
    assert split.split_table(tmp_path, 4)["vrise_v"]["residual"] == pytest.approx(0.01)


def test_table_with_a_flat_baseline_fails(tmp_path):
    for name in ["none", *split.SPLIT, "all", "load_1e9", "copies"]:
        write_run(tmp_path / name, [2.70, 2.70])
    with pytest.raises(SplitError, match="does not vary"):
        split.split_table(tmp_path, 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_cross_term_keeps_its_sign(tmp_path, sign):
    base = [2.70, 2.74, 2.66, 2.70]
    load = [2.70, 2.72, 2.68, 2.70]
    pair = [2.70, 2.74 - sign * 0.02, 2.66 + sign * 0.02, 2.70]
    for name in ["none", *split.SPLIT, "all", "load_1e9", "copies"]:
        write_run(tmp_path / name, {"load": load, "pair": pair}.get(name, base))
    fraction, correlation = split.split_table(tmp_path, 4)["vfall_v"]["cross"]["load", "pair"]
    assert correlation == pytest.approx(sign)
    assert fraction == pytest.approx(sign * 0.5)


def test_covariance_needs_equal_lengths():
    assert split.covariance([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]) == pytest.approx(-1.0)
    with pytest.raises(SplitError):
        split.covariance([1.0, 2.0], [1.0, 2.0, 3.0])


def test_table_with_a_missing_run_fails(tmp_path):
    write_run(tmp_path / "none", [2.70, 2.72])
    with pytest.raises(SplitError):
        split.split_table(tmp_path, 2)


# Nominal runs

def nominal(folder, vfall):
    path = folder / "spec" / "trip" / "tt_27" / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"vfall               =  {vfall}\nvrise               =  2.822655e+00\n")
    return folder


def test_same_nominal_passes_equal_runs(tmp_path):
    runs = [nominal(tmp_path / name, "2.706322e+00") for name in ("a", "b")]
    assert split.same_nominal(runs) == {"vfall": 2.706322, "vrise": 2.822655}


@pytest.mark.parametrize("order", [("2.706322e+00", "2.706323e+00"), ("2.706323e+00", "2.706322e+00")])
def test_same_nominal_fails_on_one_digit_in_either_order(tmp_path, order):
    runs = [nominal(tmp_path / name, vfall) for name, vfall in zip("ab", order)]
    with pytest.raises(SplitError, match="differs"):
        split.same_nominal(runs)


def test_same_nominal_needs_two_runs_with_logs(tmp_path):
    with pytest.raises(SplitError):
        split.same_nominal([nominal(tmp_path / "a", "2.706322e+00")])
    with pytest.raises(SplitError):
        split.same_nominal([nominal(tmp_path / "a", "2.706322e+00"), tmp_path / "missing"])
