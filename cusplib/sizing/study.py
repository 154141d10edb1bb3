"""The sizing study of cusp_supervisor: python -m cusplib.sizing.study [options]."""

import argparse
import math
import statistics
import sys
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

from . import SizingError, require
from . import netlist as study_netlist
from .corners import LIMITS as LIMITS_FILE, ROOT, load_corners, pick
from .space import BEST, LIMITS, RAMPS, SPACE, STAGES, WIRE_F, Choice, Span, Whole, apply, describe, point_of, worst
from .worker import Candidate, Job, Pool, Run
from ..cell import LayoutError
from ..supervisor import netlist as writer
from ..supervisor.netlist import SIZES, SizesError, load_sizes

STUDY = "cusp_supervisor_sizing"
SEED = 2612
TRIALS = 48
STORAGE = ROOT / "build" / "sizing" / "study.db"
SAMPLES = 40
SAMPLE_WORKERS = 8
# Trip sigma from the decisions of the comparator in the block on the mismatch samples (studies/sizing/offsets.sp):
# the tap voltage at which the comparator decides is Vref plus its offset, and the falling trip is that times the
# divider's scale. The divider and the parts that the decision leaves out (the tap switches, the release path) give
# REST_MV, calibrated against the trip bench on the same 40 seeds at the sizes of a6f8547 (run on a22c0d0): the
# decisions read 16.54 mV at VDDA and the falling trip 16.73 mV (studies/sizing/README.rst).
REST_MV = 2.50

BENCHES = ROOT / "benches"
DECKS = ROOT / "studies" / "sizing"
RUNS = {
    "first": [Run("supply", str(BENCHES / "supply.sp")), Run("loop", str(ROOT / "studies" / "reference" / "loop_block.sp")),
              Run("lockout", str(DECKS / "lockout.sp"))],
    "second": [Run("trip", str(BENCHES / "trip.sp")), Run("step", str(BENCHES / "step.sp"))],
    "third": [Run(f"ramp_{ramp}", str(BENCHES / "ramp.sp"), (("ramp", ramp),)) for ramp in RAMPS],
}
OFFSETS = Run("offsets", str(DECKS / "offsets.sp"))
TRIP = Run("trip", str(BENCHES / "trip.sp"))


def scale(sizes):
    """VDDA over Vref at the falling trip, from the divider's stripes."""
    divider = sizes["divider"]
    lower = divider["bottom_segments"] * divider["bottom_stripes"]
    return (lower + divider["hysteresis_stripes"] + divider["upper_stripes"]) / (lower + divider["hysteresis_stripes"])


def predicted_sigma(decisions, sizes, rest_mv=REST_MV):
    """The falling trip's sigma in mV from the comparator's decision voltages (V) on the samples."""
    if len(decisions) < 2:
        raise SizingError("the trip sigma needs two samples or more")
    if rest_mv is None:
        raise SizingError("the trip sigma's rest term is not calibrated")
    return math.sqrt((scale(sizes) * 1000 * statistics.stdev(decisions)) ** 2 + rest_mv ** 2)


def area(sizes):
    """Bounding boxes of the primitive cells that the block places, and W x L of its other transistors, in um2.
    Wiring and the space between parts are left out."""
    cells = {**writer.reference_cells(sizes), **writer.supervisor_cells(sizes)}
    boxes = {}
    for cell in cells.values():
        (left, bottom), (right, top) = cell.gds.bounding_box()
        boxes[cell.name] = (right - left) * (top - bottom)
    total = 0.0
    text = writer.supervisor_netlist(sizes)
    for line in text.split(".subckt cusp_reference ", 1)[1].splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        keys = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model in boxes:
            total += boxes[model]
        elif model.startswith(study_netlist.KIT):
            total += float(keys["w"]) * float(keys["l"])
    return total


