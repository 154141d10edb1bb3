"""The dip bench's runs as a table: for each corner and load, the shortest dip to 2.55 V and to 2.4 V that asserts
rst_n, and the shortest time rst_n then stays low.

Run from the project's root after a sign-off run: python3 studies/supervisor/dips.py [build/signoff/supervisor/spec/dip]
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(dip_v|dip_us|low_us|shortest_2v55_us|shortest_2v40_us) = (\S+)\s*$")


class DipError(ValueError):
    """A run folder or log that can't be read as a dip run."""


def read_run(text, where):
    """(shortest to 2.55 V, shortest to 2.4 V, [(level, width, low_us)]) of one run's log; a shortest dip of 0 means
    that none of 2 to 20 us asserted."""
    found = {"dip_v": [], "dip_us": [], "low_us": [], "shortest_2v55_us": [], "shortest_2v40_us": []}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                raise DipError(f"{where}: can't read {line.strip()!r}") from None
    for name in ("shortest_2v55_us", "shortest_2v40_us"):
        if len(found[name]) != 1:
            raise DipError(f"{where}: {len(found[name])} values of {name}, not one")
    counts = {len(found[name]) for name in ("dip_v", "dip_us", "low_us")}
    if len(counts) != 1:
        raise DipError(f"{where}: the asserted dips' figures don't pair up")
    if not found["low_us"]:
        raise DipError(f"{where}: no dip asserted rst_n")
    dips = list(zip(found["dip_v"], found["dip_us"], found["low_us"]))
    return found["shortest_2v55_us"][0], found["shortest_2v40_us"][0], dips


def table(folder):
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*/run.log"))
    if not runs:
        raise DipError(f"{folder}: no dip runs")
    rows = []
    for log in runs:
        name = log.parent.name
        match = re.fullmatch(r"(.+)_cload_(\S+)", name)
        if not match:
            raise DipError(f"{name}: not a corner and load")
        shortest_high, shortest_low, dips = read_run(log.read_text(), name)
        level, width, low = min(dips, key=lambda dip: dip[2])
        rows.append((match.group(1), match.group(2), shortest_high, shortest_low, low, level, width))
    return rows


def main(argv):
    folder = argv[0] if argv else "build/signoff/supervisor/spec/dip"
    try:
        rows = table(folder)
    except (DipError, OSError) as error:
        print(f"dips: {error}", file=sys.stderr)
        return 1
    print("| corner | load | shortest dip to 2.55 V that asserts (us) | to 2.4 V (us) | least low time (us) | on the dip |")
    print("|---|---|---|---|---|---|")
    for corner, load, high, low, least, level, width in rows:
        shown = [f"{width:g}" if width else "none" for width in (high, low)]
        print(f"| {corner} | {load} | {shown[0]} | {shown[1]} | {least:.1f} | {width:g} us to {level:g} V |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
