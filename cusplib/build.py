"""Writes every cell's GDS and SPICE subcircuit: python -m cusplib.build [FOLDER]."""

import sys
from pathlib import Path

from .library import cells


def main(argv):
    folder = Path(argv[0] if argv else "build")
    for cell in cells():
        cell.write_gds(folder / "gds" / f"{cell.name}.gds")
        cell.write_spice(folder / "spice" / f"{cell.name}.spice")
        print(f"{cell.name}: {folder}/gds/{cell.name}.gds {folder}/spice/{cell.name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
