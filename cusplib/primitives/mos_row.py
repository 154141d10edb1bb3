"""A row of independent 5 V transistors of one type, with a dummy at each end, inside its ring."""

import collections
import dataclasses
from pathlib import Path

import gdstk

from .. import layers
from ..cell import Cell, LayoutError, add_box, add_pin, grown, nanometres, on_grid, size_digits
from ..readback import Nets, bounds, load, merged, netlist_text, polygons
from ..rules import (
    GRID,
    HVNTM_ENCLOSURE_OF_DIFF,
    IMPLANT_ENCLOSURE_OF_DIFF,
    LI_ENCLOSURE_OF_LICON,
    LICON_SIZE,
    LICON_SPACE,
    MCON_SIZE,
    MCON_SPACE,
    MET1_ENCLOSURE_OF_MCON,
    MET1_ENCLOSURE_OF_MCON_ADJACENT,
    MOS_MIN_LENGTH,
    MOS_MIN_WIDTH,
    MV_DIFF_SPACE,
    NPC_ENCLOSURE_OF_LICON,
    POLY_ENCLOSURE_OF_LICON,
    POLY_PAST_DIFF,
)
from . import guard_ring
from .mos_array import BUS_PITCH, GATE_BUS_GAP, SERIES_STRIP, SOURCE_BUS_GAP, SPINE_GAP
from .mos_common import BUS_WIDTH, DEVICES, LONGEST, PAD_BOTTOM, PAD_TOP, POLY_TOP, STRIP, cut_column, cut_row, via1

MODELS = {device.model: kind for kind, device in DEVICES.items()}


# Gate pads on the gate's own poly past the diffusion. The licon row keeps 0.08 um of li (li.5) and of poly
# (licon.8a) on the sides across the gate, so one licon needs 0.33 um and fits on the shortest gate.
PAD_LICON_INSET = LI_ENCLOSURE_OF_LICON
assert LICON_SIZE + 2 * max(PAD_LICON_INSET, POLY_ENCLOSURE_OF_LICON) <= MOS_MIN_LENGTH
PAD_MCON_INSET = MET1_ENCLOSURE_OF_MCON_ADJACENT
GATE_COLUMN = BUS_WIDTH
assert GATE_COLUMN <= MOS_MIN_LENGTH


@dataclasses.dataclass(frozen=True)
class Transistor:
    left: str
    gate: str
    right: str
    width: int  # nm
    length: int  # nm


def _plain(net):
    return isinstance(net, str) and net.isascii() and net.isidentifier()


def _row(transistors, ring_net):
    """The transistors as nm, or a LayoutError naming the first thing that can't be drawn."""
    if isinstance(transistors, (str, bytes)) or not isinstance(transistors, (list, tuple)):
        raise LayoutError(f"transistors must be a list of (left, gate, right, width_um, length_um), not {transistors!r}")
    if not transistors:
        raise LayoutError("transistors is empty; give at least one (left, gate, right, width_um, length_um)")
    row = []
    spellings = {}
    for number, entry in enumerate(transistors, 1):
        if not isinstance(entry, (list, tuple)) or len(entry) != 5:
            raise LayoutError(f"transistor {number} must be (left, gate, right, width_um, length_um), not {entry!r}")
        left, gate, right, width_um, length_um = entry
        for net in (left, gate, right):
            if not _plain(net):
                raise LayoutError(f"transistor {number}: net {net!r} is not a plain identifier (letters, digits and _)")
            if spellings.setdefault(net.lower(), net) != net:
                raise LayoutError(f"transistor {number}: nets {spellings[net.lower()]} and {net} differ only in case, "
                                  f"which SPICE reads as one net")
        width, length = nanometres(width_um, f"W of transistor {number}"), nanometres(length_um, f"L of transistor {number}")
        if width < MOS_MIN_WIDTH:
            raise LayoutError(f"transistor {number}: W = {width_um} um is under the {MOS_MIN_WIDTH / 1000} um of diff/tap.2")
        if length < MOS_MIN_LENGTH:
            raise LayoutError(f"transistor {number}: L = {length_um} um is under the {MOS_MIN_LENGTH / 1000} um of hvpoly.13")
        if length > LONGEST:
            raise LayoutError(f"transistor {number}: L = {length_um} um is over the {LONGEST / 1000:g} um that the kit's "
                              f"models cover; draw gates in series")
        if left == gate == right == ring_net:
            raise LayoutError(f"transistor {number} has every terminal on {ring_net}, which lvs drops as a dummy; "
                              f"the row draws its own dummies")
        row.append(Transistor(left, gate, right, width, length))
    return row


