"""The wiring allowance swept at the sizes file's point: the assertion delay at sf -40 C and the loop inside the block at
the 15 corners, and the allowance at which each reaches its limit (10 us, 55 degrees).

Run from the project's root: .venv/bin/python studies/sizing/allowance.py [farads ...]
"""

import math
import sys

from cusplib.sizing import SizingError
from cusplib.sizing import netlist as study_netlist
from cusplib.sizing.corners import LIMITS, ROOT, load_corners
from cusplib.sizing.worker import Candidate, Job, Pool, Run
from cusplib.supervisor.netlist import load_sizes

ALLOWANCES = (0.0, 20e-15, 50e-15, 100e-15, 150e-15, 200e-15)
STEP = Run("step", str(ROOT / "benches" / "step.sp"))
LOOP = Run("loop", str(ROOT / "studies" / "reference" / "loop_block.sp"))
DELAY_US = 10.0
MARGIN_DEG = 55.0


def crossing(points, limit):
    """The allowance at which a figure first reaches limit, by linear interpolation between the swept points
    [(allowance, figure)], in the order of the allowance."""
    if len(points) < 2:
        raise SizingError("a crossing needs two swept points or more")
    for allowance, figure in points:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (allowance, figure)):
            raise SizingError(f"not a number in the sweep: {allowance!r}, {figure!r}")
    points = sorted(points)
    if len({allowance for allowance, _ in points}) != len(points):
        raise SizingError("an allowance appears twice in the sweep")
    start = points[0][1] - limit
    if start == 0:
        return points[0][0]
    for (low, low_figure), (high, high_figure) in zip(points, points[1:]):
        if (high_figure - limit) * start <= 0:
            return low + (high - low) * (limit - low_figure) / (high_figure - low_figure)
    raise SizingError(f"the figure never reaches {limit:g} within the sweep")


def worst_margin(figures):
    """The corner and the least phase margin of {corner: figures}."""
    margins = {}
    for corner, found in figures.items():
        if "phase_margin_deg" not in found:
            raise SizingError(f"no phase margin at {corner}")
        margins[corner] = found["phase_margin_deg"]
    if not margins:
        raise SizingError("no corner to judge")
    corner = min(margins, key=lambda name: (margins[name], name))
    return corner, margins[corner]


def main(argv):
    allowances = tuple(float(word) for word in argv) or ALLOWANCES
    sizes = load_sizes()
    corners = list(load_corners(LIMITS).values())
    delays, margins = [], []
    # one load per corner and deck; the allowance moves by alterparam
    cells = study_netlist.study_netlist(sizes)
    with Pool(corners, ROOT / "build" / "sizing" / "allowance") as pool:
        for allowance in allowances:
            candidate = Candidate("allowance", cells, dict(study_netlist.values(sizes), wire_c=allowance))
            jobs = {corner.name: Job([LOOP] + ([STEP] if corner.name == "sf_m40" else []), [candidate]) for corner in corners}
            results = pool.run(jobs)
            errors = [f"{corner} {key}: {outcome.error}" for corner, outcomes in results.items()
                      for key, outcome in outcomes[0].items() if outcome.error]
            if errors:
                print(f"allowance {allowance:g}: " + "; ".join(errors), file=sys.stderr)
                return 1
            delay = results["sf_m40"][0]["step"].figures["delay_us"]
            corner, margin = worst_margin({name: outcomes[0]["loop"].figures for name, outcomes in results.items()})
            delays.append((allowance, delay))
            margins.append((allowance, margin))
            print(f"| {allowance * 1e15:g} fF | {delay:.3f} us | {margin:.2f} deg at {corner} |", flush=True)
    for name, points, limit in (("assertion delay at sf_m40", delays, DELAY_US), ("least phase margin", margins, MARGIN_DEG)):
        try:
            print(f"{name} reaches {limit:g} at {crossing(points, limit) * 1e15:.0f} fF")
        except SizingError as error:
            print(f"{name}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
