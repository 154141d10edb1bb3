"""The reference's layout, placed and wired from its circuit description: python -m cusplib.supervisor.layout [FOLDER]."""

import re
import sys
from pathlib import Path

import gdstk

from .. import layers, library
from ..cell import Cell, LayoutError, on_grid
from ..primitives.mos_row import mos_row
from . import circuit, netlist, wiring
from .circuit import SizesError

GAP = 3000  # between cells; n-wells on different nets under hvi need 2 um (nwell.8)
POWER_WIDTH = 1000

# The bias bank: every unit of the six branches (xmp...) and the lockout's tail copy (xlt...), in one row
BANK = ("cusp_pmos_row_reference_bank", ("xmp", "xlt"))

# Loose transistors of the reference in rows: (cell name, device, instances from left to right). An instance
# written as "-name" is drawn with its drain on the left.
ROWS = [
    ("cusp_pmos_row_reference_bias", "pfet", ["xtlim", "xllim*", "xlref", "xinvp"]),
    ("cusp_pmos_row_reference_lockout", "pfet", ["xlr*"]),
    ("cusp_nmos_row_reference", "nfet", ["xmn", "xsense", "xkick", "xinvn", "-xclear"]),
]

# The start-up stack is the library's stack cell, with its pins on these nets
STACK = ("xsu*", "xsu1", {"vdd": "vdda", "g": "vss", "d": "st"})

# Bands from the bottom up, each a list of columns from left to right. A column is one instance or row, or a tuple
# of them stacked from the bottom up. The rows on pbias sit together, so that its wiring stays short.
BANDS = [
    ["xsu1"],
    ["xload", "xlsense"],
    [("cusp_nmos_row_reference", "cusp_pmos_row_reference_bank", "cusp_pmos_row_reference_bias"), "xpair",
     "cusp_pmos_row_reference_lockout", "xcomp1", "xcomp2"],
    ["xr1", "xr2b", "xq", "xr2a", "xkickcap", "xcomp3", "xcomp4", "xcomp5"],
]


def _columns(entry, names):
    """A band's entry as columns of names: a tuple is one column stacked from the bottom up, and a name or pattern
    gives a column for each instance that it matches."""
    if isinstance(entry, tuple):
        return [_expand(list(entry), names)]
    return [[name] for name in _expand([entry], names)]


def _expand(patterns, names):
    found = []
    for pattern in patterns:
        flipped = pattern.startswith("-")
        pattern = pattern.lstrip("-")
        matched = [name for name in names if re.fullmatch(pattern.replace("*", r"\d+"), name)] if "*" in pattern else [pattern]
        if not matched or any(name not in names for name in matched):
            raise LayoutError(f"the floorplan names {pattern}, which the circuit does not hold")
        found += [("-" if flipped else "") + name for name in matched]
    return found


def spread(counts):
    """Keys of counts, each repeated by its count and spread evenly along one sequence (the one lagging most first,
    ties to the larger count and then to the earlier key)."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = {key: index for index, key in enumerate(counts)}
    sequence = []
    for position in range(1, total + 1):
        key = max(counts, key=lambda key: (counts[key] * position / total - placed[key], counts[key], -order[key]))
        placed[key] += 1
        sequence.append(key)
    return sequence


def _bank_members(prefixes, instances):
    """The bank's units in spread order, every second one drawn with its drain on the left, so that each pair shares
    its source strip on vdda."""
    units = [name for name in instances if re.fullmatch(rf"({'|'.join(prefixes)})[a-z]*\d+", name)]
    if not units:
        raise LayoutError(f"the circuit holds no unit of the bank ({', '.join(prefixes)})")
    by_drain = {}
    for name in units:
        by_drain.setdefault(instances[name].nets[0], []).append(name)
    sizes = {(instances[name].width, instances[name].length, instances[name].nets[1:]) for name in units}
    if len(sizes) != 1:
        raise LayoutError(f"the bank's units differ in size, gate or source: {sorted(sizes)}")
    members = [by_drain[drain].pop(0) for drain in spread({drain: len(names) for drain, names in by_drain.items()})]
    return [("-" if index % 2 == 0 else "") + name for index, name in enumerate(members)]


def _row_cell(name, device, members, instances):
    """A mos_row of circuit instances, and each of its pins' block net. The body is the ring's net. With no name
    the row takes the primitive's own, which it has only when every device is of one size."""
    ring = "vss" if device == "nfet" else "vdd"
    bodies = {instances[member.lstrip("-")].nets[3] for member in members}
    if len(bodies) != 1:
        raise LayoutError(f"{name}: its devices sit on bodies {sorted(bodies)}, where a row has one ring")
    body = bodies.pop()
    local = {body: ring}
    transistors = []
    for member in members:
        instance = instances[member.lstrip("-")]
        model = circuit.NFET if device == "nfet" else circuit.PFET
        if instance.model != model:
            raise LayoutError(f"{name}: {instance.name} is not a {device}")
        drain, gate, source, _ = (local.get(net, net) for net in instance.nets)
        left, right = (drain, source) if member.startswith("-") else (source, drain)
        transistors.append((left, gate, right, instance.width, instance.length))
    cell = mos_row(device, transistors, name=name)
    return cell, {pin.name: body if pin.name == ring else pin.name for pin in cell.pins}


