import copy
import math
import re
from pathlib import Path

import pytest

from cusplib.sizing import SizingError, require
from cusplib.sizing import netlist as study_netlist
from cusplib.sizing import study
from cusplib.sizing.corners import LIMITS as LIMITS_FILE, Corner, header, load_corners, pick
from cusplib.sizing.decks import deck_text, figures, read_deck
from cusplib.sizing.report import pareto, update_sizes
from cusplib.sizing.space import LIMITS, Limit, apply, point_of, worst
from cusplib.sizing.worker import Candidate, Job, Pool, Run
from cusplib.supervisor import netlist as writer
from cusplib.supervisor.netlist import SIZES, SizesError, load_sizes

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def sizes():
    return load_sizes()


# study form of the netlist

def test_study_form_is_the_signed_off_circuit(sizes):
    text = study_netlist.study_netlist(sizes)
    assert study_netlist.devices(text, "cusp_supervisor") == study_netlist.devices(writer.supervisor_netlist(sizes), "cusp_supervisor")
    for name, form in study_netlist.TOPS.items():
        plain = writer.reference_netlist(sizes, **form)
        assert study_netlist.devices(text, name) == study_netlist.devices(plain, name)


def test_study_form_forms_of_the_block_are_the_circuit(sizes):
    text = study_netlist.study_netlist(sizes)
    for form, (name, *_) in writer.FORMS.items():
        assert study_netlist.devices(text, name) == study_netlist.devices(writer.supervisor_netlist(sizes, form), name)


def _nets(block):
    nets = set()
    for line in block.splitlines()[1:-1]:
        words = line.split()
        if words and words[0].startswith("x"):
            nets |= set([word for word in words[1:] if "=" not in word][:-1])
    return nets


def test_wiring_allowance_on_every_net_once(sizes):
    text = study_netlist.study_netlist(sizes)
    assert re.search(r"^\.param wire_c=2e-14$", text, flags=re.M)
    block = study_netlist._block(text, "cusp_supervisor").group(0)
    reference = study_netlist._block(text, "cusp_reference").group(0)
    wired = {line.split()[1]: line.split()[2:] for line in (block + reference).splitlines() if line.startswith("cwire_")}
    ports = set(reference.splitlines()[0].split()[2:])
    expected = (_nets(block) | (_nets(reference) - ports)) - {"VDDA", "VSS", "vdda", "vss"}
    assert set(wired) == expected and len(expected) > 60
    assert all(value == ["VSS", "{wire_c}"] or value == ["vss", "{wire_c}"] for value in wired.values())
    assert "vref" in wired and "amp" in wired and "rst_n" in wired and "sky130_fd_pr__nfet_g5v0d10v5" not in wired
    # the reference's ports take their capacitor in the block, once
    assert not any(line.startswith("cwire_vref ") for line in reference.splitlines())
    assert study_netlist.study_netlist(sizes, wire_f=5e-15).count(".param wire_c=5e-15") == 1


def test_structure_ignores_the_parameters_only(sizes):
    text = study_netlist.study_netlist(sizes)
    core = sizes["reference"]["bias"]["core"]
    moved = text.replace(f"bias_core={core} ", f"bias_core={core + 1} ", 1)
    assert moved != text and study_netlist.structure(moved) == study_netlist.structure(text)
    assert study_netlist.structure(study_netlist.study_netlist(sizes, wire_f=5e-15)) == study_netlist.structure(text)
    other = study_netlist.study_netlist(apply(sizes, dict(point_of(sizes), comp_count=3)))
    assert study_netlist.structure(other) != study_netlist.structure(text)


def test_study_form_moves_with_its_parameters(sizes):
    text = study_netlist.study_netlist(sizes)
    core = sizes["reference"]["bias"]["core"]
    moved = text.replace(f"bias_core={core} ", f"bias_core={core + 1} ", 1)
    assert moved != text
    assert study_netlist.devices(moved, "cusp_supervisor") != study_netlist.devices(text, "cusp_supervisor")


