"""Prints the crossings' table for README.rst from the runs of run.sh: python studies/crossings/table.py [FOLDER]."""

import csv
import sys
from pathlib import Path

# column: (run, row of values.csv, digits)
COLUMNS = {
    "vfall_v": ("trip", "trip_fall", 4),
    "vrise_v": ("trip", "trip_rise", 4),
    "hyst_mv": ("trip", "hysteresis", 1),
    "iq_ua": ("supply", "iq", 2),
    "delay_us": ("step", "assert_delay", 2),
}
# row: lowest and highest allowed
LIMITS = {"trip_fall": (2.60, 2.80), "hysteresis": (50, 150), "iq": (None, 8), "assert_delay": (None, 10)}


def read(folder):
    values = {}
    for run in dict.fromkeys(run for run, _, _ in COLUMNS.values()):
        path = folder / run / "spec" / "values.csv"
        with path.open() as handle:
            for line in csv.DictReader(handle):
                values[(run, line["row"], line["where"])] = float(line["value"])
    return values


def main(argv):
    folder = Path(argv[0] if argv else "build/studies/crossings")
    try:
        values = read(folder)
    except (OSError, KeyError, ValueError) as error:
        print(f"table: can't read the runs in {folder} ({error})", file=sys.stderr)
        return 1
    corners = list(dict.fromkeys(corner for _, _, corner in values))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"] + [f"     - {name}" for name in COLUMNS] + ["     - Rows held"]
    missed = []
    for corner in corners:
        lines.append(f"   * - {corner}")
        held = []
        for name, (run, row, digits) in COLUMNS.items():
            value = values.get((run, row, corner))
            lines.append("     -" + ("" if value is None else f" {value:.{digits}f}"))
            if value is not None and row in LIMITS:
                low, high = LIMITS[row]
                if (low is None or value >= low) and (high is None or value <= high):
                    held.append(row)
                else:
                    missed.append(f"{row} at {corner}: {value}")
        lines.append("     -" + (f" {', '.join(held)}" if held else ""))
    print("\n".join(lines))
    for line in missed:
        print(f"missed: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
