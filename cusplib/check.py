"""Layout checks of built cells.

python -m cusplib.check KIND GDS CELL   one cell, with the check of its primitive (a transistor array or row, or a PNP
                                        array, also reads GDS/../../spice/CELL.spice)
python -m cusplib.check library FOLDER  every library cell and the reference, from FOLDER/gds/CELL.gds
"""

import sys
from pathlib import Path

from .library import cells
from .supervisor import layout
from .primitives import guard_ring, mos_array, mos_capacitor, mos_row, pnp, poly_resistor, resistor_string

CHECKS = {
    "poly_resistor": poly_resistor.check,
    "resistor_string": resistor_string.check,
    "ptap_ring": guard_ring.checker("ptap"),
    "nwell_ring": guard_ring.checker("nwell"),
    "mos_array": mos_array.check,
    "pnp": pnp.check,
    "mos_capacitor": mos_capacitor.check,
    "mos_row": mos_row.check,
}


def report(kind, gds, name, check):
    problems = check(gds, name)
    for problem in problems:
        print(f"FAIL {problem}")
    if not problems:
        print(f"PASS {kind} {name}")
    return bool(problems)


def main(argv):
    if len(argv) == 2 and argv[0] == "library":
        failed = [cell.name for cell in cells() if report("library", Path(argv[1]) / "gds" / f"{cell.name}.gds", cell.name, cell.check)]
        if report("block", Path(argv[1]) / "gds" / "cusp_reference.gds", "cusp_reference", layout.check):
            failed.append("cusp_reference")
        return 1 if failed else 0
    if len(argv) != 3 or argv[0] not in CHECKS:
        print(f"usage: python -m cusplib.check {{{','.join(CHECKS)}}} GDS CELL | library FOLDER", file=sys.stderr)
        return 2
    kind, gds, name = argv
    return 1 if report(kind, gds, name, CHECKS[kind]) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
