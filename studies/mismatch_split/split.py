"""Study copies of cusp_supervisor with one group's mismatch removed, and the split they give."""

import argparse
import math
import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"
SOURCE = Path("build/spice/cusp_supervisor.spice")
FOLDER = Path("build/studies/mismatch_split")
MULT = 1e6
CONTAINERS = ("cusp_reference", "cusp_supervisor")
SUFFIX = "_quiet"

GROUPS = {
    "load": {"cusp_reference": ["xload"]},
    "pair": {"cusp_reference": ["xpair"]},
    "resistors": {"cusp_reference": ["xr2a", "xr2b", "xr1"]},
    "pnp": {"cusp_reference": ["xq"]},
    "comparator": {"cusp_supervisor": ["xcpair", "xcload"]},
    "divider": {"cusp_supervisor": ["xdivlo", "xdivhy", "xdivup"]},
}
SPLIT = [*GROUPS, "rest"]
FIGURES = ("vfall_v", "vrise_v")
MEASURED = ("vfall", "vrise")


class SplitError(ValueError):
    """A netlist or a run that the study can't use."""


# Netlist

def subcircuits(lines):
    """Name to (first, last) line index of every subcircuit."""
    spans, name, first = {}, None, 0
    for index, line in enumerate(lines):
        fields = line.split()
        if line.startswith("+"):
            raise SplitError(f"line {index + 1}: continuation lines are not handled")
        if fields[:1] == [".subckt"]:
            if name is not None or len(fields) < 2:
                raise SplitError(f"line {index + 1}: .subckt inside {name} or without a name")
            name, first = fields[1], index
        elif fields[:1] == [".ends"]:
            if name is None or fields[1:2] not in ([], [name]):
                raise SplitError(f"line {index + 1}: .ends does not close {name}")
            if name in spans:
                raise SplitError(f"{name} is defined twice")
            spans[name] = (first, index)
            name = None
    if name is not None:
        raise SplitError(f"{name} has no .ends")
    return spans


def model_of(line):
    return next(field for field in reversed(line.split()) if "=" not in field)


def instances(lines, spans, parent):
    """Instance name to line index inside one subcircuit."""
    if parent not in spans:
        raise SplitError(f"the netlist has no subcircuit {parent}")
    first, last = spans[parent]
    return {lines[index].split()[0]: index for index in range(first + 1, last) if lines[index].startswith(("x", "X"))}


def with_mult(line, factor):
    if "mult=" in line.replace(" ", "").lower():
        raise SplitError(f"{line.split()[0]} already has a mult")
    return f"{line} mult={factor:g}"


def rest_of(lines, spans):
    """Every instance of the containers that no named group holds, except the containers themselves."""
    named = {(parent, name) for group in GROUPS.values() for parent, names in group.items() for name in names}
    rest = {}
    for parent in CONTAINERS:
        for name, index in instances(lines, spans, parent).items():
            if (parent, name) not in named and model_of(lines[index]) not in CONTAINERS:
                rest.setdefault(parent, []).append(name)
    return rest


def quiet(text, selection, factor):
    """The netlist with mult=factor on every kit device of the selected instances.

    A selected instance of one of our subcircuits is pointed at a copy of it, so that other users of the same cell
    (the lockout's sense uses the reference load's mirror) keep their mismatch. factor None makes the copies and
    points the instances at them without any mult, which checks that the copies alone leave every draw in place.
    """
    lines = text.split("\n")
    spans = subcircuits(lines)
    copies = []
    for parent, names in selection.items():
        found = instances(lines, spans, parent)
        for name in names:
            if name not in found:
                raise SplitError(f"{parent} has no instance {name}")
            index = found[name]
            model = model_of(lines[index])
            if model.startswith(KIT):
                if factor is not None:
                    lines[index] = with_mult(lines[index], factor)
            elif model in spans and model not in CONTAINERS:
                fields = lines[index].split()
                fields[fields.index(model)] = model + SUFFIX
                lines[index] = " ".join(fields)
                if model not in copies:
                    copies.append(model)
            else:
                raise SplitError(f"{parent}.{name} names {model}, which is neither a kit device nor a primitive cell")

    # copies go right after their originals, from the last one up so that the spans stay valid
    for model in sorted(copies, key=lambda name: spans[name][1], reverse=True):
        first, last = spans[model]
        body = []
        for line in lines[first + 1:last]:
            if line.startswith(("x", "X")):
                inner = model_of(line)
                if not inner.startswith(KIT):
                    raise SplitError(f"{model} holds {inner}; only kit devices are handled inside a primitive cell")
                if factor is not None:
                    line = with_mult(line, factor)
            body.append(line)
        opening = lines[first].replace(f".subckt {model} ", f".subckt {model}{SUFFIX} ", 1)
        lines[last + 1:last + 1] = ["", opening, *body, f".ends {model}{SUFFIX}"]
    return "\n".join(lines)


