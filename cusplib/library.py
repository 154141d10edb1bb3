"""The cells that cusplib builds and signs off."""

from .primitives.poly_resistor import poly_resistor

# Every resistor cell shares one body length, so the rmatch figures compare like with like.
RESISTOR_LENGTH_UM = 10.0

# The two reference widths, and either side of the slot-count step at 1.01 um
RESISTOR_WIDTHS_UM = (0.35, 5.73, 1.00, 1.01)


def cells():
    return [poly_resistor(width, RESISTOR_LENGTH_UM) for width in RESISTOR_WIDTHS_UM]
