"""The harness against signoff sim on the same netlist: every figure of four benches at tt_27 and ss_m40.

Run from the project's root after `make gds`: .venv/bin/python studies/sizing/crosscheck.py
"""

import subprocess
import sys
from pathlib import Path

from cusplib.sizing import netlist as study_netlist
from cusplib.sizing.corners import LIMITS, ROOT, load_corners, pick
from cusplib.sizing.decks import figures, largest_difference
from cusplib.sizing.worker import Candidate, Job, Pool, Run
from cusplib.supervisor.netlist import load_sizes, supervisor_netlist

CORNERS = ("tt_27", "ss_m40")
RUNS = [Run("trip", str(ROOT / "benches" / "trip.sp")), Run("supply", str(ROOT / "benches" / "supply.sp")),
        Run("step", str(ROOT / "benches" / "step.sp")), Run("ramp", str(ROOT / "benches" / "ramp.sp"), (("ramp", "10u"),))]
ROWS = {"trip": ("vfall_v", "vrise_v", "hyst_mv"), "supply": ("iq_ua",), "step": ("delay_us",),
        "ramp": ("peak_below_rise_v", "release_margin_mv")}
# Six significant digits, as ngspice's echo prints them
PRECISION = 5e-6


def signoff_figures(out, run, corner):
    folder = f"{corner}_ramp_10u" if run.at else corner
    log = out / "spec" / run.bench / folder / "run.log"
    return figures(log.read_text().splitlines())


def main():
    out = ROOT / "build" / "sizing" / "crosscheck"
    sizes = load_sizes()
    if (ROOT / "build" / "spice" / "cusp_supervisor.spice").read_text() != supervisor_netlist(sizes):
        print("crosscheck: build/spice/cusp_supervisor.spice is not the sizes file's netlist; run make gds", file=sys.stderr)
        return 1
    corners = pick(load_corners(LIMITS), CORNERS)
    # the study's form, and the plain netlist through the same workers
    forms = {"study form": Candidate("study", study_netlist.study_netlist(sizes), study_netlist.values(sizes)),
             "plain netlist": Candidate("plain", study_netlist.plain_netlist(sizes), {})}
    with Pool(corners, out / "harness") as pool:
        harness = {form: pool.run({corner.name: Job(RUNS, [candidate]) for corner in corners})
                   for form, candidate in forms.items()}
    for run in RUNS:
        command = ["signoff", "sim", "signoff/supervisor.toml", run.bench, "--schematic", "--corner", ",".join(CORNERS),
                   "--samples", "0", "-j", "2", "--out", str(out / "signoff" / run.bench)]
        command += ["--at", ",".join(f"{name}={value}" for name, value in run.at)] if run.at else []
        subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    status, worst = 0, {}
    print("| form | bench | corner | figures | largest difference | figure |")
    print("|---|---|---|---|---|---|")
    for form in forms:
        worst[form] = 0.0
        for run in RUNS:
            for corner in CORNERS:
                outcome = harness[form][corner][0][run.key]
                theirs = signoff_figures(out / "signoff" / run.bench, run, corner)
                if outcome.error or not theirs:
                    print(f"| {form} | {run.bench} | {corner} | error: {outcome.error or 'no signoff figures'} | | |")
                    status = 1
                    continue
                common = [name for name in outcome.figures if name in theirs]
                largest, where = largest_difference(outcome.figures, theirs)
                worst[form] = max(worst[form], largest)
                print(f"| {form} | {run.bench} | {corner} | {len(common)} | {largest:.1e} | {where} |")
    print()
    print("| row figure | corner | signoff sim | study form | difference |")
    print("|---|---|---|---|---|")
    for run in RUNS:
        for corner in CORNERS:
            theirs = signoff_figures(out / "signoff" / run.bench, run, corner)
            ours = harness["study form"][corner][0][run.key].figures
            for name in ROWS.get(run.bench, ()):
                if name in theirs and name in ours:
                    print(f"| {run.bench}.{name} | {corner} | {theirs[name]:.6g} | {ours[name]:.6g} | {ours[name] - theirs[name]:+.3g} |")
    for form, largest in worst.items():
        print(f"{form}: the largest relative difference is {largest:.1e} "
              f"({'within' if largest <= PRECISION else 'beyond'} the print precision of {PRECISION:g})")
    return status or (0 if worst["plain netlist"] <= PRECISION else 1)


if __name__ == "__main__":
    sys.exit(main())
