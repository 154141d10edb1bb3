"""High-sheet p+ poly resistor (sky130_fd_pr__res_high_po), drawn in the method of the gdsfactory p_p_poly cell."""

import math
import numbers
from pathlib import Path

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown, on_grid
from ..rules import (
    GRID,
    LI_ENCLOSURE_OF_MCON,
    LI_ENCLOSURE_OF_SLOT,
    LICON_SLOT_LENGTH,
    LICON_SLOT_SPACE,
    LICON_SLOT_WIDTH,
    MCON_SIZE,
    MCON_SPACE,
    MET1_ENCLOSURE_OF_MCON,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    MET1_HEAD_OVERHANG,
    NPC_ENCLOSURE_OF_POLY,
    POLY_ENCLOSURE_OF_SLOT,
    PSDM_ENCLOSURE_OF_RESISTOR,
    PSDM_ENCLOSURE_OF_RPM,
    RESISTOR_MIN_LENGTH,
    RESISTOR_MIN_WIDTH,
    RESISTOR_TERMINAL,
    RPM_ENCLOSURE_OF_POLY,
    RPM_MIN_WIDTH,
)

DEVICE = "sky130_fd_pr__res_high_po"
DEFAULT_LENGTH_UM = 10.0
HEAD_LENGTH = LICON_SLOT_LENGTH + 2 * POLY_ENCLOSURE_OF_SLOT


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


def _size_digits(nm):
    """350 nm as 0p35, 705 nm as 0p705, 10000 nm as 10p00."""
    digits = f"{nm // 1000}p{nm % 1000:03d}"
    return digits[:-1] if digits.endswith("0") else digits


def cell_name(width, length):
    """cusp_res_hpo_w0p35 at the default L, cusp_res_hpo_w0p35_l0p51 at any other; sizes in nm."""
    name = "cusp_res_hpo_w" + _size_digits(width)
    if length != round(DEFAULT_LENGTH_UM * 1000):
        name += "_l" + _size_digits(length)
    return name


def span(count, size, space):
    return count * size + (count - 1) * space