@dataclass
class Verdict:
    point: dict
    figures: dict = field(default_factory=dict)   # corner: {bench.figure: value}
    errors: list = field(default_factory=list)
    judged: dict = field(default_factory=dict)    # limit: (corner, value, violation)
    iq: float = None
    area: float = None
    sigma: float = None
    stage: str = ""
    limits: tuple = ()

    @property
    def feasible(self):
        return not self.errors and len(self.judged) == len(self.limits) and all(item[2] <= 0 for item in self.judged.values())

    def reasons(self):
        found = list(self.errors)
        for name, (corner, value, violation) in self.judged.items():
            if violation > 0:
                found.append(f"{name} {value:.4g} at {corner}")
        unjudged = [limit.name for limit in self.limits if limit.name not in self.judged]
        if unjudged and not self.errors and not found:
            found.append(f"not judged: {', '.join(unjudged)}")
        return found


class Evaluator:
    """Runs candidates stage by stage on the workers and judges each stage's limits before the next."""

    def __init__(self, corners, folder, limits, samples=SAMPLES, sample_workers=SAMPLE_WORKERS):
        self.corners = corners
        self.names = [corner.name for corner in corners]
        self.limits = limits
        self.samples = samples
        self.pool = Pool(corners, Path(folder) / "corners")
        typical = [corner for corner in corners if corner.name == "tt_27"]
        self.sample_pool = None
        if typical and samples:
            copies = [typical[0]] * min(sample_workers, samples)
            self.sample_pool = Pool(copies, Path(folder) / "samples", names=[f"tt_27_{index + 1}" for index in range(len(copies))])

    def close(self):
        self.pool.close()
        if self.sample_pool:
            self.sample_pool.close()

    def _corners_of(self, limit):
        return [name for name in (limit.corners or self.names) if name in self.names]

    def judge(self, verdict, stage):
        for limit in self.limits:
            if limit.stage != stage:
                continue
            values = {}
            for corner in self._corners_of(limit):
                value = verdict.figures.get(corner, {}).get(limit.figure)
                if value is None:
                    verdict.errors.append(f"{limit.name}: no {limit.figure} at {corner}")
                else:
                    values[corner] = value
            if values and len(values) == len(self._corners_of(limit)):
                verdict.judged[limit.name] = worst(limit, values)

    def _record(self, verdict, results, index):
        for corner, outcomes in results.items():
            for key, outcome in outcomes[index].items():
                label = key.split()[0]
                if outcome.error:
                    verdict.errors.append(f"{label} at {corner}: {outcome.error}")
                for name, value in outcome.figures.items():
                    verdict.figures.setdefault(corner, {})[f"{label}.{name}"] = value
            figures = verdict.figures.get(corner, {})
            if "loop.pair_vsd_diode_v" in figures and "loop.pair_vsd_output_v" in figures:
                figures["loop.pair_vsd_v"] = min(figures["loop.pair_vsd_diode_v"], figures["loop.pair_vsd_output_v"])

    def _sample_jobs(self, run, plain):
        workers = list(self.sample_pool.workers)
        seeds = {name: tuple(range(index + 1, self.samples + 1, len(workers))) for index, name in enumerate(workers)}
        return {name: Job([run], [Candidate("plain", plain, {})], seeds[name]) for name in workers}

    def _sigma(self, verdict, results, sizes):
        values = []
        for outcomes in results.values():
            for key, outcome in outcomes[0].items():
                if outcome.error or "decision_v" not in outcome.figures:
                    verdict.errors.append(f"offsets {key}: {outcome.error or 'no decision_v'}")
                else:
                    values.append(outcome.figures["decision_v"])
        if len(values) == self.samples:
            verdict.sigma = predicted_sigma(values, sizes)
            verdict.figures.setdefault("tt_27", {})["offsets.trip_sigma_mv"] = verdict.sigma

    def evaluate(self, point, base):
        verdict = Verdict(point)
        verdict.limits = self.limits
        try:
            sizes = apply(base, point)
            cells = study_netlist.study_netlist(sizes, wire_f=WIRE_F)
            plain = study_netlist.plain_netlist(sizes)
            verdict.area = area(sizes)
        except (SizingError, SizesError, LayoutError) as error:
            verdict.errors.append(f"sizes: {error}")
            return verdict
        candidate = Candidate(study_netlist.structure(cells), cells, study_netlist.values(sizes))
        for stage in STAGES:
            verdict.stage = stage
            jobs = {}
            for name in self.names:
                runs = list(RUNS[stage])
                if stage == "first":
                    sink = sizes["output"]["release_sink"]
                    runs.append(Run("pulls", str(DECKS / "pulls.sp"), (("sink", str(sink)),)))
                jobs[name] = Job(runs, [candidate])
            samples = None
            if stage == "first" and self.sample_pool:
                samples = self._sample_jobs(OFFSETS, plain)
                self.sample_pool.send(samples, kind="samples")
            self.pool.send(jobs)
            self._record(verdict, self.pool.receive(jobs), 0)
            if samples:
                self._sigma(verdict, self.sample_pool.receive(samples), sizes)
            self.judge(verdict, stage)
            if stage == "first":
                iq = [verdict.figures.get(name, {}).get("supply.iq_ua") for name in self.names]
                verdict.iq = max(iq) if None not in iq else None
            if verdict.errors or any(item[2] > 0 for item in verdict.judged.values()):
                break
        return verdict

    def sample_trips(self, sizes):
        """The trip bench on the mismatch samples: the falling and rising trips' sigma in mV."""
        jobs = self._sample_jobs(TRIP, study_netlist.plain_netlist(sizes))
        falls, rises, errors = [], [], []
        for outcomes in self.sample_pool.run(jobs, kind="samples").values():
            for key, outcome in outcomes[0].items():
                if outcome.error or not {"vfall_v", "vrise_v"} <= set(outcome.figures):
                    errors.append(f"{key}: {outcome.error or 'no trips'}")
                else:
                    falls.append(outcome.figures["vfall_v"])
                    rises.append(outcome.figures["vrise_v"])
        if errors:
            return None, None, errors
        return 1000 * statistics.stdev(falls), 1000 * statistics.stdev(rises), []