def row_name(device, row, stacked):
    """cusp_pmos_row_w0p42_l20p00_n11_stack, for a row of one size."""
    width, length = row[0].width, row[0].length
    return f"cusp_{DEVICES[device].short}_row_w{size_digits(width)}_l{size_digits(length)}_n{len(row)}" + ("_stack" if stacked else "")


def mos_row(device, transistors, name=None):
    """Transistors (left, gate, right, width_um, length_um) side by side in row order, each its own device.

    Neighbours of one W whose facing nets are equal share a strip. A shared strip on a net that is used nowhere
    else is the inner node of a series stack and stays bare. Every other net but the ring's gets an m2 bus and a pin.
    """
    if device not in DEVICES:
        raise LayoutError(f"no transistor {device!r}; draw one of {', '.join(DEVICES)}")
    kind = DEVICES[device]
    ring_net = kind.body
    row = _row(transistors, ring_net)
    if name is not None and not _plain(name):
        raise LayoutError(f"name {name!r} is not a plain identifier")

    # shared strips and series nodes
    uses = collections.Counter(net for transistor in row for net in (transistor.left, transistor.gate, transistor.right))
    shares = [before.width == after.width and before.right == after.left for before, after in zip(row, row[1:])]
    local = {before.right for before, shared in zip(row, shares) if shared and before.right != ring_net and uses[before.right] == 2}
    stacked = len(row) > 1 and all(shared and before.right in local for before, shared in zip(row, shares))
    if name is None:
        if len({(transistor.width, transistor.length) for transistor in row}) > 1:
            raise LayoutError("the transistors differ in W or L, so the row needs a name")
        name = row_name(device, row, stacked)

    order = list(dict.fromkeys(net for transistor in row for net in (transistor.left, transistor.gate, transistor.right)))
    pinned = [net for net in order if net != ring_net and net not in local]
    side_nets = [net for net in pinned if any(net in (transistor.left, transistor.right) for transistor in row)]
    gate_nets = [net for net in pinned if any(net == transistor.gate for transistor in row)]
    spine_nets = [net for net in pinned if net in side_nets and net in gate_nets]

    dummies = [Transistor(ring_net, ring_net, ring_net, end.width, end.length) for end in (row[0], row[-1])]
    groups = [[dummies[0]], [row[0]]]
    for transistor, shared in zip(row[1:], shares):
        if shared:
            groups[-1].append(transistor)
        else:
            groups.append([transistor])
    groups.append([dummies[1]])

    # buses below the row, the first net nearest
    side_bus = {}
    for index, net in enumerate(reversed(side_nets)):
        side_bus[net] = (index * BUS_PITCH, index * BUS_PITCH + BUS_WIDTH)
    base = max((top for _, top in side_bus.values()), default=0)
    widest = max(transistor.width for transistor in row)
    high = base + SOURCE_BUS_GAP + widest
    gate_bus = {}
    for index, net in enumerate(gate_nets):
        bottom = high + GATE_BUS_GAP + index * BUS_PITCH
        gate_bus[net] = (bottom, bottom + BUS_WIDTH)

    # diffusions, strips and gates from left to right, every diffusion hanging from one top edge
    cell = gdstk.Cell(name)
    strips, gates, diffs = [], [], []
    cursor = 0
    for number, group in enumerate(groups):
        if number:
            cursor += MV_DIFF_SPACE
        low = high - group[0].width
        start = cursor
        strips.append((cursor, group[0].left, low))
        cursor += STRIP
        for index, transistor in enumerate(group):
            gates.append((cursor, transistor, low))
            cursor += transistor.length
            if index + 1 == len(group):
                break
            if transistor.right in local:
                cursor += SERIES_STRIP
            else:
                strips.append((cursor, transistor.right, low))
                cursor += STRIP
        strips.append((cursor, group[-1].right, low))
        cursor += STRIP
        diffs.append((start, low, cursor, high))
        add_box(cell, layers.DIFF, diffs[-1])
    row_length = cursor
    to_ring = []

    # contacted strips, m1 down to the bus
    for left, net, low in strips:
        middle = left + STRIP // 2
        cut_column(cell, layers.LICON, middle, low, high, LICON_SIZE, LICON_SPACE, LI_ENCLOSURE_OF_LICON)
        add_box(cell, layers.LI, (middle - LICON_SIZE // 2, low, middle + LICON_SIZE // 2, high))
        cut_column(cell, layers.MCON, middle, low, high, MCON_SIZE, MCON_SPACE, MET1_ENCLOSURE_OF_MCON_ADJACENT)
        if net == ring_net:
            to_ring.append(("down", left, left + STRIP, high))
            continue
        bus = side_bus[net]
        add_box(cell, layers.MET1, (left, bus[0], left + STRIP, high))
        via1(cell, middle, (bus[0] + bus[1]) // 2)

    # gates with their pads, m1 up to the gate bus
    pad_bottom = high + PAD_BOTTOM - MET1_ENCLOSURE_OF_MCON
    pad_top = high + PAD_TOP + MET1_ENCLOSURE_OF_MCON
    for left, transistor, low in gates:
        right = left + transistor.length
        add_box(cell, layers.POLY, (left, low - POLY_PAST_DIFF, right, high + POLY_TOP))
        cut_row(cell, layers.LICON, left + PAD_LICON_INSET, right - PAD_LICON_INSET, high + PAD_BOTTOM, LICON_SIZE, LICON_SPACE)
        add_box(cell, layers.LI, (left, high + PAD_BOTTOM, right, high + PAD_TOP))
        cut_row(cell, layers.MCON, left + PAD_MCON_INSET, right - PAD_MCON_INSET, high + PAD_BOTTOM, MCON_SIZE, MCON_SPACE)
        add_box(cell, layers.MET1, (left, pad_bottom, right, pad_top))
        middle = left + on_grid(transistor.length // 2)
        column = (middle - GATE_COLUMN // 2, middle + GATE_COLUMN // 2)
        if transistor.gate == ring_net:
            to_ring.append(("up", column[0], column[1], pad_bottom))
            continue
        bus = gate_bus[transistor.gate]
        add_box(cell, layers.MET1, (column[0], pad_bottom, column[1], bus[1]))
        via1(cell, middle, (bus[0] + bus[1]) // 2)

    first, last = gates[0][0], gates[-1][0] + gates[-1][1].length
    add_box(cell, layers.NPC, (first + PAD_LICON_INSET - NPC_ENCLOSURE_OF_LICON, high + PAD_BOTTOM - NPC_ENCLOSURE_OF_LICON,
                               last - PAD_LICON_INSET + NPC_ENCLOSURE_OF_LICON, high + PAD_TOP + NPC_ENCLOSURE_OF_LICON))

    # buses, spines on the left for a net with a bus on each side, and a pin on each net's lowest bus
    pins = []
    spine_left = {}
    for index, net in enumerate(spine_nets):
        right = -SPINE_GAP - index * BUS_PITCH
        spine_left[net] = right - BUS_WIDTH
        add_box(cell, layers.MET1, (right - BUS_WIDTH, side_bus[net][0], right, gate_bus[net][1]))
    for net in pinned:
        spans = [bus[net] for bus in (side_bus, gate_bus) if net in bus]
        left = spine_left.get(net, 0)
        for bottom, top in spans:
            add_box(cell, layers.MET2, (left, bottom, row_length, top))
            if net in spine_left:
                via1(cell, left + BUS_WIDTH // 2, (bottom + top) // 2)
        lowest = min(spans)
        pins.append(add_pin(cell, net, layers.MET2, (left, lowest[0], row_length, lowest[1])))

    # implants and markers over the whole row, so that diffusions of unequal W leave no notch between them
    span = (0, high - widest, row_length, high)
    add_box(cell, kind.implant, grown(span, IMPLANT_ENCLOSURE_OF_DIFF))
    if device == "nfet":
        add_box(cell, layers.HVNTM, grown(span, HVNTM_ENCLOSURE_OF_DIFF))

    # ring and well, then the m1 of every terminal on the ring's net out to the ring
    (left, bottom), (right, top) = cell.bounding_box()
    content = tuple(round(value * 1000) for value in (left, bottom, right, top))
    ring = guard_ring.add_ring(cell, kind.ring, content, thick_oxide=True)
    if device == "pfet":
        add_box(cell, layers.NWELL, grown(ring.centre, guard_ring.nwell_band(True) // 2))
    for way, left, right, edge in to_ring:
        add_box(cell, layers.MET1, (left, ring.centre[1], right, edge) if way == "down" else (left, edge, right, ring.centre[3]))
    pins.append(ring.pin)

    lines = [f"* {name}: generated by cusplib.primitives.mos_row", f".subckt {name} {' '.join(pinned + [ring_net])}"]
    for number, transistor in enumerate(row, 1):
        lines.append(_line(f"x{number}", transistor, ring_net, kind.model))
    for number, transistor in enumerate(dummies, 1):
        lines.append(_line(f"xdummy{number}", transistor, ring_net, kind.model))
    spice = "\n".join(lines + [f".ends {name}", ""])
    return Cell(name, cell, pins, spice, check)


def _line(instance, transistor, body, model):
    return (f"{instance} {transistor.right} {transistor.gate} {transistor.left} {body} {model} "
            f"w={transistor.width / 1000:g} l={transistor.length / 1000:g}")


# Layout check

@dataclasses.dataclass(frozen=True)
class Listed:
    instance: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int


@dataclasses.dataclass(frozen=True)
class Netlist:
    ports: tuple
    transistors: tuple


def read_netlist(path, name):
    """The named subcircuit's ports and transistors with W and L in nm, and the problems found; None in place of
    the netlist when there are problems."""
    path = Path(path)
    text, problems = netlist_text(path)
    if problems:
        return None, problems
    ports, transistors, inside = (), [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif words[0].lower() == ".ends" and inside:
            if not transistors and not problems:
                problems.append(f"{path}: subcircuit {name} holds no transistor")
            return (None if problems else Netlist(ports, tuple(transistors))), problems
        elif inside:
            listed = _listed(words)
            if listed is None:
                problems.append(f"{path}:{number}: not a transistor of this row: {line.strip()}")
            else:
                transistors.append(listed)
    return None, problems + [f"{path}: no complete subcircuit {name}"]


def _listed(words):
    if words[0][0].lower() != "x" or len(words) != 8 or words[5] not in MODELS:
        return None
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if sorted(sizes) != ["l", "w"]:
        return None
    try:
        width, length = (round(float(sizes[key]) * 1000) for key in ("w", "l"))
    except (ValueError, OverflowError):
        return None
    return Listed(*words[:6], width, length)


def check(gds_path, name):
    """Problems of a built row, its ring and dummies, or an empty list. The netlist is read from the spice folder
    next to the gds folder."""
    cell, problems = load(gds_path, name)
    if problems:
        return problems
    netlist, problems = read_netlist(Path(gds_path).parent.parent / "spice" / f"{name}.spice", name)
    if problems:
        return problems
    kinds = {MODELS[transistor.model] for transistor in netlist.transistors}
    if len(kinds) > 1:
        return [f"{name}: the netlist mixes {' and '.join(sorted(kinds))} in one row"]
    kind = DEVICES[kinds.pop()]
    return guard_ring.check_layout(cell, name, kind.ring) + check_row(cell, name, netlist, kind.body)


@dataclasses.dataclass(frozen=True)
class Member:
    """One gate of either view, with the keys of the nets on its two sides."""
    gate: str
    width: int
    length: int
    sides: tuple
    where: str


def _size(width, length):
    return f"{width / 1000:g} x {length / 1000:g}"


def describe(key, ring_net):
    end, steps, other = key
    if len(steps) == 1:
        gate, width, length = steps[0]
        if end == other == gate == ring_net:
            return f"dummy on {ring_net}, {_size(width, length)}"
        sides = f"with {end} on both sides" if end == other else f"between {end} and {other}"
        return f"gate {gate} {sides}, {_size(width, length)}"
    runs = []
    for step in steps:
        if runs and runs[-1][0] == step:
            runs[-1][1] += 1
        else:
            runs.append([step, 1])
    gates = ", ".join(f"{gate} {_size(width, length)}" + (f" ({count} times)" if count > 1 else "")
                      for (gate, width, length), count in runs)
    return f"{len(steps)} gates in series between {end} and {other}: {gates}"


def chains(members, local, names):
    """The key of the chain that holds each member, and the series nodes or members that form no chain.

    A key is (end net, ((gate, W, L), ...), end net), read from whichever end gives the smaller tuple, so that a
    chain has one key in either direction. Every local net must join exactly two sides of two members. The
    problems are (what, net, member indices) for a local net, and ("loop", None, indices) for members in a loop.
    """
    users = collections.defaultdict(list)
    for index, member in enumerate(members):
        for side in member.sides:
            if side in local:
                users[side].append(index)
    problems = [("ends" if len(found) == 1 else "joins" if len(found) > 2 else "shorts", net, found)
                for net, found in users.items() if len(found) != 2 or found[0] == found[1]]
    if problems:
        return [], problems

    owner = [None] * len(members)
    keys = []
    for start, member in enumerate(members):
        if owner[start] is not None or all(side in local for side in member.sides):
            continue
        index = start
        entry = first = next(side for side in member.sides if side not in local)
        path, steps = [], []
        while True:
            path.append(index)
            current = members[index]
            steps.append((current.gate, current.width, current.length))
            exit_side = current.sides[1] if current.sides[0] == entry else current.sides[0]
            if exit_side not in local:
                break
            index = next(other for other in users[exit_side] if other != index)
            entry = exit_side
        forward = (names(first), tuple(steps), names(exit_side))
        key = min(forward, (forward[2], tuple(reversed(steps)), forward[0]))
        for index in path:
            owner[index] = len(keys)
        keys.append(key)
    looped = [index for index, found in enumerate(owner) if found is None]
    if looped:
        return [], [("loop", None, looped)]
    return [keys[found] for found in owner], []


def _netlist_keys(name, netlist):
    """The chain key of every transistor of the netlist, and the problems of its local nets."""
    uses = collections.defaultdict(list)
    for transistor in netlist.transistors:
        for role in ("drain", "gate", "source", "body"):
            uses[getattr(transistor, role)].append((transistor.instance, role))
    local = {net for net in uses if net not in netlist.ports}
    problems = [f"{name}: the netlist's local net {net} is the {role} of {instance}, where a series node is only a "
                f"source or drain" for net in sorted(local) for instance, role in uses[net] if role in ("gate", "body")]
    if problems:
        return [], problems
    members = [Member(transistor.gate, transistor.width, transistor.length, (transistor.source, transistor.drain), transistor.instance)
               for transistor in netlist.transistors]
    keys, found = chains(members, local, lambda net: net)
    for what, net, indices in found:
        instances = ", ".join(members[index].where for index in indices)
        problems.append({
            "ends": f"{name}: the netlist's local net {net} ends at {instances}, so the series node is open",
            "joins": f"{name}: the netlist's local net {net} joins {instances}, where a series node joins two transistors",
            "shorts": f"{name}: the netlist's local net {net} is both source and drain of {instances}",
            "loop": f"{name}: the netlist's transistors {instances} form a loop with no end on a port",
        }[what])
    return keys, problems


def _drawn_members(cell, name):
    """Every drawn gate, left to right, with its gate net, W, L and the nets on its two sides; an unnamed side is
    ("unnamed", its net key)."""
    nets = Nets(cell)
    shapes = merged(gdstk.boolean(polygons(cell, layers.DIFF), polygons(cell, layers.POLY), "and", precision=1e-3))
    members, problems = [], []
    for polygon in sorted((piece for piece in shapes if piece.area() > 1e-7), key=bounds):
        box = bounds(polygon)
        where = f"the gate at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f})"
        if abs(polygon.area() * 1e6 - (box[2] - box[0]) * (box[3] - box[1])) > 1:
            problems.append(f"{name}: {where} is not a rectangle")
        middle = (box[1] + box[3]) / 2000
        gate = nets.name(nets.piece_at("poly", ((box[0] + box[2]) / 2000, middle)))
        if gate is None:
            problems.append(f"{name}: {where} is on no named net")
        sides = []
        for x, end in ((box[0] - GRID, "left"), (box[2] + GRID, "right")):
            piece = nets.piece_at("sd", (x / 1000, middle))
            if piece is None:
                problems.append(f"{name}: {where} has no diffusion on its {end}")
            sides.append(nets.name(piece) or ("unnamed", nets.net(piece)))
        members.append(Member(gate, box[3] - box[1], box[2] - box[0], tuple(sides), where))
    return members, problems


def check_row(cell, name, netlist, ring_net):
    """A dummy on the ring's net at each end of the row, and every transistor of the netlist drawn with its gate,
    its two sides (series nodes included), W and L."""
    problems = [f"{name}: {transistor.instance} has its body on {transistor.body}, where the row's ring is on {ring_net}"
                for transistor in netlist.transistors if transistor.body != ring_net]
    if problems:
        return problems
    listed, problems = _netlist_keys(name, netlist)
    if problems:
        return problems
    members, problems = _drawn_members(cell, name)
    if not members:
        return [f"{name}: no gate drawn"]
    if problems:
        return problems

    # An unnamed strip is a series node, and must lie between exactly two gates.
    local = {side for member in members for side in member.sides if isinstance(side, tuple)}
    drawn, found = chains(members, local, lambda net: net)
    for what, _, indices in found:
        places = ", ".join(members[index].where for index in indices)
        problems.append({
            "ends": f"{name}: an unnamed strip ends at {places}, where a series node joins two gates",
            "joins": f"{name}: an unnamed strip joins {places}, where a series node joins two gates",
            "shorts": f"{name}: an unnamed strip lies on both sides of {places}",
            "loop": f"{name}: {places} form a loop of unnamed strips",
        }[what])
    if problems:
        return problems

    # a dummy at each end
    for index, end in ((0, "left"), (-1, "right")):
        member = members[index]
        if not (member.gate == ring_net and member.sides == (ring_net, ring_net)):
            what = ("one of " if len(drawn[index][1]) > 1 else "") + describe(drawn[index], ring_net)
            problems.append(f"{name}: no dummy tied to {ring_net} at the {end} end of the row: {member.where} is {what}")

    # every transistor of the netlist, by the chain it is in
    wanted, built = collections.Counter(listed), collections.Counter(drawn)
    for key in sorted(set(wanted) | set(built), key=lambda key: describe(key, ring_net)):
        have, want = built[key] // len(key[1]), wanted[key] // len(key[1])
        if have != want:
            problems.append(f"{name}: {describe(key, ring_net)}: {have} drawn, where the netlist has {want}")
    return problems
