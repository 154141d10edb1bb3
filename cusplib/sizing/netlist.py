"""The supervisor's netlist in the study's form: the sizes that the study moves are .param values, so that a worker
can change them with alterparam and reset, and every other size is written as in the signed-off netlist."""

import ast
import hashlib
import re
from collections import Counter

from . import SizingError
from .space import SIZES, WIRE_F
from ..supervisor import netlist as writer

KIT = "sky130_fd_pr__"

PARAMETERS = {name: SIZES[name] for name in ("pair_w", "pair_l", "load_w", "load_l", "bias_core",
                                             "bias_comparator", "bias_delay", "bias_output")}
BIAS = ("core", "comparator", "delay", "output")
TOPS = {"cusp_reference": {}, "cusp_reference_vos": {"offset": True}, "cusp_reference_loop": {"loop": True}}


def values(sizes):
    """The study's parameters at these sizes."""
    found = {}
    for name, dotted in PARAMETERS.items():
        value = writer._get(sizes, dotted)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizingError(f"{dotted} must be a positive number for the study, not {value!r}")
        found[name] = value
    return found


def plain_netlist(sizes):
    """Every cell a study deck may instantiate, as the signed-off writer prints them."""
    reference = writer.reference_cells(sizes)
    own = writer.supervisor_cells(sizes)
    cells = list(reference.values()) + list(own.values())
    bodies = {cell.name: cell.spice for cell in cells}
    text = "".join(bodies[name] + "\n" for name in dict.fromkeys(cell.name for cell in cells))
    for name, form in TOPS.items():
        text += writer.reference_subckt(sizes, reference, name, **form) + "\n"
    return text + "\n".join(writer.supervisor_subckt(sizes, own, form) for form in writer.FORMS)


def structure(text):
    """A key of the study form's circuit without its .param lines, so that candidates that differ only in the
    parameters share one load of each deck."""
    body = [line for line in text.splitlines() if not line.lower().startswith((".param", "*"))]
    return hashlib.sha1("\n".join(body).encode()).hexdigest()[:12]


def with_allowance(text, wire_f):
    """Every top form of the netlist with its wiring allowance, and the .param line that sets it."""
    for name in TOPS:
        text = _allowance(text, name, own_ports=False)
    for form in writer.FORMS.values():
        text = _allowance(text, form[0], own_ports=True)
    return f".param wire_c={wire_f:g}\n" + text


SUPPLIES = {"vdda", "vss"}


def _allowance(text, name, own_ports):
    """A subcircuit with a capacitor of wire_c to ground on each of its nets but the supplies; with own_ports False
    its ports are left to the block that instantiates it."""
    match = _block(text, name)
    lines = match.group(0).splitlines()
    ports = lines[0].split()[2:]
    ground = next((port for port in ports if port.lower() == "vss"), None)
    if ground is None:
        raise SizingError(f"{name} has no vss port")
    nets = []
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            nets += [word for word in words[1:] if "=" not in word][:-1]
    skip = SUPPLIES | ({port.lower() for port in ports} if not own_ports else set())
    nets = [net for net in dict.fromkeys(nets) if net.lower() not in skip]
    wires = [f"cwire_{net} {net} {ground} {{wire_c}}" for net in nets]
    body = "\n".join(lines[:-1] + wires + lines[-1:]) + "\n"
    return text[:match.start()] + body + text[match.end():]