def test_study_form_at_another_point(sizes):
    point = dict(point_of(sizes), pair_w=15.5, load_l=17.5, comp_count=3, bias_core=10, bias_output=2)
    moved = apply(sizes, point)
    text = study_netlist.study_netlist(moved)
    assert study_netlist.devices(text, "cusp_supervisor") == study_netlist.devices(writer.supervisor_netlist(moved), "cusp_supervisor")


def test_study_form_refuses_a_branch_without_units(sizes):
    empty = copy.deepcopy(sizes)
    empty["reference"]["bias"]["delay"] = 0
    with pytest.raises(SizingError, match="delay"):
        study_netlist.study_netlist(empty)


def test_flattening_refuses_an_unknown_cell():
    with pytest.raises(SizingError, match="no subcircuit"):
        study_netlist.devices(".subckt top a b\nx1 a b nothing\n.ends top\n", "top")
    with pytest.raises(SizingError, match="no parameter"):
        study_netlist.devices(".subckt top a b\nx1 a b sky130_fd_pr__nfet_g5v0d10v5 w={width} l=1\n.ends top\n", "top")


# sizes and the space

def test_missing_and_garbled_sizes_fail(tmp_path):
    with pytest.raises(SizesError, match="can't read"):
        load_sizes(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[reference.core\npnp_side = ")
    with pytest.raises(SizesError, match="not TOML"):
        load_sizes(garbled)


def test_study_stops_on_missing_sizes(tmp_path, capsys):
    status = study.main(["--sizes", str(tmp_path / "none.toml"), "--trials", "1", "--corners", "tt_27", "--partial",
                         "--samples", "0", "--storage", f"sqlite:///{tmp_path / 'study.db'}", "--folder", str(tmp_path)])
    assert status == 1
    assert "can't read the sizes" in capsys.readouterr().err


def test_point_round_trip(sizes):
    assert apply(sizes, point_of(sizes)) == sizes


def test_point_must_name_the_whole_space(sizes):
    point = point_of(sizes)
    del point["pair_w"]
    with pytest.raises(SizingError, match="missing"):
        apply(sizes, point)
    with pytest.raises(SizingError, match="ratio"):
        apply(sizes, dict(point_of(sizes), ratio="1:9"))


def test_sizes_without_a_sized_key_fail(sizes):
    lacking = copy.deepcopy(sizes)
    del lacking["reference"]["lockout"]["r2_tap"]
    with pytest.raises(SizingError, match="r2_tap"):
        apply(lacking, point_of(sizes))


def test_sizes_file_update_keeps_comments(sizes):
    text = SIZES.read_text()
    point = dict(point_of(sizes), ratio="1:8", pair_l=10.25, load_series=1, bias_output=2)
    written = update_sizes(text, point)
    import tomllib
    assert tomllib.loads(written) == apply(sizes, point)
    assert [line for line in written.splitlines() if line.startswith("#")] == [line for line in text.splitlines() if line.startswith("#")]


def test_sizes_file_update_refuses_a_missing_key(sizes):
    tap = sizes["reference"]["lockout"]["r2_tap"]
    text = SIZES.read_text().replace(f"r2_tap = {tap}\n", "")
    assert "r2_tap" not in text
    with pytest.raises(SizingError, match="r2_tap"):
        update_sizes(text, point_of(sizes))


# limits and the worst corner

@pytest.mark.parametrize("limit", LIMITS, ids=lambda limit: limit.name)
def test_just_past_each_limit_is_infeasible(limit):
    low, high = limit.bounds()
    step = 1e-6 * limit.scale
    if low is not None:
        assert limit.violation(low - step) > 0
        assert limit.violation(low) <= 0
    if high is not None:
        assert limit.violation(high + step) > 0
        assert limit.violation(high) <= 0


def test_limit_without_a_value_fails():
    with pytest.raises(SizingError):
        LIMITS[0].violation(None)
    with pytest.raises(SizingError):
        LIMITS[0].violation(math.nan)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_either_order(order):
    high = Limit("high", "x.y", high=10.0)
    low = Limit("low", "x.y", low=1.0)
    both = Limit("both", "x.y", low=0.0, high=10.0)
    values = {"a": 9.0, "b": 4.0}
    ordered = {name: values[name] for name in order}
    assert worst(high, ordered)[:2] == ("a", 9.0)
    assert worst(low, ordered)[:2] == ("b", 4.0)
    assert worst(both, {name: {"a": 9.5, "b": 0.2}[name] for name in order})[:2] == ("b", 0.2)


def test_worst_needs_a_corner():
    with pytest.raises(SizingError):
        worst(LIMITS[0], {})


def test_missing_figure_is_infeasible_with_its_reason():
    limits = tuple(limit for limit in LIMITS if limit.stage == "first" and not limit.corners)
    evaluator = study.Evaluator.__new__(study.Evaluator)
    evaluator.names, evaluator.limits = ["tt_27", "ss_m40"], limits
    verdict = study.Verdict({})
    verdict.limits = limits
    verdict.figures = {"tt_27": {"supply.iq_ua": 3.0, "loop.phase_margin_deg": 70.0, "lockout.margin_low_mv": 300.0,
                                 "lockout.margin_high_mv": 500.0},
                       "ss_m40": {"loop.phase_margin_deg": 70.0, "lockout.margin_low_mv": 300.0,
                                  "lockout.margin_high_mv": 500.0}}
    evaluator.judge(verdict, "first")
    assert not verdict.feasible
    assert "iq: no supply.iq_ua at ss_m40" in verdict.reasons()
    assert "iq" not in verdict.judged
    assert study.violations(verdict, limits)[-1] > 0


def test_unreached_limits_count_as_violated():
    verdict = study.Verdict({})
    verdict.limits = LIMITS[:2]
    verdict.judged = {LIMITS[0].name: ("tt_27", 3.0, -4.5)}
    assert study.violations(verdict, LIMITS[:2]) == [-4.5, 1.0, 0.0]
    assert not verdict.feasible


def test_left_out_limits_stop_a_full_run():
    with pytest.raises(SizingError, match="pair_headroom"):
        study.limits_for(["tt_27", "fs_m40"], partial=False)
    kept, left_out = study.limits_for(["tt_27", "fs_m40"], partial=True)
    assert [limit.name for limit in left_out] == ["pair_headroom"]
    kept, left_out = study.limits_for(["tt_27", "fs_m40", "fs_125"], partial=True, samples=0)
    assert [limit.name for limit in left_out] == ["trip_sigma"]


def test_predicted_sigma(sizes):
    assert study.scale(sizes) == pytest.approx(109 / 50)
    decisions = [1.24 - 0.0066, 1.24 + 0.0066]
    sigma = study.predicted_sigma(decisions, sizes)
    assert sigma == pytest.approx(math.hypot(109 / 50 * 6.6 * math.sqrt(2), study.REST_MV), rel=1e-6)
    with pytest.raises(SizingError):
        study.predicted_sigma([1.24], sizes)
    with pytest.raises(SizingError, match="not calibrated"):
        study.predicted_sigma(decisions, sizes, rest_mv=None)


def test_area_counts_cells_and_loose_devices(sizes):
    larger = apply(sizes, dict(point_of(sizes), bias_core=sizes["reference"]["bias"]["core"] + 1))
    assert study.area(larger) - study.area(sizes) == pytest.approx(2.0 * 4.0)


# corners and decks

def test_corners_of_the_limits():
    corners = load_corners(LIMITS_FILE)
    assert len(corners) == 15
    assert corners["fs_m40"] == Corner("fs_m40", "fs", -40.0, 3.3)


def test_unknown_corner_and_kit_fail():
    corners = load_corners(LIMITS_FILE)
    with pytest.raises(SizingError, match="no corner nokit_27"):
        pick(corners, ["tt_27", "nokit_27"])
    with pytest.raises(SizingError, match="kit 'nokit'"):
        load_corners(CASES / "nokit.limits.toml")
    with pytest.raises(SizingError, match="process 'xx'"):
        load_corners(CASES / "bad_process.limits.toml")
    with pytest.raises(SizingError, match="can't read"):
        load_corners(CASES / "none.toml")


def test_garbled_corners_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130"\n[[corner]\nname = ')
    with pytest.raises(SizingError, match="not TOML"):
        load_corners(garbled)
    garbled.write_text('kit = "sky130"\n[[corner]]\nname = "tt_27"\nprocess = "tt"\n')
    with pytest.raises(SizingError, match="lacks"):
        load_corners(garbled)


def test_header_names_the_corner_files():
    text = header(Corner("ss_low", "ss", 125.0, 3.3, "low", "low"), seed=7, mismatch=True)
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and ".option seed=7" in text and ".temp 125" in text
    assert ".param MC_MM_SWITCH=1" in text


def test_deck_split_and_rebuilt():
    deck = read_deck(ROOT / "benches" / "supply.sp")
    assert deck.control[0].startswith("tran")
    assert not any(line.startswith("*") for line in deck.control)
    text = deck_text(deck, Corner("tt_27", "tt", 27.0, 3.3), "cells.spice", {"ramp": "1m"})
    assert ".control" not in text and text.rstrip().endswith(".end")
    assert text.count(".param ramp=1m") == 2 and ".include cells.spice" in text


@pytest.mark.parametrize("text, words", [
    ("title\nv1 a 0 1\n.control\nop\n.endc\n", "no .end"),
    ("title\nv1 a 0 1\n.end\n", "no control"),
    ("title\nv1 a 0 1\n.control\nop\n.end\n", "never closed"),
    ("\nv1 a 0 1\n.control\nop\n.endc\n.end\n", "title"),
])
def test_garbled_decks_fail(tmp_path, text, words):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises(SizingError, match=words):
        read_deck(path)


def test_figures_leave_out_nan_and_other_lines():
    found = figures(["iq_ua = 3.2", "bad = nan", "vref_v = 1.24e0", "isup = -3.2e-06 from= 1.5e-03", "Error: no"])
    assert found == {"iq_ua": 3.2, "vref_v": 1.24}


# storage and machines

def test_storage_that_cant_be_opened_fails(tmp_path):
    with pytest.raises(SizingError, match="can't open the study storage"):
        study.open_study(f"sqlite:///{tmp_path / 'no' / 'folder' / 'study.db'}", study.SEED, 0)
    with pytest.raises(SizingError, match="can't open the study storage"):
        study.open_study("postgresql://nobody@127.0.0.1:1/none", study.SEED, 0)


def test_machines_start_apart_and_the_cap_holds(tmp_path):
    optuna = require("optuna", "the test")
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    first = study.open_study(storage, study.SEED, 0)
    second = study.open_study(storage, study.SEED, 1)
    assert study.sampler_seed(study.SEED, 0) != study.sampler_seed(study.SEED, 1)

    def objective(trial):
        point = study.suggest(trial)
        return point["pair_w"], point["load_l"]

    study.optimize(first, objective, 3)
    study.optimize(second, objective, 5)
    study.optimize(first, objective, 5)
    trials = optuna.load_study(study_name=study.STUDY, storage=storage).trials
    assert len(trials) == 5
    by_machine = {}
    for trial in trials:
        by_machine.setdefault(trial.number < 3, []).append(trial.params)
    assert by_machine[True][0] != by_machine[False][0]


def test_missing_library_names_the_extra():
    with pytest.raises(SizingError, match=r"\.\[sizing\]"):
        require("nosuchpackage.sub", "the harness")


def test_pareto_in_either_order():
    class Trial:
        def __init__(self, iq, size):
            self.values = [iq, size]

    trials = [Trial(3.0, 200.0), Trial(2.0, 300.0), Trial(3.5, 250.0), Trial(2.0, 300.0)]
    for order in (trials, trials[::-1]):
        front = pareto(order)
        assert {tuple(trial.values) for trial in front} == {(3.0, 200.0), (2.0, 300.0)}


# the workers, on the reference alone

def test_worker_reports_failures_and_figures(sizes, tmp_path):
    corner = load_corners(LIMITS_FILE)["tt_27"]
    cells = study_netlist.study_netlist(sizes)
    runs = [Run("failing", str(CASES / "failing.sp")), Run("diverging", str(CASES / "diverging.sp")),
            Run("vref", str(ROOT / "studies" / "sizing" / "vref.sp"))]
    candidates = [Candidate("start", cells, study_netlist.values(sizes)),
                  Candidate("start", cells, dict(study_netlist.values(sizes), bias_core=sizes["reference"]["bias"]["core"] + 1))]
    with Pool([corner], tmp_path) as pool:
        results = pool.run({"tt_27": Job(runs, candidates)})["tt_27"]
    for outcome in (results[0]["failing"], results[1]["failing"], results[0]["diverging"], results[1]["diverging"]):
        assert outcome.error and not outcome.figures
    assert results[0]["diverging"].error.startswith("tran")
    assert 1.20 < results[0]["vref"].figures["vref_v"] < 1.28
    assert results[1]["vref"].figures["vref_v"] != results[0]["vref"].figures["vref_v"]
    assert results[1]["vref"].load_s == 0.0 and results[0]["vref"].load_s > 0.0


def test_benchmark_candidates_share_the_start_structure(sizes):
    from cusplib.sizing.benchmark import candidates
    points = candidates(sizes, 20, 20)
    assert points == candidates(sizes, 20, 20)
    assert len({tuple(sorted(point.items())) for point in points}) == 20
    start = point_of(sizes)
    for point in points:
        assert {point[name] for name in ("ratio", "load_series", "lockout_tap")} <= set(start.values())
        assert (point["ratio"], point["load_series"], point["lockout_tap"]) == (start["ratio"], start["load_series"], start["lockout_tap"])
        apply(sizes, point)


def test_header_needs_the_kit(monkeypatch, tmp_path):
    corner = Corner("tt_27", "tt", 27.0, 3.3)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        header(corner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="no sky130A models"):
        header(corner)


def test_samples_leave_no_circuit_behind(sizes, tmp_path):
    from cusplib.sizing.worker import _Spice, SPICEINIT
    import os
    corner = load_corners(LIMITS_FILE)["tt_27"]
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    here = os.getcwd()
    os.chdir(tmp_path)
    try:
        spice = _Spice(corner, tmp_path)
        job = Job([Run("vref", str(ROOT / "studies" / "sizing" / "vref.sp"))],
                  [Candidate("plain", study_netlist.plain_netlist(sizes), {})], (1, 2))
        results = spice.samples(job)
        listing, error = spice.command("setcirc")
    finally:
        os.chdir(here)
    assert [outcome.error for outcome in results[0].values()] == ["", ""]
    assert "setcirc" in error and "study" not in listing


def test_study_form_finds_the_plain_operating_point(sizes, tmp_path):
    # trial 13 of the first study: with the compensation as one kit device with m, the lockout deck's measure failed
    # on the study form at ss_m40 and read 406 mV of margin on the plain netlist
    point = {"ratio": "1:24", "load_series": 2, "lockout_tap": 34, "pair_w": 15.5, "pair_l": 8.0, "load_w": 1.45,
             "load_l": 17.0, "comp_count": 6, "bias_core": 6, "bias_comparator": 2, "bias_delay": 2, "bias_output": 1}
    moved = apply(sizes, point)
    corner = load_corners(LIMITS_FILE)["ss_m40"]
    run = Run("lockout", str(ROOT / "studies" / "sizing" / "lockout.sp"))
    candidates = [Candidate("study", study_netlist.study_netlist(moved), study_netlist.values(moved)),
                  Candidate("plain", study_netlist.plain_netlist(moved), {})]
    with Pool([corner], tmp_path) as pool:
        study_form, plain = pool.run({"ss_m40": Job([run], candidates)})["ss_m40"]
    assert not plain["lockout"].error
    assert study_form["lockout"].figures.get("vref_top_v") == pytest.approx(plain["lockout"].figures["vref_top_v"], abs=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_difference_in_either_order(order):
    from cusplib.sizing.decks import largest_difference
    ours = {"a": 1.1, "b": 2.02}
    theirs = {"a": 1.0, "b": 2.0}
    picked = largest_difference({name: ours[name] for name in order}, theirs)
    assert picked[1] == "a" and picked[0] == pytest.approx(0.1)
    assert largest_difference(ours, theirs, ("b",)) == (pytest.approx(0.01), "b")


def test_largest_difference_needs_the_figures():
    from cusplib.sizing.decks import largest_difference
    with pytest.raises(SizingError, match="no figure c"):
        largest_difference({"a": 1.0}, {"a": 1.0, "c": 2.0}, ("a", "c"))
    with pytest.raises(SizingError, match="share no name"):
        largest_difference({"a": 1.0}, {"b": 1.0})
    assert largest_difference({"a": 0.0, "b": 1e-3}, {"a": 0.0, "b": 0.0}) == (math.inf, "b")


def test_report_of_a_small_study(sizes, tmp_path):
    import argparse
    from cusplib.sizing.report import write_report
    optuna = require("optuna", "the test")
    study_ = study.open_study(f"sqlite:///{tmp_path / 'study.db'}", study.SEED, 0)
    # one value per parameter over the three trials, which suggest_categorical needs, whatever the sizes file holds
    start = dict(point_of(sizes), bias_core=11, bias_output=2)
    rows = [(start, "infeasible", (3.6, 27783.0)), (dict(start, bias_output=2), "feasible", (4.0, 27791.0)),
            (dict(start, bias_core=11, bias_output=2), "feasible", (3.4, 24741.0))]
    for point, verdict, values in rows:
        trial = study_.ask()
        for name, value in point.items():
            trial.suggest_categorical(name, [value])
        trial.set_user_attr("verdict", verdict)
        trial.set_user_attr("reasons", [] if verdict == "feasible" else ["hold_pull 0.3506 at fs_m40"])
        trial.set_user_attr("judged", {"iq": ["ss_125", values[0], values[0] - 7.5]})
        study_.tell(trial, list(values))
    study_.set_user_attr("chosen", 2)
    study_.set_user_attr("samples", {"2": {"fall_mv": 16.7, "rise_mv": 17.4, "errors": []}})
    write_report(study_, sizes, argparse.Namespace(report=str(tmp_path), samples=40))
    text = (tmp_path / "results.rst").read_text()
    assert (tmp_path / "pareto.png").stat().st_size > 0
    assert "2 of 3 trials were feasible" in text and "Trial 2, the lowest-current feasible trial" in text
    assert "hold_pull 0.3506 at fs_m40" in text and "- at most 7.5" in text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_choice_takes_the_lowest_current_within_the_sample_sigma(sizes, tmp_path, order):
    import argparse
    from cusplib.sizing.report import choose
    study_ = study.open_study(f"sqlite:///{tmp_path / 'study.db'}", study.SEED, 0)
    start = point_of(sizes)
    rows = [(dict(start, bias_core=12), (3.2, 24000.0)), (dict(start, bias_core=11), (3.4, 24500.0)),
            (dict(start, bias_core=10), (3.5, 23000.0))]
    optuna = require("optuna", "the test")
    choices = {name: optuna.distributions.CategoricalDistribution(sorted({point[name] for point, _ in rows}, key=str))
               for name in start}
    for index in order:
        point, values = rows[index]
        study_.add_trial(optuna.trial.create_trial(params=point, distributions=choices, values=list(values),
                                                   user_attrs={"verdict": "feasible"}))

    class Samples:
        samples = 40

        def sample_trips(self, sized):
            core = sized["reference"]["bias"]["core"]
            return {12: (22.0, 23.0, []), 11: (16.7, 17.4, []), 10: (15.0, 15.5, [])}[core]

    chosen = choose(study_, Samples(), sizes, argparse.Namespace(write=False, sizes=None, report=str(tmp_path), samples=40))
    assert chosen.params["bias_core"] == 11
    assert set(study_.user_attrs["samples"]) == {str(trial.number) for trial in study_.trials}


def test_report_does_not_import_the_study():
    import subprocess
    import sys
    code = "import sys, cusplib.sizing.report; print('cusplib.sizing.study' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"
