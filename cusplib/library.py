"""The cells that cusplib builds and signs off."""

from .primitives.guard_ring import guard_ring, least_box
from .primitives.mos_array import mos_array
from .primitives.mos_capacitor import mos_capacitor
from .primitives.mos_row import mos_row
from .primitives.pnp import pnp
from .primitives.poly_resistor import DEFAULT_LENGTH_UM, poly_resistor
from .primitives.resistor_string import resistor_string
from .rules import RESISTOR_MIN_LENGTH, RESISTOR_MIN_WIDTH

# The two reference widths, and either side of the slot-count step at 1.01 um, all at the default length so
# that their rmatch figures compare like with like
RESISTOR_WIDTHS_UM = (0.35, 5.73, 1.00, 1.01)

# The shortest body the decks accept, so that drc, lvs and rmatch run at the generator's limit
SHORTEST_RESISTOR_UM = (RESISTOR_MIN_WIDTH / 1000, RESISTOR_MIN_LENGTH / 1000)

# Strings at the smallest pitch: six one-stripe segments tapped after the fourth, and two folded segments
SIX_SEGMENT_STRING = {"segments": 6, "taps": (0, 4, 6)}
FOLDED_STRING = {"segments": 2, "stripes": 2, "taps": (0, 1, 2)}

NWELL_RING_BOX_UM = (5.0, 5.0)

# n-well rings at the smallest box each form draws clean, so that drc holds nwell.2a and nwell.8 at the limit
SMALLEST_NWELL_RINGS = [{"kind": "nwell", "around": (least_box("nwell", thick) / 1000,) * 2, "thick_oxide": thick}
                        for thick in (False, True)]

# Input pairs of 1000 um2 of gate per device in two cross-coupled rows, and mirrors at L = 4 um
INPUT_PAIR = {"width_um": 20.0, "length_um": 6.25, "rows": ("ABBA", "BAAB")}
NMOS_MIRROR = {"device": "nfet", "width_um": 4.0, "length_um": 4.0, "rows": ("AB", "BA"), "diode": "A"}
PMOS_MIRROR = {"device": "pfet", "width_um": 4.0, "length_um": 4.0, "rows": ("BABBAB",), "diode": "A"}

# The reference amplifier's load: each device is 8 chains of two 0.5 x 20 um gates, W/L = 4/40, because the kit's
# models end at L = 20.2 um
SERIES_NMOS_MIRROR = {"device": "nfet", "width_um": 0.5, "length_um": 20.0, "rows": ("ABBA", "BAAB"), "diode": "A", "series": 2}

# The release delay's 1.5 pF and the output stage's 200 fF coupling capacitor, with areas from the kit's oxide
# capacitance as the MOS capacitor design note works them out
NMOS_CAPACITOR = {"device": "nfet", "area_um2": 504.0, "width_um": 20.0, "length_um": 12.6}
PMOS_CAPACITOR = {"device": "pfet", "area_um2": 68.05, "width_um": 8.25, "length_um": 8.25}

# The reference's start-up stack and the output stage's hold stack: eleven 0.42 x 20 um PMOS in series from vdd
# to d on one gate, W/L = 0.42/220
STACK_NODES = ["vdd"] + [f"n{number}" for number in range(1, 11)] + ["d"]
PMOS_STACK = {"device": "pfet", "transistors": [(left, "g", right, 0.42, 20.0) for left, right in zip(STACK_NODES, STACK_NODES[1:])]}

# Logic-sized NMOS at the schematic's small sizes: x shared between the first two and used as a gate, a series
# pair on n1, and sources on vss
NMOS_LOGIC_ROW = {"device": "nfet", "name": "cusp_nmos_row_logic_n5", "transistors": [
    ("vss", "a", "x", 0.42, 1.0),
    ("x", "b", "y", 0.42, 4.0),
    ("vss", "x", "y", 1.0, 0.5),
    ("y", "c", "n1", 2.0, 0.5),
    ("n1", "d", "vss", 2.0, 2.0),
]}


def cells():
    resistors = [poly_resistor(width, DEFAULT_LENGTH_UM) for width in RESISTOR_WIDTHS_UM]
    resistors.append(poly_resistor(*SHORTEST_RESISTOR_UM))
    strings = [resistor_string(**SIX_SEGMENT_STRING), resistor_string(**FOLDED_STRING)]
    arrays = [mos_array("nfet", **INPUT_PAIR), mos_array("pfet", **INPUT_PAIR), mos_array(**NMOS_MIRROR), mos_array(**PMOS_MIRROR),
              mos_array(**SERIES_NMOS_MIRROR)]
    rings = [guard_ring("nwell", NWELL_RING_BOX_UM)] + [guard_ring(**ring) for ring in SMALLEST_NWELL_RINGS]
    capacitors = [mos_capacitor(**NMOS_CAPACITOR), mos_capacitor(**PMOS_CAPACITOR)]
    transistor_rows = [mos_row(**PMOS_STACK), mos_row(**NMOS_LOGIC_ROW)]
    return resistors + strings + rings + arrays + capacitors + [pnp(), pnp(side=5)] + transistor_rows