def slot_columns(width):
    """Slots across a head of this width (nm), and the offset of the first one from the poly edge.

    The count starts at ceil(W / (slot + space)) and drops by one when the rounded offset leaves less than the
    poly enclosure of a slot.
    """
    count = math.ceil(width / (LICON_SLOT_WIDTH + LICON_SLOT_SPACE))
    while count > 0:
        offset = on_grid((width - span(count, LICON_SLOT_WIDTH, LICON_SLOT_SPACE)) // 2)
        if offset >= POLY_ENCLOSURE_OF_SLOT:
            return count, offset
        count -= 1
    raise LayoutError(f"no licon slot fits a head {width / 1000} um wide")


def mcon_fit(li_low, li_high, met1_low, met1_high, enclosure):
    """mcon count and first position along one axis of a head.

    The array is centred on m1 and rounded down to the grid. It must lie inside li (ct.4) and leave the given m1
    enclosure on both sides, both measured at the rounded position.
    """
    count = (min(li_high - li_low, met1_high - met1_low - 2 * enclosure) + MCON_SPACE) // (MCON_SIZE + MCON_SPACE)
    while count > 0:
        length = span(count, MCON_SIZE, MCON_SPACE)
        start = on_grid((met1_low + met1_high - length) // 2)
        inside_li = start - li_low >= LI_ENCLOSURE_OF_MCON and li_high - (start + length) >= LI_ENCLOSURE_OF_MCON
        inside_met1 = start - met1_low >= enclosure and met1_high - (start + length) >= enclosure
        if inside_li and inside_met1:
            return count, start
        count -= 1
    raise LayoutError("no mcon fits the head")


def head_boxes(left, right, slot_low):
    """li and m1 boxes of a head whose slots start at slot_low (nm)."""
    li = (left, slot_low - LI_ENCLOSURE_OF_SLOT, right, slot_low + LICON_SLOT_LENGTH + LI_ENCLOSURE_OF_SLOT)
    return li, grown(li, MET1_HEAD_OVERHANG)


def mcon_array(li, met1):
    """(columns, rows, x, y): columns keep m1.4 at the sides, rows m1.5 at the ends."""
    columns, x = mcon_fit(li[0], li[2], met1[0], met1[2], MET1_ENCLOSURE_OF_MCON)
    rows, y = mcon_fit(li[1], li[3], met1[1], met1[3], MET1_ENCLOSURE_OF_MCON_ADJACENT)
    return columns, rows, x, y


def rpm_width(width):
    if width <= RPM_MIN_WIDTH:
        return RPM_MIN_WIDTH + 2 * RPM_ENCLOSURE_OF_POLY
    return width + 2 * RPM_ENCLOSURE_OF_POLY


def poly_resistor(width_um=0.35, length_um=DEFAULT_LENGTH_UM, name=None):
    """A res_high_po of the given body W and L (um), with licon-slot heads at both ends."""
    width = nanometres(width_um, "W")
    length = nanometres(length_um, "L")
    if width < RESISTOR_MIN_WIDTH:
        raise LayoutError(f"W = {width_um} um is under the {RESISTOR_MIN_WIDTH / 1000} um minimum of res_high_po "
                          f"(P+ poly.1a); draw W = {RESISTOR_MIN_WIDTH / 1000} um or wider")
    if length < RESISTOR_MIN_LENGTH:
        raise LayoutError(f"L = {length_um} um is under the {RESISTOR_MIN_LENGTH / 1000} um shortest body of res_high_po "
                          f"(P+ poly.1a on the marker less {RESISTOR_TERMINAL / 1000} um of licon.8a terminal at each end); "
                          f"draw L = {RESISTOR_MIN_LENGTH / 1000} um or longer")
    name = name or cell_name(width, length)
    cell = gdstk.Cell(name)

    # body and heads
    poly = (0, -HEAD_LENGTH, width, length + HEAD_LENGTH)
    add_box(cell, layers.POLY, poly)
    add_box(cell, layers.POLY_RESISTOR, (0, 0, width, length))

    columns, offset = slot_columns(width)
    pins = []
    for terminal, slot_low in (("r0", -HEAD_LENGTH + POLY_ENCLOSURE_OF_SLOT), ("r1", length + POLY_ENCLOSURE_OF_SLOT)):
        for column in range(columns):
            left = offset + column * (LICON_SLOT_WIDTH + LICON_SLOT_SPACE)
            add_box(cell, layers.LICON, (left, slot_low, left + LICON_SLOT_WIDTH, slot_low + LICON_SLOT_LENGTH))

        li, met1 = head_boxes(0, width, slot_low)
        add_box(cell, layers.LI, li)
        add_box(cell, layers.MET1, met1)
        mcon_columns, mcon_rows, x, y = mcon_array(li, met1)
        for column in range(mcon_columns):
            for row in range(mcon_rows):
                left, bottom = x + column * (MCON_SIZE + MCON_SPACE), y + row * (MCON_SIZE + MCON_SPACE)
                add_box(cell, layers.MCON, (left, bottom, left + MCON_SIZE, bottom + MCON_SIZE))
        pins.append(add_pin(cell, terminal, layers.MET1, met1))

    # implants and markers around all the poly
    add_box(cell, layers.NPC, grown(poly, NPC_ENCLOSURE_OF_POLY))
    implant_width = rpm_width(width)
    left = on_grid((width - implant_width) // 2)
    rpm = (left, poly[1] - RPM_ENCLOSURE_OF_POLY, left + implant_width, poly[3] + RPM_ENCLOSURE_OF_POLY)
    add_box(cell, layers.RPM, rpm)
    add_box(cell, layers.PSDM, grown(rpm, PSDM_ENCLOSURE_OF_RPM))

    spice = (f"* {name}: generated by cusplib.primitives.poly_resistor\n"
             f".subckt {name} r0 r1\n"
             f"xbody r0 r1 sub {DEVICE} w={width / 1000:g} l={length / 1000:g}\n"
             f".ends {name}\n")
    return Cell(name, cell, pins, spice, check)


# Layout check

def _boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        box_area = (max(xs) - min(xs)) * (max(ys) - min(ys))
        found.append((min(xs), min(ys), max(xs), max(ys), len(points) == 4 and abs(polygon.area() * 1e6 - box_area) < 1))
    return found


def _polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def _uncovered(inner, outer, by_nm):
    """Parts of inner, grown by by_nm, that outer does not cover."""
    if not inner:
        return []
    grown_inner = gdstk.offset(inner, by_nm / 1000, join="miter", precision=1e-3) if by_nm else inner
    return [polygon for polygon in gdstk.boolean(grown_inner, outer, "not", precision=1e-3) if polygon.area() > 1e-7]


def _enclosure(inner, outer):
    """Smallest enclosure in nm of inner by outer, to the grid, for messages."""
    for by in range(0, 2000, GRID):
        if _uncovered(inner, outer, by):
            return by - GRID
    return 2000


def _where(polygons):
    (left, bottom), _ = polygons[0].bounding_box()
    return f"({left:.3f}, {bottom:.3f})"


def _inside(box, area):
    return area[0] <= box[0] and area[1] <= box[1] and box[2] <= area[2] and box[3] <= area[3]


def check(gds_path, name):
    """Problems of a built poly resistor cell, or an empty list. Raises nothing: an unreadable input is a problem."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        return [f"{gds_path}: no such GDS"]
    try:
        library = gdstk.read_gds(gds_path)
    except Exception as error:  # gdstk raises several types on a damaged file
        return [f"{gds_path}: not a readable GDS ({error})"]
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        return [f"{gds_path}: no cell {name}"]
    cell = cells[name].copy(name + "_flat").flatten()

    problems = []
    markers = _boxes(cell, layers.POLY_RESISTOR)
    if not markers:
        return [f"{name}: no poly resistor marker (66/13)"]
    poly, rpm, psdm, npc = (_polygons(cell, layer) for layer in (layers.POLY, layers.RPM, layers.PSDM, layers.NPC))
    slots, mcons = _boxes(cell, layers.LICON), _boxes(cell, layers.MCON)

    for marker in markers:
        left, bottom, right, top, rectangle = marker
        width = right - left
        where = f"resistor at ({left / 1000:.3f}, {bottom / 1000:.3f})"
        if not rectangle or width < RESISTOR_MIN_WIDTH:
            problems.append(f"{name}: {where} is not a rectangle at least {RESISTOR_MIN_WIDTH / 1000} um wide")
            continue
        expected_slots, _ = slot_columns(width)
        heads = {"r0": (left, bottom - HEAD_LENGTH, right, bottom), "r1": (left, top, right, top + HEAD_LENGTH)}
        for terminal, head in heads.items():
            inside = [slot for slot in slots if _inside(slot, head)]
            good = [slot for slot in inside if slot[4] and slot[2] - slot[0] == LICON_SLOT_WIDTH and slot[3] - slot[1] == LICON_SLOT_LENGTH]
            if len(good) != expected_slots or len(inside) != len(good):
                problems.append(f"{name}: head {terminal} of the {where} has {len(good)} licon slots of "
                                f"{LICON_SLOT_WIDTH / 1000} x {LICON_SLOT_LENGTH / 1000} um, not {expected_slots}")
            li, met1 = head_boxes(left, right, head[1] + POLY_ENCLOSURE_OF_SLOT)
            columns, rows, _, _ = mcon_array(li, met1)
            count = sum(_inside(mcon, met1) for mcon in mcons)
            if count != columns * rows:
                problems.append(f"{name}: head {terminal} of the {where} has {count} mcons, not its array of {columns} x {rows}")

    # rpm.3 held around all the poly, rpm.4 and rpm.5 around the resistor, rpm.1a
    resistor = gdstk.boolean(poly, _polygons(cell, layers.POLY_RESISTOR), "and", precision=1e-3)
    for inner, outer, rule, what in (
        (poly, rpm, RPM_ENCLOSURE_OF_POLY, "rpm.3: rpm encloses the poly"),
        (resistor, psdm, PSDM_ENCLOSURE_OF_RESISTOR, "rpm.4: psdm encloses the resistor poly"),
        (resistor, npc, NPC_ENCLOSURE_OF_POLY, "rpm.5: npc encloses the resistor poly"),
    ):
        if missed := _uncovered(inner, outer, rule):
            enclosure = _enclosure(inner, outer)
            amount = f"by {enclosure / 1000:.3f} um" if enclosure >= 0 else "only in part"
            problems.append(f"{name}: {what} {amount}, under {rule / 1000} um, near {_where(missed)}")
    for box in _boxes(cell, layers.RPM):
        if min(box[2] - box[0], box[3] - box[1]) < RPM_MIN_WIDTH:
            problems.append(f"{name}: rpm.1a: rpm at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) is under {RPM_MIN_WIDTH / 1000} um wide")
    return problems