def merged(*selections):
    union = {}
    for selection in selections:
        for parent, names in selection.items():
            union.setdefault(parent, [])
            union[parent] += [name for name in names if name not in union[parent]]
    return union


def variants(text):
    """Variant name to (selection, factor)."""
    lines = text.split("\n")
    groups = dict(GROUPS, rest=rest_of(lines, subcircuits(lines)))
    everything = merged(*groups.values())
    table = {"none": ({}, None)}
    table.update({name: (selection, MULT) for name, selection in groups.items()})
    table["all"] = (everything, MULT)
    table["load_1e9"] = (GROUPS["load"], 1e9)
    table["copies"] = (everything, None)
    return table


def write_netlists(source, folder):
    text = source.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for name, (selection, factor) in variants(text).items():
        study = quiet(text, selection, factor)
        if name == "none" and study != text:
            raise SplitError("the copy with nothing removed differs from the source")
        header = f"* study copy ({name}): written by studies/mismatch_split/split.py from {source}\n"
        (folder / f"cusp_supervisor_{name}.spice").write_text(header + study)
        listed = "; ".join(f"{parent}: {' '.join(names) if len(names) < 6 else f'{len(names)} instances'}"
                           for parent, names in selection.items()) or "nothing"
        print(f"{name:11s} {'' if factor is None else f'mult={factor:g} '}on {listed}")


# Split

