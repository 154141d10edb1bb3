"""The study's search space and the limits that every candidate is held to."""

import copy
import math
from dataclasses import dataclass

from . import SizingError
from ..supervisor.netlist import _get

# R2/R1 for each PNP ratio keeps Vref near 1.24 V, so the divider's stripe counts stay as they are
RATIOS = {
    "1:8": {"pnp_side": 3, "r1_segments": 8, "r2_segments": 87},
    "1:24": {"pnp_side": 5, "r1_segments": 12, "r2_segments": 85},
}


@dataclass(frozen=True)
class Choice:
    name: str
    values: tuple


@dataclass(frozen=True)
class Span:
    name: str
    low: float
    high: float
    step: float


@dataclass(frozen=True)
class Whole:
    name: str
    low: int
    high: int


SPACE = (
    Choice("ratio", tuple(RATIOS)),
    Choice("load_series", (1, 2)),
    Choice("lockout_tap", (26, 28, 30, 32, 34)),
    Span("pair_w", 10.0, 20.0, 0.5),
    Span("pair_l", 6.25, 15.0, 0.25),
    Span("load_w", 0.5, 1.5, 0.05),
    Span("load_l", 10.0, 20.0, 0.5),
    Whole("comp_count", 2, 6),
    Whole("bias_core", 6, 12),
    Whole("bias_comparator", 1, 3),
    Whole("bias_delay", 1, 2),
    Whole("bias_output", 1, 3),
)

# point name: the size it sets
SIZES = {
    "load_series": "reference.amplifier.load.series",
    "lockout_tap": "reference.lockout.r2_tap",
    "pair_w": "reference.amplifier.pair.width",
    "pair_l": "reference.amplifier.pair.length",
    "load_w": "reference.amplifier.load.width",
    "load_l": "reference.amplifier.load.length",
    "comp_count": "reference.amplifier.compensation.count",
    "bias_core": "reference.bias.core",
    "bias_comparator": "reference.bias.comparator",
    "bias_delay": "reference.bias.delay",
    "bias_output": "reference.bias.output",
}


def _set(sizes, dotted, value):
    table = sizes
    keys = dotted.split(".")
    for key in keys[:-1]:
        if not isinstance(table.get(key), dict):
            raise SizingError(f"sizes have no {dotted}")
        table = table[key]
    if keys[-1] not in table:
        raise SizingError(f"sizes have no {dotted}")
    table[keys[-1]] = value


def apply(sizes, point):
    """The sizes with a point of the space in them."""
    unknown = set(point) - {dimension.name for dimension in SPACE}
    missing = {dimension.name for dimension in SPACE} - set(point)
    if unknown or missing:
        raise SizingError(f"a point must give exactly the space's names (unknown: {sorted(unknown)}, missing: {sorted(missing)})")
    sized = copy.deepcopy(sizes)
    if point["ratio"] not in RATIOS:
        raise SizingError(f"ratio {point['ratio']!r} is not one of {', '.join(RATIOS)}")
    for key, value in RATIOS[point["ratio"]].items():
        _set(sized, f"reference.core.{key}", value)
    for name, dotted in SIZES.items():
        _set(sized, dotted, point[name])
    return sized


def point_of(sizes):
    """The point of the space that these sizes hold."""
    core = {key: _get(sizes, f"reference.core.{key}") for key in RATIOS["1:24"]}
    ratios = [name for name, values in RATIOS.items() if values == core]
    if not ratios:
        raise SizingError(f"the core's PNP side and segment counts {core} are not a ratio of the study")
    point = {"ratio": ratios[0]}
    point.update({name: _get(sizes, dotted) for name, dotted in SIZES.items()})
    return point