def limits_for(corner_names, partial, samples=SAMPLES):
    """The limits that this set of corners can judge; a limit whose corner is left out stops the study unless the
    run is partial, and then it is named as left out. The trip sigma also needs samples."""
    kept, left_out = [], []
    for limit in LIMITS:
        if (limit.corners and not set(limit.corners) <= set(corner_names)) or (limit.name == "trip_sigma" and not samples):
            left_out.append(limit)
        else:
            kept.append(limit)
    if left_out and not partial:
        names = ", ".join(f"{limit.name} ({', '.join(limit.corners)})" for limit in left_out)
        raise SizingError(f"this run leaves out {names}; give those corners and samples, or --partial to run without them")
    return tuple(kept), tuple(left_out)


def open_study(storage, seed, machine):
    optuna = require("optuna", "the sizing study")
    if storage is None:
        STORAGE.parent.mkdir(parents=True, exist_ok=True)
        storage = f"sqlite:///{STORAGE}"
    try:
        rdb = optuna.storages.RDBStorage(storage)
    except Exception as error:
        raise SizingError(f"can't open the study storage {storage}: {type(error).__name__}: {error}") from None
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    sampler = optuna.samplers.TPESampler(seed=sampler_seed(seed, machine), n_startup_trials=8, multivariate=True)
    try:
        return optuna.create_study(study_name=STUDY, storage=rdb, sampler=sampler,
                                   directions=["minimize", "minimize"], load_if_exists=True)
    except Exception as error:
        raise SizingError(f"can't open study {STUDY} in {storage}: {type(error).__name__}: {error}") from None


def sampler_seed(seed, machine):
    return seed + 7919 * machine


def suggest(trial):
    point = {}
    for dimension in SPACE:
        if isinstance(dimension, Choice):
            point[dimension.name] = trial.suggest_categorical(dimension.name, list(dimension.values))
        elif isinstance(dimension, Span):
            point[dimension.name] = trial.suggest_float(dimension.name, dimension.low, dimension.high, step=dimension.step)
        elif isinstance(dimension, Whole):
            point[dimension.name] = trial.suggest_int(dimension.name, dimension.low, dimension.high)
    return point


def violations(verdict, limits):
    """One number per limit for the sampler: the judged violation, or 1 for a limit that wasn't reached."""
    found = []
    for limit in limits:
        if limit.name in verdict.judged:
            found.append(verdict.judged[limit.name][2])
        else:
            found.append(1.0)
    if verdict.errors:
        found.append(1.0)
    else:
        found.append(0.0)
    return found