def figures_of(log, names=FIGURES):
    """{figure: value} from one run's log, each figure printed exactly once."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SplitError(f"{log}: can't read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+)\s+=\s+(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SplitError(f"{log}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SplitError(f"{log}: {name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise SplitError(f"{log}: {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"{log}: no {', '.join(missing)}")
    return found


def sample_values(run, samples, corner="tt_27", bench="trip", names=FIGURES):
    """Sample number to {figure: value} from a signoff sim folder of one bench."""
    folder = Path(run) / "spec" / bench
    found = {int(path.name.rsplit("_", 1)[1]): path for path in folder.glob(f"{corner}_sample_*")
             if path.name.rsplit("_", 1)[1].isdigit()}
    if sorted(found) != list(range(1, samples + 1)):
        raise SplitError(f"{folder}: samples {sorted(found)[:3]}... ({len(found)}), not 1 to {samples}")
    return {sample: figures_of(path / "run.log", names) for sample, path in found.items()}


def same_nominal(runs, corner="tt_27"):
    """The trips of the first run, after checking that every other run printed exactly the same."""
    logs = [Path(run) / "spec" / "trip" / corner / "run.log" for run in runs]
    if len(logs) < 2:
        raise SplitError("comparing needs two runs or more")
    first = figures_of(logs[0], MEASURED)
    for log in logs[1:]:
        other = figures_of(log, MEASURED)
        if other != first:
            raise SplitError(f"{log}: {other} differs from {logs[0]}: {first}")
    return first


def sigma(values):
    if len(values) < 2:
        raise SplitError(f"a sigma needs two values or more, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def covariance(first, second):
    if len(first) != len(second) or len(first) < 2:
        raise SplitError(f"a covariance needs two lists of one length, two or more, not {len(first)} and {len(second)}")
    first_mean, second_mean = sum(first) / len(first), sum(second) / len(second)
    return sum((a - first_mean) * (b - second_mean) for a, b in zip(first, second)) / (len(first) - 1)


def share(total, without):
    """sqrt(total^2 - without^2), negative where removing the group raised the sigma."""
    difference = total ** 2 - without ** 2
    return math.copysign(math.sqrt(abs(difference)), difference)


def reference_match(trip_run, gain_run, samples):
    """How closely Vref of the reference alone follows the falling trip, sample by sample, on the same seeds."""
    trips = sample_values(trip_run, samples)
    references = sample_values(gain_run, samples, bench="gain", names=("vref_v",))
    falls = [trips[sample]["vfall_v"] for sample in sorted(trips)]
    vrefs = [references[sample]["vref_v"] for sample in sorted(trips)]
    scale = math.sqrt(covariance(falls, falls) * covariance(vrefs, vrefs))
    if scale == 0:
        raise SplitError("the trip or Vref does not vary")
    return {"correlation": covariance(falls, vrefs) / scale, "fall": sigma(falls), "vref": sigma(vrefs)}


def split_table(runs, samples):
    """Per figure, the baseline sigma and one row per variant, from the runs under one folder.

    Each row holds the sigma with the variant's mismatch removed, the share sqrt(total^2 - without^2) and its fraction
    of the variance, and the sigma of the per-sample difference from the baseline (own) with its fraction. The share
    takes in the chance correlation of this group's draws with the others' on the same seeds; own does not.
    """
    base = sample_values(runs / "none", samples)
    removed = {name: sample_values(runs / name, samples) for name in [*SPLIT, "all", "load_1e9", "copies"]}
    order = sorted(base)
    table = {}
    for figure in FIGURES:
        total = sigma([base[sample][figure] for sample in order])
        if total == 0:
            raise SplitError(f"the baseline's {figure} does not vary")
        rows = {}
        for name, values in removed.items():
            without = sigma([values[sample][figure] for sample in order])
            part = share(total, without)
            own = sigma([base[sample][figure] - values[sample][figure] for sample in order])
            rows[name] = {"without": without, "share": part, "fraction": math.copysign(part ** 2, part) / total ** 2,
                          "own": own, "own_fraction": own ** 2 / total ** 2}
        differences = {name: [base[sample][figure] - removed[name][sample][figure] for sample in order] for name in SPLIT}
        cross = {}
        for index, first in enumerate(SPLIT):
            for second in SPLIT[index + 1:]:
                term = covariance(differences[first], differences[second])
                scale = math.sqrt(covariance(differences[first], differences[first])
                                  * covariance(differences[second], differences[second]))
                cross[first, second] = (2 * term / total ** 2, term / scale if scale else 0.0)

        # the seven differences against the one with everything removed, sample by sample
        residual = max(abs(sum(base[sample][figure] - removed[name][sample][figure] for name in SPLIT)
                           - (base[sample][figure] - removed["all"][sample][figure])) for sample in order)
        table[figure] = {"total": total, "rows": rows, "residual": residual, "cross": cross}
    return table


def print_table(table, samples):
    for figure, result in table.items():
        rows = result["rows"]
        print(f"{figure}: sigma {1000 * result['total']:.2f} mV over {samples} samples (mV and % of the variance)")
        print(f"  {'removed':11s} {'without':>8s} {'share':>8s} {'%':>6s} {'own':>8s} {'%':>6s}")
        for name, row in rows.items():
            print(f"  {name:11s} {1000 * row['without']:8.2f} {1000 * row['share']:8.2f} {100 * row['fraction']:6.1f}"
                  f" {1000 * row['own']:8.2f} {100 * row['own_fraction']:6.1f}")
        shares = sum(rows[name]["fraction"] for name in SPLIT)
        owns = sum(rows[name]["own_fraction"] for name in SPLIT)
        print(f"  the seven groups: shares {100 * shares:.1f} %, own {100 * owns:.1f} %, cross terms {100 * (1 - owns):.1f} %")
        for (first, second), (fraction, correlation) in result["cross"].items():
            if abs(fraction) >= 0.01:
                print(f"  cross term {first} x {second}: {100 * fraction:.1f} % (correlation {correlation:.2f} on these seeds)")
        print(f"  the seven differences add to the one of all within {1000 * result['residual']:.2f} mV in every sample")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlists", help="write one study netlist per variant")
    write.add_argument("--source", type=Path, default=SOURCE)
    write.add_argument("--out", type=Path, default=FOLDER)
    table = commands.add_parser("table", help="sigma and share of every group from the runs")
    table.add_argument("runs", type=Path, help="folder holding one signoff sim output folder per variant")
    table.add_argument("--samples", type=int, default=40)
    match = commands.add_parser("vref", help="compare Vref of the reference alone with the falling trip, sample by sample")
    match.add_argument("trip", type=Path, help="signoff sim folder of the baseline's trip runs")
    match.add_argument("gain", type=Path, help="signoff sim folder of the gain deck's runs")
    match.add_argument("--samples", type=int, default=40)
    compare = commands.add_parser("same", help="check that nominal runs printed the same trips")
    compare.add_argument("runs", type=Path, nargs="+", help="signoff sim output folders")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlists":
            write_netlists(args.source, args.out)
        elif args.command == "same":
            trips = same_nominal(args.runs)
            print(f"{len(args.runs)} runs, all at " + ", ".join(f"{name} = {value:.7g} V" for name, value in trips.items()))
        elif args.command == "vref":
            found = reference_match(args.trip, args.gain, args.samples)
            print(f"Vref sigma {1000 * found['vref']:.2f} mV, falling trip sigma {1000 * found['fall']:.2f} mV"
                  f" ({found['fall'] / found['vref']:.3f} times), correlation {found['correlation']:.4f}"
                  f" over {args.samples} samples")
        else:
            print_table(split_table(args.runs, args.samples), args.samples)
    except (SplitError, OSError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
