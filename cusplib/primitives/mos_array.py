"""Common-centroid arrays of 5 V transistors: matched pairs and mirrors with a dummy gate at each row end."""

import collections
import dataclasses
import fractions
import numbers
from pathlib import Path

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown, on_grid, size_digits
from ..readback import Nets, bounds, load, merged, netlist_text, polygons
from ..rules import (
    GRID,
    HVNTM_ENCLOSURE_OF_DIFF,
    IMPLANT_ENCLOSURE_OF_DIFF,
    IMPLANT_ENCLOSURE_OF_TAP,
    LI_ENCLOSURE_OF_LICON,
    LICON_SIZE,
    LICON_SPACE,
    MCON_SIZE,
    MCON_SPACE,
    MET1_ENCLOSURE_OF_MCON,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    MET1_ENCLOSURE_OF_VIA,
    MET2_SPACE,
    NPC_ENCLOSURE_OF_LICON,
    POLY_PAST_DIFF,
    POLY_SPACE,
    VIA_SIZE,
)
from . import guard_ring
from .mos_common import (
    BUS_WIDTH,
    DEVICES,
    LI_PAD_INSET,
    MET1_PAD_INSET,
    PAD_BOTTOM,
    PAD_LICON_INSET,
    PAD_MCON_INSET,
    PAD_TOP,
    POLY_TOP,
    STRIP,
    cut_column,
    cut_row,
    finger_size,
    via1,
)


MODELS = {device.model: kind for kind, device in DEVICES.items()}

SOURCE = "s"

# a via1 on every strip
assert (STRIP - VIA_SIZE) // 2 >= MET1_ENCLOSURE_OF_VIA

# The diffusion between two gates in series carries no contact, so it only needs the poly space between them.
SERIES_STRIP = POLY_SPACE

# m2 buses, and the m1 spines that join a net's buses across rows
BUS_PITCH = BUS_WIDTH + 2 * MET2_SPACE
SOURCE_BUS_GAP = 500
GATE_BUS_GAP = 800
SPINE_GAP = 600
TIE_GAP = 500
DUMMY_STRAP_OVERLAP = 300


def array_name(device, width, length, rows, fingers, diode, series=1):
    """cusp_nmos_pair_w25p00_l5p00_abba_baab; the series count, fingers per unit and the diode appear only when not
    the default."""
    letters = sorted(set("".join(rows)))
    kind = "mirror" if diode else ("pair" if len(letters) == 2 else "array")
    name = f"cusp_{DEVICES[device].short}_{kind}_w{size_digits(width)}_l{size_digits(length)}"
    if series != 1:
        name += f"_s{series}"
    if fingers != 2:
        name += f"_f{fingers}"
    if diode and diode != letters[0]:
        name += f"_d{diode.lower()}"
    return name + "_" + "_".join(row.lower() for row in rows)


def centroids(rows):
    """Centroid of each letter's units in (column, row), exactly."""
    places = collections.defaultdict(list)
    for row_number, row in enumerate(rows):
        for column, letter in enumerate(row):
            places[letter].append((column, row_number))
    return {letter: (fractions.Fraction(sum(x for x, _ in found), len(found)), fractions.Fraction(sum(y for _, y in found), len(found)))
            for letter, found in sorted(places.items())}


def _arrangement(rows):
    rows = (rows,) if isinstance(rows, str) else tuple(rows) if isinstance(rows, (list, tuple)) else None
    if rows == ():
        raise LayoutError("rows is empty; give one string of capital letters per row, such as ('ABBA',)")
    if not rows or any(not isinstance(row, str) or not row or not (row.isascii() and row.isalpha() and row.isupper()) for row in rows):
        raise LayoutError("rows must be strings of capital letters, one letter for each unit of a device")
    if len({len(row) for row in rows}) > 1:
        raise LayoutError(f"rows {rows} differ in length")
    found = centroids(rows)
    if len(found) < 2:
        raise LayoutError(f"rows {rows} name one device; an array matches two or more")
    if len(set(found.values())) > 1:
        places = ", ".join(f"{letter} at ({float(x):g}, {float(y):g})" for letter, (x, y) in found.items())
        raise LayoutError(f"rows {rows} are not common-centroid: {places}")
    return rows