def optimize(study, objective, trials):
    """Runs what is left of the study's count. A resumed study doesn't start over, and the cap stops every machine
    once the trials of all of them reach the total."""
    optuna = require("optuna", "the sizing study")
    waiting = optuna.trial.TrialState.WAITING
    left = trials - len([trial for trial in study.trials if trial.state != waiting])
    if left > 0:
        cap = optuna.study.MaxTrialsCallback(trials, states=None)
        study.optimize(objective, n_trials=left, callbacks=[cap], catch=(SimulationFailed,))


class SimulationFailed(Exception):
    """A trial whose objectives couldn't be simulated; Optuna marks it failed and the verdict keeps the reason."""


def run_study(args):
    optuna = require("optuna", "the sizing study")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    corners = pick(load_corners(LIMITS_FILE), args.corners) if args.corners else list(load_corners(LIMITS_FILE).values())
    limits, left_out = limits_for([corner.name for corner in corners], args.partial, args.samples)
    for limit in left_out:
        print(f"left out: {limit.name} ({', '.join(limit.corners)}), which this run can't judge", flush=True)
    base = load_sizes(args.sizes)
    start = point_of(base)
    study = open_study(args.storage, args.seed, args.machine)
    if args.machine == 0 and not study.trials:
        study.enqueue_trial(start)
    study.set_user_attr("seed", args.seed)
    study.set_user_attr("corners", [corner.name for corner in corners])
    folder = Path(args.folder) / f"machine{args.machine}"
    evaluator = Evaluator(corners, folder, limits, samples=args.samples)

    def objective(trial):
        point = suggest(trial)
        began = time.perf_counter()
        verdict = evaluator.evaluate(point, base)
        for name, amount in zip([limit.name for limit in limits] + ["errors"], violations(verdict, limits)):
            trial.set_constraint(name, amount)
        trial.set_user_attr("verdict", "feasible" if verdict.feasible else "infeasible")
        trial.set_user_attr("reasons", verdict.reasons())
        trial.set_user_attr("stage", verdict.stage)
        trial.set_user_attr("sigma_mv", verdict.sigma)
        trial.set_user_attr("judged", {name: list(item) for name, item in verdict.judged.items()})
        trial.set_user_attr("seconds", round(time.perf_counter() - began, 1))
        words = "feasible" if verdict.feasible else "infeasible: " + "; ".join(verdict.reasons()[:3])
        iq = "-" if verdict.iq is None else f"{verdict.iq:.3f} uA"
        size = "-" if verdict.area is None else f"{verdict.area:.0f} um2"
        print(f"trial {trial.number}: {describe(point)} -> {words} (iq {iq}, area {size}, "
              f"{time.perf_counter() - began:.0f} s)", flush=True)
        if verdict.iq is None or verdict.area is None:
            raise SimulationFailed("; ".join(verdict.reasons()) or "no objective")
        return verdict.iq, verdict.area

    try:
        optimize(study, objective, args.trials)
        if args.write and args.machine == 0 and args.samples and evaluator.sample_pool:
            from .report import choose
            choose(study, evaluator, base, args)
    finally:
        evaluator.close()
    return study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusplib.sizing.study", description="Sizing study of cusp_supervisor")
    parser.add_argument("--trials", type=int, default=TRIALS, help="total trials of the study, over every machine")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--storage", help="an RDB URL; a SQLite file under build/sizing by default")
    parser.add_argument("--machine", type=int, default=0, help="this machine's index, for its sampler's seed")
    parser.add_argument("--corners", type=lambda text: text.split(","), help="comma-separated corners (all 15 by default)")
    parser.add_argument("--partial", action="store_true", help="run without the limits whose corners are left out")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples for the trip sigma")
    parser.add_argument("--sizes", default=str(SIZES), help="the sizes to start from")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"), help="run folders of the workers")
    parser.add_argument("--write", action="store_true", help="sample the best trials, write the chosen sizes and the report")
    parser.add_argument("--report", default=str(ROOT / "studies" / "sizing"), help="folder of results.rst and pareto.png")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.machine < 0 or args.samples < 0:
        parser.error("trials must be 1 or more, machine and samples 0 or more")
    try:
        run_study(args)
    except (SizingError, SizesError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