@dataclass(frozen=True)
class Limit:
    """A row or design constraint: a figure held between low and high at each of its corners."""
    name: str
    figure: str
    low: float = None
    high: float = None
    margin: float = 0.0
    scale: float = 1.0
    corners: tuple = None
    stage: str = "first"
    unit: str = ""
    source: str = "row"

    def bounds(self):
        low = None if self.low is None else self.low + self.margin
        high = None if self.high is None else self.high - self.margin
        return low, high

    def violation(self, value):
        """How far past its bounds, with margin, a value lies, in units of scale; zero or less is feasible."""
        if value is None or not math.isfinite(value):
            raise SizingError(f"{self.name}: no value to judge")
        low, high = self.bounds()
        amounts = []
        if low is not None:
            amounts.append((low - value) / self.scale)
        if high is not None:
            amounts.append((value - high) / self.scale)
        return max(amounts)


RAMPS = ("10u", "100u", "1m", "10m")

# Wiring allowance of the study's form: a capacitor to ground on every net of the block and the reference outside
# the primitive cells, about 200 um of minimum-width m1 or m2 (design review row 29)
WIRE_F = 20e-15

# The choice: the lowest-current feasible trials are run on the mismatch samples, BEST at most, and the first whose
# trip sigmas stay within SAMPLE_SIGMA_MV is taken. 21 mV is the row's 25 mV over the 1.18 by which a sample sigma
# of 40 can read high.
BEST = 3
SAMPLE_SIGMA_MV = 21.0

LIMITS = (
    Limit("iq", "supply.iq_ua", high=8.0, margin=0.5, scale=1.0, unit="uA"),
    Limit("phase_margin", "loop.phase_margin_deg", low=60.0, scale=10.0, unit="deg", source="loop"),
    Limit("pair_headroom", "loop.pair_vsd_v", low=0.15, scale=0.1, corners=("fs_125",), unit="V", source="loop"),
    Limit("lockout_over_regulation", "lockout.margin_low_mv", low=20.0, scale=50.0, unit="mV", source="lockout"),
    Limit("lockout_under_2v5", "lockout.margin_high_mv", low=50.0, scale=50.0, unit="mV", source="lockout"),
    Limit("hold_pull", "pulls.hold_pull_ratio", high=0.25, scale=0.1, source="defaults"),
    Limit("trip_sigma", "offsets.trip_sigma_mv", high=17.0, scale=2.0, corners=("tt_27",), unit="mV", source="mismatch"),
    Limit("trip_fall", "trip.vfall_v", low=2.60, high=2.80, margin=0.02, scale=0.05, stage="second", unit="V"),
    Limit("hysteresis", "trip.hyst_mv", low=50.0, high=150.0, margin=10.0, scale=20.0, stage="second", unit="mV"),
    # a third of the row's 10 us kept for what the wiring allowance misses (design review row 29)
    Limit("assert_delay", "step.delay_us", high=10.0, margin=10.0 / 3, scale=2.0, stage="second", unit="us"),
    *(Limit(f"ramp_low_{ramp}", f"ramp_{ramp}.peak_below_rise_v", high=0.3, margin=0.1, scale=0.1, stage="third",
            unit="V") for ramp in RAMPS),
    *(Limit(f"ramp_release_{ramp}", f"ramp_{ramp}.release_margin_mv", low=0.0, margin=5.0, scale=20.0,
            stage="third", unit="mV") for ramp in RAMPS),
)
STAGES = ("first", "second", "third")


def worst(limit, values):
    """The corner and value of the least margin among {corner: value}; the first corner wins a tie."""
    if not values:
        raise SizingError(f"{limit.name}: no corner to judge")
    best = None
    for corner, value in values.items():
        amount = limit.violation(value)
        if best is None or amount > best[2]:
            best = (corner, value, amount)
    return best


def describe(point):
    return (f"{point['ratio']} s{point['load_series']} tap {point['lockout_tap']} pair {point['pair_w']:g}/{point['pair_l']:g} "
            f"load {point['load_w']:g}/{point['load_l']:g} comp {point['comp_count']} bias {point['bias_core']}"
            f"/{point['bias_comparator']}/{point['bias_delay']}/{point['bias_output']}")
