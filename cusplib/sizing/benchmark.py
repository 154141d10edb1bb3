"""Times the harness against one ngspice process per run on the same candidates: studies/sizing/benchmark."""

import argparse
import os
import random
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import SizingError
from . import netlist as study_netlist
from .corners import LIMITS, ROOT, load_corners, pick
from .decks import deck_text, figures, largest_difference, read_deck
from .space import SPACE, Span, Whole, apply, point_of
from .study import RUNS
from .worker import SPICEINIT, Candidate, Job, Pool
from ..supervisor.netlist import SIZES, load_sizes

SEED = 20
COUNT = 20
ROWS = {"trip": ("vfall_v", "vrise_v", "hyst_mv"), "supply": ("iq_ua",), "step": ("delay_us",),
        "loop": ("phase_margin_deg",), "lockout": ("margin_low_mv",)}


def candidates(base, count, seed):
    """Points that keep the start's PNP ratio, series count, lockout tap and compensation count and draw every other
    size, so that one load of each deck serves them all in the harness."""
    start = point_of(base)
    generator = random.Random(seed)
    points = []
    for _ in range(count):
        point = dict(start)
        for dimension in SPACE:
            if isinstance(dimension, Span):
                steps = round((dimension.high - dimension.low) / dimension.step)
                point[dimension.name] = round(dimension.low + dimension.step * generator.randint(0, steps), 6)
            elif isinstance(dimension, Whole) and dimension.name != "comp_count":
                point[dimension.name] = generator.randint(dimension.low, dimension.high)
        points.append(point)
    return points


def one_process(corner, run, cells, folder):
    """A whole deck with its control lines in a fresh ngspice: its figures, exit status and wall seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(cells)
    deck = read_deck(run.deck, run.bench)
    text = deck_text(deck, corner, "cells.spice", dict(run.at))
    control = "\n".join([".control", *deck.control, ".endc"])
    (folder / "deck.sp").write_text(text.replace("\n.end\n", f"\n{control}\n.end\n"))
    began = time.perf_counter()
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output, _ = process.communicate()
    wall = time.perf_counter() - began
    return figures(output.splitlines()), process.returncode, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/sizing/benchmark")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--corners", type=lambda text: text.split(","))
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing" / "benchmark"))
    args = parser.parse_args(argv)
    corners = pick(load_corners(LIMITS), args.corners) if args.corners else list(load_corners(LIMITS).values())
    base = load_sizes(SIZES)
    points = candidates(base, args.count, args.seed)
    sized = [apply(base, point) for point in points]
    runs = RUNS["first"] + RUNS["second"]
    folder = Path(args.folder)
    print(f"{len(points)} candidates x {len(corners)} corners x {len(runs)} decks ({', '.join(run.bench for run in runs)})", flush=True)

    # harness: one worker per corner, the candidates in one batch
    structure = study_netlist.study_netlist(sized[0])
    batch = [Candidate("start", study_netlist.study_netlist(sizes), study_netlist.values(sizes)) for sizes in sized]
    if any(candidate.cells.split("\n", 2)[2] != structure.split("\n", 2)[2] for candidate in batch):
        raise SizingError("the candidates don't share one structure")
    cpu_before = os.times()
    began = time.perf_counter()
    with Pool(corners, folder / "harness") as pool:
        started = time.perf_counter() - began
        harness = pool.run({corner.name: Job(runs, batch) for corner in corners})
    harness_wall = time.perf_counter() - began
    cpu_after = os.times()
    harness_cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system - cpu_before.children_system)

    # one process per run, a stream per corner
    def stream(corner):
        found = []
        for index, sizes in enumerate(sized):
            cells = study_netlist.plain_netlist(sizes)
            for run in runs:
                found.append((index, run.key, *one_process(corner, run, cells, folder / "processes" / corner.name)))
        return corner.name, found

    cpu_before = os.times()
    began = time.perf_counter()
    with ThreadPoolExecutor(max_workers=len(corners)) as executor:
        processes = dict(executor.map(stream, corners))
    process_wall = time.perf_counter() - began
    cpu_after = os.times()
    process_cpu = (cpu_after.children_user - cpu_before.children_user) + (cpu_after.children_system - cpu_before.children_system)

    # figures of both, and where the time went in the harness
    totals = {"load": 0.0, "reset": 0.0, "simulate": 0.0}
    errors, worst = [], (0.0, "")
    for corner in corners:
        for index, key, found, status, _ in processes[corner.name]:
            outcome = harness[corner.name][index][key]
            totals["load"] += outcome.load_cpu
            totals["reset"] += outcome.reset_cpu
            totals["simulate"] += outcome.simulate_cpu
            if outcome.error or status:
                errors.append(f"{corner.name} {index} {key}: harness {outcome.error or 'ok'}, process exit {status}")
                continue
            difference, name = largest_difference(outcome.figures, found, ROWS[key.split()[0]])
            if difference > worst[0]:
                worst = (difference, f"{name} at {corner.name}, candidate {index}")
    runs_done = len(corners) * len(points) * len(runs)
    print(f"harness: {harness_wall:.1f} s wall ({started:.1f} s to start the workers), {harness_cpu:.1f} CPU s")
    print(f"one process per run: {process_wall:.1f} s wall, {process_cpu:.1f} CPU s, {runs_done} runs")
    print(f"ratio, one process per run over the harness: {process_wall / harness_wall:.2f} wall, {process_cpu / harness_cpu:.2f} CPU")
    print(f"harness CPU, summed over runs: load {totals['load']:.1f} s, reset {totals['reset']:.1f} s, "
          f"simulation {totals['simulate']:.1f} s")
    print(f"harness overhead over the bare simulation: {(harness_cpu - totals['simulate']) / totals['simulate'] * 100:.1f} % of CPU")
    print(f"largest relative difference of a row's figure between the two: {worst[0]:.2e} ({worst[1]})")
    for line in errors:
        print(f"error: {line}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
