"""The study's choice among its trials, the sizes file that follows from it, and its report."""

import re
import tomllib
from pathlib import Path

from . import SizingError, require
from .space import BEST, LIMITS, RATIOS, SAMPLE_SIGMA_MV, SIZES, SPACE, apply, describe, point_of


def _replace(section, key, value, inline=None):
    """section text with key (or the field of key's inline table) set to value; exactly one match is required."""
    if inline is None:
        pattern = rf"^({re.escape(key)}\s*=\s*)([^\s#]+)"
    else:
        pattern = rf"^({re.escape(key)}\s*=\s*\{{[^}}\n]*?\b{re.escape(inline)}\s*=\s*)([^,\s}}]+)"
    text, count = re.subn(pattern, lambda match: match.group(1) + value, section, flags=re.M)
    if count != 1:
        raise SizingError(f"the sizes file has {count} places for {key}{'.' + inline if inline else ''}")
    return text


def _number(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def update_sizes(text, point):
    """The sizes file's text with a point of the space in it, its comments kept."""
    parts = re.split(r"^(\[[^\]]+\]\s*)$", text, flags=re.M)
    sections = {}
    for index in range(1, len(parts), 2):
        sections[parts[index].strip()[1:-1]] = index + 1
    edits = [("reference.core", key, _number(value), None) for key, value in RATIOS[point["ratio"]].items()]
    for name, dotted in SIZES.items():
        *tables, last = dotted.split(".")
        if len(tables) == 3:
            edits.append((".".join(tables[:2]), tables[2], _number(point[name]), last))
        else:
            edits.append((".".join(tables), last, _number(point[name]), None))
    for section, key, value, inline in edits:
        if section not in sections:
            raise SizingError(f"the sizes file has no [{section}]")
        where = sections[section]
        parts[where] = _replace(parts[where], key, value, inline)
    return "".join(parts)


def write_sizes(path, base, point):
    path = Path(path)
    text = update_sizes(path.read_text(), point)
    if tomllib.loads(text) != apply(base, point):
        raise SizingError(f"{path}: the written sizes don't read back as the chosen point")
    path.write_text(text)


def feasible_trials(study):
    optuna = require("optuna", "the sizing report")
    return [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE
            and trial.user_attrs.get("verdict") == "feasible"]


def pareto(trials):
    """Trials that no other trial beats on both current and area."""
    front = []
    for trial in trials:
        iq, size = trial.values
        if not any(other.values[0] <= iq and other.values[1] <= size and tuple(other.values) != (iq, size) for other in trials):
            front.append(trial)
    return sorted(front, key=lambda trial: tuple(trial.values))


def choose(study, evaluator, base, args):
    """Runs the trip bench on the mismatch samples for the lowest-current feasible trials, and takes the first whose
    sigmas stay within SAMPLE_SIGMA_MV."""
    trials = sorted(feasible_trials(study), key=lambda trial: tuple(trial.values))
    if not trials:
        print("no feasible trial; the sizes are left as they were", flush=True)
        return None
    sampled = dict(study.user_attrs.get("samples", {}))
    chosen = None
    for trial in trials[:BEST]:
        key = str(trial.number)
        if key not in sampled:
            sizes = apply(base, trial.params)
            fall, rise, errors = evaluator.sample_trips(sizes)
            sampled[key] = {"fall_mv": fall, "rise_mv": rise, "errors": errors[:5]}
            study.set_user_attr("samples", sampled)
        result = sampled[key]
        words = "; ".join(result["errors"]) if result["errors"] else f"sigma {result['fall_mv']:.2f} / {result['rise_mv']:.2f} mV"
        print(f"trial {trial.number} on {evaluator.samples} samples: {words}", flush=True)
        if chosen is None and not result["errors"] and max(result["fall_mv"], result["rise_mv"]) <= SAMPLE_SIGMA_MV:
            chosen = trial
    if chosen is None:
        print(f"no sampled trial kept both sigmas within {SAMPLE_SIGMA_MV} mV; the sizes are left as they were", flush=True)
        return None
    study.set_user_attr("chosen", chosen.number)
    print(f"chosen: trial {chosen.number}, {describe(chosen.params)}, iq {chosen.values[0]:.3f} uA, "
          f"area {chosen.values[1]:.0f} um2", flush=True)
    if args.write:
        write_sizes(args.sizes, base, chosen.params)
        write_report(study, base, args)
        print(f"wrote {args.sizes}, and results.rst and pareto.png in {args.report}", flush=True)
    return chosen


def _plot(path, study, trials, front, chosen, start):
    matplotlib = require("matplotlib", "the sizing report")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    others = [trial for trial in study.trials if trial.values and trial not in trials]
    axes.scatter([t.values[1] for t in others], [t.values[0] for t in others], marker="x", color="0.6", label="infeasible")
    axes.scatter([t.values[1] for t in trials], [t.values[0] for t in trials], color="tab:blue", label="feasible")
    axes.plot([t.values[1] for t in front], [t.values[0] for t in front], color="tab:blue", drawstyle="steps-post")
    if start is not None and start.values:
        axes.scatter([start.values[1]], [start.values[0]], marker="s", facecolors="none", edgecolors="black", s=80, label="start")
    if chosen is not None:
        axes.scatter([chosen.values[1]], [chosen.values[0]], marker="*", color="tab:red", s=160, label="chosen")
    axes.set_xlabel("area of parts (um2)")
    axes.set_ylabel("iq, worst corner (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_report(study, base, args):
    trials = feasible_trials(study)
    front = pareto(trials)
    numbers = {trial.number: trial for trial in study.trials}
    chosen = numbers.get(study.user_attrs.get("chosen"))
    start = numbers.get(0)
    folder = Path(args.report)
    folder.mkdir(parents=True, exist_ok=True)
    _plot(folder / "pareto.png", study, trials, front, chosen, start)
    lines = ["Results of the sizing study", "===========================", "",
             f"Written by ``python -m cusplib.sizing.study --write`` from study {study.study_name} (seed "
             f"{study.user_attrs.get('seed')}, {len(study.trials)} trials, corners "
             f"{', '.join(study.user_attrs.get('corners', []))}). Trial 0 is the start point, the sizes before the study.",
             "", "Trials", "------", ""]
    rows = []
    for trial in study.trials:
        values = trial.values or (None, None)
        reasons = trial.user_attrs.get("reasons", [])
        rows.append([trial.number, describe(trial.params) if len(trial.params) == len(SPACE) else "-",
                     trial.user_attrs.get("verdict", trial.state.name.lower()),
                     "-" if values[0] is None else f"{values[0]:.3f}", "-" if values[1] is None else f"{values[1]:.0f}",
                     "-" if trial.user_attrs.get("sigma_mv") is None else f"{trial.user_attrs['sigma_mv']:.2f}",
                     "; ".join(reasons[:2]) or "-"])
    lines.append(_table(["trial", "point", "verdict", "iq (uA)", "area (um2)", "predicted sigma (mV)", "first reasons"], rows))
    lines += ["The point reads: PNP ratio, load series count, lockout tap on R2, pair W/L, load W/L, compensation "
              "count, and bias units core/comparator/delay/output.", ""]
    enqueued = [trial for trial in study.trials if trial.user_attrs.get("enqueued")]
    for trial in enqueued:
        lines += [f"Trial {trial.number} was put in the queue while the study ran: {trial.user_attrs['enqueued']}.", ""]
    lines += [f"{len(trials)} of {len(study.trials)} trials were feasible. The Pareto front of current against area:",
              "", ".. image:: pareto.png", ""]
    sampled = study.user_attrs.get("samples", {})
    if sampled:
        lines += ["Mismatch samples", "----------------", "",
                  f"The trip bench on seeds 1 to {args.samples} at tt_27 for the lowest-current feasible trials:", ""]
        rows = [[number, "; ".join(item["errors"]) or "-",
                 "-" if item["fall_mv"] is None else f"{item['fall_mv']:.2f}",
                 "-" if item["rise_mv"] is None else f"{item['rise_mv']:.2f}"] for number, item in sampled.items()]
        lines.append(_table(["trial", "errors", "falling sigma (mV)", "rising sigma (mV)"], rows))
    if chosen is not None:
        lines += ["Chosen point", "------------", "",
                  f"Trial {chosen.number}, the lowest-current feasible trial whose sigmas stayed within "
                  f"{SAMPLE_SIGMA_MV:g} mV on the samples: iq {chosen.values[0]:.3f} uA and area {chosen.values[1]:.0f} um2"
                  + (f", against {start.values[0]:.3f} uA and {start.values[1]:.0f} um2 at the start." if start and start.values else "."), ""]
        before = point_of(base) if start is None else start.params
        rows = [[name, before.get(name), chosen.params[name]] for name in chosen.params]
        lines.append(_table(["size", "start", "chosen"], rows))
        judged = chosen.user_attrs.get("judged", {})
        rows = []
        for limit in LIMITS:
            if limit.name not in judged:
                continue
            corner, value, violation = judged[limit.name]
            low, high = limit.bounds()
            bound = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
            rows.append([limit.name, limit.figure, f"{value:.4g} {limit.unit}", corner,
                         f"{'at least ' if high is None else 'at most ' if low is None else ''}{bound}",
                         f"{-violation * limit.scale:.4g} {limit.unit}"])
        lines += ["Each limit at the chosen point: the worst corner, the bound with the study's margin, and what is "
                  "left beyond that bound.", ""]
        lines.append(_table(["limit", "figure", "worst", "corner", "bound", "left"], rows))
    (folder / "results.rst").write_text("\n".join(lines))