def _block(text, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\n", text, flags=re.M | re.S)
    if not match:
        raise SizingError(f"the netlist has no subcircuit {name}")
    return match


def _sized(text, name, width, length, new_name, params):
    """A primitive's subcircuit with its W and L as parameters, under a name that no longer carries them."""
    match = _block(text, name)
    old = f" w={width:g} l={length:g}"
    body = match.group(0)
    if old not in body:
        raise SizingError(f"{name}: no device of w={width:g} l={length:g}")
    body = body.replace(old, f" w={{{params[0]}}} l={{{params[1]}}}")
    text = text[:match.start()] + body + text[match.end():]
    return re.sub(rf"\b{re.escape(name)}\b", new_name, text)


def study_netlist(sizes, wire_f=WIRE_F):
    """The study's form of every cell, with a .param line holding the point that it equals, and the wiring allowance
    of wire_f farad on every net outside the primitive cells."""
    point = values(sizes)
    cells = writer.reference_cells(sizes)
    names = {role: cells[role].name for role in ("pair", "load", "lockout_load")}
    if names["load"] == names["lockout_load"]:
        raise SizingError("the load and the lockout's mirror are one cell, so the load can't move on its own")
    text = plain_netlist(sizes)
    amplifier = "reference.amplifier."
    pair = (writer._um(sizes, amplifier + "pair.width"), writer._um(sizes, amplifier + "pair.length"))
    load = (writer._um(sizes, amplifier + "load.width"), writer._um(sizes, amplifier + "load.length"))
    text = _sized(text, names["pair"], *pair, "cusp_study_pair", ("pair_w", "pair_l"))
    text = _sized(text, names["load"], *load, "cusp_study_load", ("load_w", "load_l"))

    # lockout pair copies
    copy = f" w={pair[0]:g} l={pair[1]:g}"
    text, found = re.subn(rf"^(xlr\d+ .*){re.escape(copy)}$", r"\1 w={pair_w} l={pair_l}", text, flags=re.M)
    if not found:
        raise SizingError("the lockout has no copy of the pair")

    # The compensation keeps its cell instances, so its count changes the structure. As one kit device with m, it
    # made the whole block's operating point fail at sf 27 C where the written-out fingers solved at once.

    # bias branches: one device each, repeated by m
    for branch in BIAS:
        lines = re.findall(rf"^xmp{branch}\d+ .*$", text, flags=re.M)
        if not lines:
            raise SizingError(f"reference.bias.{branch} must be 1 or more for the study")
        first = re.sub(rf"^xmp{branch}\d+ ", f"xmp{branch} ", lines[0])
        text = re.sub(rf"^xmp{branch}1 .*$", first + f" m={{bias_{branch}}}", text, flags=re.M)
        text = re.sub(rf"^xmp{branch}\d+ .*\n", "", text, flags=re.M)

    parameters = " ".join(f"{name}={value:g}" for name, value in point.items())
    return (f"* study form of cusp_supervisor, written by cusplib.sizing.netlist\n.param {parameters}\n"
            + with_allowance(text, wire_f))


def _evaluate(token, params, where):
    token = token.strip()
    if token.startswith("{") and token.endswith("}"):
        token = token[1:-1]
    try:
        tree = ast.parse(token, mode="eval")
    except SyntaxError:
        raise SizingError(f"{where}: can't read {token!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Add, ast.Sub, ast.Mult,
               ast.Div, ast.USub)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise SizingError(f"{where}: can't evaluate {token!r}")
        if isinstance(node, ast.Name) and node.id not in params:
            raise SizingError(f"{where}: no parameter {node.id}")
    return float(eval(compile(tree, where, "eval"), {"__builtins__": {}}, dict(params)))


def devices(text, top, params=None):
    """The kit devices under top, flattened: (model, nets, w, l) with their multiplicity. Capacitor elements (the
    wiring allowance) are left out."""
    params = dict(params or {})
    subckts, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".param":
            for item in words[1:]:
                name, _, value = item.partition("=")
                params.setdefault(name, _evaluate(value, params, f"line {number}"))
        elif head == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("c"):
            # the wiring allowance's capacitors are not kit devices
            current["lines"].append((number, words))
    if top not in subckts:
        raise SizingError(f"no subcircuit {top}")
    found = Counter()

    def expand(name, nets, path, multiple):
        cell = subckts[name]
        local = dict(zip(cell["ports"], nets))
        for number, words in cell["lines"]:
            keys = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, terminals = plain[-1], plain[:-1]
            mapped = tuple(local.get(net, f"{path}{net}") for net in terminals)
            count = multiple * _evaluate(keys.pop("m", "1"), params, f"line {number}")
            if model.startswith(KIT):
                size = tuple(_evaluate(keys.get(key, "0"), params, f"line {number}") for key in ("w", "l"))
                found[(model, mapped, *size)] += count
            elif model in subckts:
                expand(model, mapped, f"{path}{words[0]}.", count)
            else:
                raise SizingError(f"line {number}: no subcircuit {model}")

    expand(top, subckts[top]["ports"], "", 1)
    return found