def mos_array(device="nfet", width_um=4.0, length_um=4.0, rows=("ABBA",), fingers=2, diode=None, name=None, series=1):
    """Units of `fingers` gates sharing their drains, placed in the order of `rows`, one letter per unit.

    Each letter is a device with drain d<letter> and gate g<letter>; all share the source s. With a diode letter the
    array is a mirror, and every gate is tied to that device's drain. With series = k each finger is k gates in
    series, joined by uncontacted diffusion that the subcircuit carries as local nets.
    """
    if device not in DEVICES:
        raise LayoutError(f"no transistor {device!r}; draw one of {', '.join(DEVICES)}")
    kind = DEVICES[device]
    width, length = finger_size(width_um, length_um)
    rows = _arrangement(rows)
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 2 or fingers % 2:
        raise LayoutError(f"fingers must be an even whole number, so that every unit ends on the source, not {fingers!r}")
    if isinstance(series, bool) or not isinstance(series, numbers.Integral) or series < 1:
        raise LayoutError(f"series must be a whole number of gates in each finger, 1 or more, not {series!r}")
    letters = sorted(set("".join(rows)))
    if diode is not None and diode not in letters:
        raise LayoutError(f"diode {diode!r} is not a device of {rows}")
    name = name or array_name(device, width, length, rows, fingers, diode, series)

    def drain(letter):
        return "d" + letter.lower()

    def gate(letter):
        return drain(diode) if diode else "g" + letter.lower()

    source_nets = [SOURCE] + [drain(letter) for letter in letters]
    gate_nets = list(dict.fromkeys(gate(letter) for letter in letters))
    cell = gdstk.Cell(name)
    chains = len(rows[0]) * fingers
    row_length = (3 + chains) * STRIP + chains * (series - 1) * SERIES_STRIP + (2 + chains * series) * length
    buses = collections.defaultdict(list)
    diffs = []
    ties = []
    lines = []
    numbers_used = collections.Counter()
    size = f"w={width / 1000:g} l={length / 1000:g}"

    def dummy():
        numbers_used["dummy"] += 1
        lines.append(f"xdummy{numbers_used['dummy']} {SOURCE} {SOURCE} {SOURCE} {kind.body} {kind.model} {size}")

    cursor = 0
    for number, row in enumerate(rows):
        if number:
            cursor = _add_tie(cell, kind, cursor, row_length, ties)

        # source and drain buses below the row, s nearest
        source_bus = {}
        for index, net in enumerate(reversed(source_nets)):
            bottom = cursor + index * BUS_PITCH
            source_bus[net] = (bottom, bottom + BUS_WIDTH)
            buses[net].append(source_bus[net])
        low = cursor + (len(source_nets) - 1) * BUS_PITCH + BUS_WIDTH + SOURCE_BUS_GAP
        high = low + width
        diffs.append((0, low, row_length, high))
        add_box(cell, layers.DIFF, (0, low, row_length, high))

        # gate buses above
        gate_bus = {}
        for index, net in enumerate(gate_nets):
            bottom = high + GATE_BUS_GAP + index * BUS_PITCH
            gate_bus[net] = (bottom, bottom + BUS_WIDTH)
            buses[net].append(gate_bus[net])
        cursor = high + GATE_BUS_GAP + (len(gate_nets) - 1) * BUS_PITCH + BUS_WIDTH

        # Strips and gates from left to right, and the subcircuit's lines in the same order. A chain's devices are
        # numbered from its drain, so a finger whose drain is on the right is drawn in reverse.
        strips = [SOURCE, SOURCE]
        owners = [None]
        dummy()
        for letter in row:
            for finger in range(fingers):
                numbers_used[letter] += 1
                chain = f"{letter.lower()}{numbers_used[letter]}"
                nodes = [drain(letter)] + [f"{chain}_{step}" for step in range(1, series)] + [SOURCE]
                for step in range(series):
                    instance = f"x{chain}" if series == 1 else f"x{chain}_{step + 1}"
                    lines.append(f"{instance} {nodes[step]} {gate(letter)} {nodes[step + 1]} {kind.body} {kind.model} {size}")
                owners += [letter] * series
                strips += [None] * (series - 1) + [drain(letter) if finger % 2 == 0 else SOURCE]
        owners.append(None)
        dummy()
        strips.append(SOURCE)

        # left edges of the strips, and of the gate to the right of each
        lefts = [0]
        for net in strips[:-1]:
            lefts.append(lefts[-1] + (STRIP if net else SERIES_STRIP) + length)
        assert lefts[-1] + STRIP == row_length

        # contacted strips: licons, li, mcons and m1 down to their bus
        for left, net in zip(lefts, strips):
            if net is None:
                continue
            middle = left + STRIP // 2
            cut_column(cell, layers.LICON, middle, low, high, LICON_SIZE, LICON_SPACE, LI_ENCLOSURE_OF_LICON)
            add_box(cell, layers.LI, (middle - LICON_SIZE // 2, low, middle + LICON_SIZE // 2, high))
            cut_column(cell, layers.MCON, middle, low, high, MCON_SIZE, MCON_SPACE, MET1_ENCLOSURE_OF_MCON_ADJACENT)
            bus = source_bus[net]
            add_box(cell, layers.MET1, (left, bus[0], left + STRIP, high))
            via1(cell, middle, (bus[0] + bus[1]) // 2)

        # gates, their pads, and the m1 up to the gate bus or across a dummy
        for strip_left, net, letter in zip(lefts, strips, owners):
            left = strip_left + (STRIP if net else SERIES_STRIP)
            right = left + length
            add_box(cell, layers.POLY, (left, low - POLY_PAST_DIFF, right, high + POLY_TOP))
            cut_row(cell, layers.LICON, left + PAD_LICON_INSET, right - PAD_LICON_INSET, high + PAD_BOTTOM, LICON_SIZE, LICON_SPACE)
            add_box(cell, layers.LI, (left + LI_PAD_INSET, high + PAD_BOTTOM, right - LI_PAD_INSET, high + PAD_TOP))
            cut_row(cell, layers.MCON, left + PAD_MCON_INSET, right - PAD_MCON_INSET, high + PAD_BOTTOM, MCON_SIZE, MCON_SPACE)
            pad_bottom = high + PAD_BOTTOM - MET1_ENCLOSURE_OF_MCON
            pad_top = high + PAD_TOP + MET1_ENCLOSURE_OF_MCON
            if letter is None:
                add_box(cell, layers.MET1, (left + MET1_PAD_INSET, pad_bottom, right - MET1_PAD_INSET, pad_top))
                add_box(cell, layers.MET1, (left - STRIP, high - DUMMY_STRAP_OVERLAP, right + STRIP, pad_top))
                continue
            bus = gate_bus[gate(letter)]
            add_box(cell, layers.MET1, (left + MET1_PAD_INSET, pad_bottom, right - MET1_PAD_INSET, bus[1]))
            via1(cell, left + on_grid(length // 2), (bus[0] + bus[1]) // 2)

        add_box(cell, layers.NPC, (STRIP + PAD_LICON_INSET - NPC_ENCLOSURE_OF_LICON, high + PAD_BOTTOM - NPC_ENCLOSURE_OF_LICON,
                                   row_length - STRIP - PAD_LICON_INSET + NPC_ENCLOSURE_OF_LICON,
                                   high + PAD_TOP + NPC_ENCLOSURE_OF_LICON))

    # buses, spines on the left, and a pin on each net's lowest bus
    pins = []
    for index, net in enumerate(source_nets + [net for net in gate_nets if net not in source_nets]):
        right = -SPINE_GAP - index * BUS_PITCH
        left = right - BUS_WIDTH
        spans = buses[net]
        add_box(cell, layers.MET1, (left, min(bottom for bottom, _ in spans), right, max(top for _, top in spans)))
        for bottom, top in spans:
            add_box(cell, layers.MET2, (left, bottom, row_length, top))
            via1(cell, left + BUS_WIDTH // 2, (bottom + top) // 2)
        lowest = min(spans)
        pins.append(add_pin(cell, net, layers.MET2, (left, lowest[0], row_length, lowest[1])))

    # implants, thick-oxide and mv markers, ring and well
    for diff in diffs:
        add_box(cell, kind.implant, grown(diff, IMPLANT_ENCLOSURE_OF_DIFF))
        if device == "nfet":
            add_box(cell, layers.HVNTM, grown(diff, HVNTM_ENCLOSURE_OF_DIFF))
    (left, bottom), (right, top) = cell.bounding_box()
    content = tuple(round(value * 1000) for value in (left, bottom, right, top))
    ring = guard_ring.add_ring(cell, kind.ring, content, thick_oxide=True)
    if device == "pfet":
        add_box(cell, layers.NWELL, grown(ring.centre, guard_ring.nwell_band(True) // 2))
    for tie in ties:
        add_box(cell, layers.MET1, (tie[2], tie[1], ring.inner[2], tie[3]))
    pins.append(ring.pin)

    ports = [drain(letter) for letter in letters] + ([] if diode else gate_nets) + [SOURCE, kind.body]
    spice = "\n".join([f"* {name}: generated by cusplib.primitives.mos_array", f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}", ""])
    return Cell(name, cell, pins, spice, check)


def _add_tie(cell, kind, cursor, row_length, ties):
    """A body tap across the array between two rows, so that no diffusion lies far from a tap (Magic's LU.2 and
    LU.3 ask 15 um). Its m1 is run out to the ring once the ring is drawn. Returns the next free height."""
    low = cursor + TIE_GAP
    tie = (0, low, row_length, low + guard_ring.BAND)
    add_box(cell, layers.TAP, tie)
    add_box(cell, guard_ring.KINDS[kind.ring].implant, grown(tie, IMPLANT_ENCLOSURE_OF_TAP))
    add_box(cell, layers.LI, tie)
    add_box(cell, layers.MET1, tie)
    middle = low + guard_ring.BAND // 2
    for layer, size, space in ((layers.LICON, LICON_SIZE, LICON_SPACE), (layers.MCON, MCON_SIZE, MCON_SPACE)):
        cut_row(cell, layer, LI_ENCLOSURE_OF_LICON, row_length - LI_ENCLOSURE_OF_LICON, middle - size // 2, size, space)
    ties.append(tie)
    return tie[3] + TIE_GAP


# Layout check

@dataclasses.dataclass(frozen=True)
class Transistor:
    instance: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def dummy(self):
        return self.drain == self.gate == self.source


@dataclasses.dataclass(frozen=True)
class Netlist:
    ports: tuple
    transistors: tuple


@dataclasses.dataclass(frozen=True)
class DrawnGate:
    box: tuple
    area: float
    row: int
    gate: str
    sides: tuple  # (name, net) on the left and on the right; name is None on an unnamed net

    @property
    def where(self):
        return f"({self.box[0] / 1000:.3f}, {self.box[1] / 1000:.3f})"


def read_netlist(path, name):
    """The named subcircuit's ports and transistors, and the problems found; None in place of the netlist when
    there are problems."""
    path = Path(path)
    text, problems = netlist_text(path)
    if problems:
        return None, problems
    ports, transistors, problems, inside = (), [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif words[0].lower() == ".ends" and inside:
            if not transistors:
                problems.append(f"{path}: subcircuit {name} holds no transistor")
            return (None if problems else Netlist(ports, tuple(transistors))), problems
        elif inside:
            if words[0][0].lower() == "x" and len(words) >= 6 and words[5] in MODELS:
                transistors.append(Transistor(words[0], *words[1:6]))
            else:
                problems.append(f"{path}:{number}: not a transistor of this array: {line.strip()}")
    return None, problems + [f"{path}: no complete subcircuit {name}"]


def check(gds_path, name):
    """Problems of a built array, its ring and dummies, or an empty list. The netlist is read from the spice folder
    next to the gds folder."""
    cell, problems = load(gds_path, name)
    if problems:
        return problems
    netlist, problems = read_netlist(Path(gds_path).parent.parent / "spice" / f"{name}.spice", name)
    if problems:
        return problems
    kinds = {MODELS[transistor.model] for transistor in netlist.transistors}
    if len(kinds) > 1:
        return [f"{name}: the netlist mixes {' and '.join(sorted(kinds))} in one array"]
    return guard_ring.check_layout(cell, name, DEVICES[kinds.pop()].ring) + check_array(cell, name, netlist)


def _describe(key):
    gate, ends, length = key
    sides = f"{min(ends)} on both sides" if len(ends) == 1 else " and ".join(sorted(ends))
    return f"gate {gate} with {sides}" + (f", {length} gates in series" if length > 1 else "")


def _order(key):
    return key[0], sorted(key[1]), key[2]


def _groups(count, links):
    """Index groups joined by the (first, second) links."""
    parent = list(range(count))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in links:
        parent[root(first)] = root(second)
    found = collections.defaultdict(list)
    for index in range(count):
        found[root(index)].append(index)
    return list(found.values())


def netlist_fingers(name, netlist):
    """The key of every active finger of the netlist, (gate, end nets, gates in series), and the problems found.

    A local net that is a drain or source of exactly two transistors of one gate, and nothing else, joins them in
    series. Any other local net is taken as a net of the array, as a port is.
    """
    active = [transistor for transistor in netlist.transistors if not transistor.dummy]
    uses = collections.defaultdict(list)
    for index, transistor in enumerate(netlist.transistors):
        for role in ("drain", "gate", "source", "body"):
            uses[getattr(transistor, role)].append((index, role))

    problems = []
    inner = {}
    for net, found in uses.items():
        if net in netlist.ports or any(role in ("gate", "body") or netlist.transistors[index].dummy for index, role in found):
            continue
        named = [netlist.transistors[index] for index, _ in found]
        if len(found) == 1:
            problems.append(f"{name}: the netlist's local net {net} ends at {named[0].instance}, where a node inside a "
                            f"series finger joins two transistors")
        elif len(found) == 2 and named[0].gate != named[1].gate:
            problems.append(f"{name}: the netlist's local net {net} joins {named[0].instance} on gate {named[0].gate} and "
                            f"{named[1].instance} on gate {named[1].gate} in series, where a finger has one gate net")
        elif len(found) == 2 and found[0][0] != found[1][0]:
            inner[net] = (found[0][0], found[1][0])
    if problems:
        return [], problems

    position = {id(transistor): number for number, transistor in enumerate(active)}
    links = [(position[id(netlist.transistors[first])], position[id(netlist.transistors[second])]) for first, second in inner.values()]
    keys = []
    for group in _groups(len(active), links):
        members = [active[index] for index in group]
        ends = [net for member in members for net in (member.drain, member.source) if net not in inner]
        if len(ends) != 2:
            problems.append(f"{name}: the netlist's transistors {', '.join(member.instance for member in members)} "
                            f"form a loop with no end on a net of the array")
            continue
        keys.append((members[0].gate, frozenset(ends), len(members)))
    return keys, problems


def check_array(cell, name, netlist):
    """A dummy tied to the source rail at each row end, the fingers of the netlist, series ones included, and one
    centroid."""
    if not any(not transistor.dummy for transistor in netlist.transistors):
        return [f"{name}: the netlist holds no active transistor"]
    chains, problems = netlist_fingers(name, netlist)
    if problems:
        return problems
    rails = set.intersection(*(set(ends) for _, ends, _ in chains))
    if len(rails) != 1:
        return [f"{name}: the netlist's devices share {len(rails)} source nets, where an array has one"]
    rail = rails.pop()
    dummy_key = (rail, frozenset((rail,)), 1)
    wanted = collections.Counter(chains)
    wanted[dummy_key] = sum(transistor.dummy for transistor in netlist.transistors)

    nets = Nets(cell)
    rows = [piece for piece in merged(polygons(cell, layers.DIFF)) if piece.area() > 1e-7]
    gates = [piece for piece in merged(gdstk.boolean(polygons(cell, layers.DIFF), polygons(cell, layers.POLY), "and", precision=1e-3))
             if piece.area() > 1e-7]
    if not gates:
        return [f"{name}: no gate drawn"]

    # every gate with its gate net and the net on each side
    drawn_gates = []
    for polygon in gates:
        box = bounds(polygon)
        middle = ((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)
        pieces = [nets.piece_at("sd", point) for point in (((box[0] - GRID) / 1000, middle[1]), ((box[2] + GRID) / 1000, middle[1]))]
        drawn_gates.append(DrawnGate(
            box, polygon.area(), next((number for number, piece in enumerate(rows) if gdstk.inside([middle], [piece])[0]), None),
            nets.name(nets.piece_at("poly", middle)), tuple((nets.name(piece), nets.net(piece)) for piece in pieces)))

    # An unnamed strip between exactly two gates of one named gate net joins them in series.
    touching = collections.defaultdict(list)
    for index, found in enumerate(drawn_gates):
        for side_name, net in found.sides:
            if side_name is None and net is not None:
                touching[net].append(index)
    inner = {net: pair for net, pair in touching.items()
             if len(pair) == 2 and pair[0] != pair[1] and drawn_gates[pair[0]].gate is not None
             and drawn_gates[pair[0]].gate == drawn_gates[pair[1]].gate}

    problems = []
    drawn = collections.defaultdict(list)
    drawn_count = collections.Counter()
    in_row = collections.defaultdict(list)
    for group in _groups(len(drawn_gates), inner.values()):
        members = sorted((drawn_gates[index] for index in group), key=lambda found: found.box)
        ends = [side_name for found in members for side_name, net in found.sides if net not in inner]
        if members[0].gate is None or None in ends or len(ends) != 2:
            problems += [f"{name}: the gate at {found.where} or its source or drain is on no named net" for found in members]
            continue
        key = (members[0].gate, frozenset(ends), len(members))
        drawn_count[key] += 1
        for found in members:
            drawn[key].append((found.box, found.area))
            in_row[found.row].append((found.box[0], key, found.where))

    # a dummy at each row end
    for row in sorted(in_row, key=lambda number: -1 if number is None else number):
        found = sorted(in_row[row])
        for (_, key, where_text), end in ((found[0], "left"), (found[-1], "right")):
            if key != dummy_key:
                problems.append(f"{name}: no dummy tied to {rail} at the {end} end of the row: the end gate at {where_text} "
                                f"is {_describe(key)}")

    # finger counts
    for key in sorted(set(wanted) | set(drawn_count), key=_order):
        if drawn_count[key] != wanted[key]:
            what = "dummies" if key == dummy_key else f"fingers of {_describe(key)}"
            problems.append(f"{name}: {what}: {drawn_count[key]} drawn, where the netlist has {wanted[key]}")

    # one centroid for every device
    centres = {}
    for key in sorted(wanted, key=_order):
        if key == dummy_key or not drawn[key]:
            continue
        total = sum(area for _, area in drawn[key])
        centres[key] = (sum((box[0] + box[2]) / 2 * area for box, area in drawn[key]) / total,
                        sum((box[1] + box[3]) / 2 * area for box, area in drawn[key]) / total)
    keys = list(centres)
    for number, first in enumerate(keys):
        for second in keys[number + 1:]:
            dx, dy = (round(centres[second][axis] - centres[first][axis]) for axis in (0, 1))
            if max(abs(dx), abs(dy)) > GRID:
                problems.append(f"{name}: the centroids of {_describe(first)} and {_describe(second)} are "
                                f"{dx / 1000:.3f} um and {dy / 1000:.3f} um apart in x and y")
    return problems
