"""Writes a study copy of cusp_supervisor with fewer stripes in the divider's upper string."""

import argparse
import copy
import sys
from pathlib import Path

from cusplib.cell import LayoutError
from cusplib.supervisor.netlist import SIZES, SizesError, load_sizes, supervisor_netlist


def study_sizes(sizes, upper):
    """The sizes with divider.upper_stripes set to upper; the sizes passed in are left alone."""
    divider = sizes.get("divider")
    if not isinstance(divider, dict) or "upper_stripes" not in divider:
        raise SizesError("sizes have no divider.upper_stripes")
    changed = copy.deepcopy(sizes)
    changed["divider"]["upper_stripes"] = upper
    return changed


def study_netlist(sizes, upper):
    changed = study_sizes(sizes, upper)
    design = sizes["divider"]["upper_stripes"]
    text = supervisor_netlist(changed)
    first, rest = text.split("\n", 1)
    if not first.startswith("* cusp_supervisor:"):
        raise SizesError(f"the writer's netlist begins with {first!r}, not its usual header")
    header = (f"* cusp_supervisor, study copy with {upper} upper divider stripes in place of {design}: written by"
              f" studies/supervisor/trip260.py through cusplib.supervisor.netlist from design/supervisor_sizes.toml")
    return header + "\n" + rest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--upper", type=int, default=55, help="stripes in the upper string (default 55)")
    parser.add_argument("--out", type=Path, default=Path("build/studies/trip260/spice"), help="folder for cusp_supervisor.spice")
    args = parser.parse_args(argv)

    try:
        text = study_netlist(load_sizes(SIZES), args.upper)
    except (SizesError, LayoutError) as error:
        print(f"trip260: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / "cusp_supervisor.spice"
    path.write_text(text)
    print(f"cusp_supervisor ({args.upper} upper stripes): {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
