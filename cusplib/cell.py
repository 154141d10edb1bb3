"""The Cell type shared by every primitive, and nanometre geometry on the 5 nm grid."""

import dataclasses
import math
import numbers
from pathlib import Path
from typing import Callable

import gdstk

from . import layers
from .rules import GRID

UNIT = 1e-6
PRECISION = 1e-9


class LayoutError(ValueError):
    """A size that the primitive can't draw."""


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    layer: tuple
    box: tuple  # (left, bottom, right, top) in nm


@dataclasses.dataclass
class Cell:
    name: str
    gds: gdstk.Cell
    pins: list
    spice: str
    check: Callable  # check(gds_path, cell_name) -> list of problems, empty when clean

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library("cusplib", unit=UNIT, precision=PRECISION)
        library.add(self.gds, *self.gds.dependencies(True))
        library.write_gds(path)
        return path

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice)
        return path


def nanometres(value_um, what):
    """um to integer nm, refusing anything that is not a positive number on the grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, numbers.Real) or not math.isfinite(value_um):
        raise LayoutError(f"{what} must be a number in um, not {value_um!r}")
    nm = round(value_um * 1000)
    if abs(value_um * 1000 - nm) > 1e-6 or nm % GRID:
        raise LayoutError(f"{what} = {value_um} um is off the {GRID} nm grid")
    if nm <= 0:
        raise LayoutError(f"{what} must be positive, not {value_um} um")
    return nm


def size_digits(nm):
    """350 nm as 0p35, 705 nm as 0p705, 10000 nm as 10p00."""
    digits = f"{nm // 1000}p{nm % 1000:03d}"
    return digits[:-1] if digits.endswith("0") else digits


def on_grid(value):
    """Round down to the grid."""
    return (value // GRID) * GRID


def add_box(cell, layer, box):
    left, bottom, right, top = box
    if any(value % GRID for value in box):
        raise LayoutError(f"{cell.name}: box {box} on {layer} is off the {GRID} nm grid")
    if right <= left or top <= bottom:
        raise LayoutError(f"{cell.name}: empty box {box} on {layer}")
    cell.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=layer[0], datatype=layer[1]))


def add_pin(cell, name, layer, box):
    pin_layer, label_layer = layers.PIN_OF[layer]
    add_box(cell, pin_layer, box)
    centre = ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)
    cell.add(gdstk.Label(name, centre, layer=label_layer[0], texttype=label_layer[1]))
    return Pin(name, layer, box)


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)