def reference_layout(sizes):
    top = circuit.reference(sizes)
    instances = {instance.name: instance for instance in top.instances}
    placed = {}  # name to (cell, pin nets)
    drawn = set()
    for name, device, patterns in ROWS:
        members = _expand(patterns, list(instances))
        placed[name] = _row_cell(name, device, members, instances)
        drawn |= {member.lstrip("-") for member in members}
    name, patterns = BANK
    members = _bank_members(patterns, instances)
    placed[name] = _row_cell(name, "pfet", members, instances)
    drawn |= {member.lstrip("-") for member in members}
    stack, place_as, pins = STACK
    members = _expand([stack], list(instances))
    generic, nets = _row_cell(None, "pfet", members, instances)
    library_stack = mos_row(**library.PMOS_STACK)
    if (generic.name, _devices(generic), sorted(nets.values())) != (library_stack.name, _devices(library_stack), sorted(pins.values())):
        raise LayoutError(f"the start-up stack {', '.join(members)} is not the library's {library_stack.name} on {sorted(pins.values())}")
    placed[place_as] = (library_stack, pins)
    drawn |= set(members)
    for instance in top.instances:
        if instance.cell is None:
            continue
        ports = re.search(rf"^\.subckt {re.escape(instance.cell.name)} (.*)$", instance.cell.spice, re.M).group(1).split()
        placed[instance.name] = (instance.cell, dict(zip(ports, instance.nets)))
        drawn.add(instance.name)
    missing = [instance.name for instance in top.instances if instance.name not in drawn]
    if missing:
        raise LayoutError(f"the floorplan places no cell for {', '.join(missing)}")

    columns = [[column for entry in band for column in _columns(entry, list(placed))] for band in BANDS]
    banded = [name for band in columns for column in band for name in column]
    unplaced = [name for name in placed if name not in banded]
    if unplaced or len(banded) != len(set(banded)):
        twice = sorted({name for name in banded if banded.count(name) > 1})
        raise LayoutError(f"the floorplan's bands {'leave out ' + ', '.join(unplaced) if unplaced else 'place ' + ', '.join(twice) + ' twice'}")

    cell = gdstk.Cell(top.name)
    landings, y = [], 0
    placements = []
    for band in columns:
        tall = [sum(_size(placed[name][0])[1] for name in column) + GAP * (len(column) - 1) for column in band]
        height = max(tall)
        x = 0
        for column, column_height in zip(band, tall):
            wide = max(_size(placed[name][0])[0] for name in column)
            bottom_of = y + on_grid((height - column_height) // 2)
            for name in column:
                sub, nets = placed[name]
                (left, bottom), _ = sub.gds.bounding_box()
                width, sub_height = _size(sub)
                origin = (x - round(left * 1000), bottom_of - round(bottom * 1000))
                wiring.place(cell, sub, origin)
                landings += wiring.landings(sub, origin, nets, name)
                placements.append((name, sub))
                bottom_of += sub_height + GAP
            x += wide + GAP
        y += height + GAP

    # Each net's track lies at the mean height of its pins, and the supplies are wider.
    wanted = {}
    for net in dict.fromkeys(landing.net for landing in landings):
        heights = [(landing.box[1] + landing.box[3]) // 2 for landing in landings if landing.net == net]
        wanted[net] = sum(heights) // len(heights)
    router = wiring.Router(landings, wiring.blocked(cell, layers.MET2), widths={"vdda": POWER_WIDTH, "vss": POWER_WIDTH})
    router.route(wanted)
    pins = router.draw(cell, top.ports)
    unrouted = [net for net in top.ports if net not in router.tracks]
    if unrouted:
        raise LayoutError(f"ports {', '.join(unrouted)} reach no pin")

    return Cell(top.name, cell, pins, netlist.reference_netlist(sizes), check), placements


def area_table(block, placements):
    """Rows of (placed cell, count, um2 each) and the block's own area, for the floorplan's overhead."""
    counts, areas = {}, {}
    for _, sub in placements:
        counts[sub.name] = counts.get(sub.name, 0) + 1
        width, height = _size(sub)
        areas[sub.name] = width * height / 1e6
    width, height = _size(block)
    return [(name, counts[name], areas[name]) for name in counts], width * height / 1e6


def _devices(cell):
    """Sizes of a row's transistors in order, with the dummies."""
    return re.findall(r" (w=\S+ l=\S+)$", cell.spice, re.M)


def _size(cell):
    (left, bottom), (right, top) = cell.gds.bounding_box()
    return round((right - left) * 1000), round((top - bottom) * 1000)


# The primitive of each placed cell, by the prefix of its name
KINDS = [(r"cusp_[np]mos_row_", "mos_row"), (r"cusp_[np]mos_(pair|mirror|array)_", "mos_array"), (r"cusp_[np]cap_", "mos_capacitor"),
         (r"cusp_pnp_", "pnp"), (r"cusp_rstring_", "resistor_string"), (r"cusp_res_hpo_", "poly_resistor")]


def check(gds_path, name):
    """Every placed primitive passes its own check, read from the block's GDS."""
    from ..check import CHECKS
    if not Path(gds_path).is_file():
        return [f"{gds_path}: no such GDS"]
    try:
        built = gdstk.read_gds(gds_path)
    except Exception as error:  # gdstk raises several types on a damaged file
        return [f"{gds_path}: not a readable GDS ({error})"]
    names = [sub.name for sub in built.cells]
    if name not in names:
        return [f"{gds_path}: no cell {name}"]
    problems = []
    for sub in names:
        if sub == name:
            continue
        kind = next((kind for pattern, kind in KINDS if re.match(pattern, sub)), None)
        if kind is None:
            problems.append(f"{name}: no layout check for the placed cell {sub}")
            continue
        problems += CHECKS[kind](gds_path, sub)
    return problems


def main(argv):
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python -m cusplib.supervisor.layout [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else "build")
    try:
        reference, placements = reference_layout(circuit.load_sizes())
    except (SizesError, LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for _, sub in placements:
        sub.write_spice(folder / "spice" / f"{sub.name}.spice")
    reference.write_gds(folder / "gds" / f"{reference.name}.gds")
    print(f"{reference.name}: {folder}/gds/{reference.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
