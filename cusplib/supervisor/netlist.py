"""Writes the supervisor's subcircuits from design/supervisor_sizes.toml: python -m cusplib.supervisor.netlist [FOLDER]."""

import sys
import tomllib
from pathlib import Path

from ..cell import LayoutError
from ..primitives.mos_array import mos_array
from ..primitives.mos_capacitor import mos_capacitor
from ..primitives.pnp import pnp
from ..primitives.resistor_string import resistor_string

SIZES = Path(__file__).resolve().parents[2] / "design" / "supervisor_sizes.toml"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

PORTS = "vdda vss vref ib_comp ib_delay ib_out supply_ok"
SUPERVISOR_PORTS = "VDDA VSS rst_n"


class SizesError(ValueError):
    """A sizes file that can't be read or lacks a size."""


def load_sizes(path=SIZES):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read the sizes ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML ({error})") from None


def _get(sizes, dotted):
    value = sizes
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise SizesError(f"sizes have no {dotted}")
        value = value[key]
    return value


def _count(sizes, dotted, least=1):
    value = _get(sizes, dotted)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizesError(f"{dotted} must be a whole number of {least} or more, not {value!r}")
    return value


def _um(sizes, dotted):
    value = _get(sizes, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizesError(f"{dotted} must be a positive size in um, not {value!r}")
    return float(value)


def _mos(name, drain, gate, source, body, model, width, length):
    return f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}"


def _mirror(sizes, dotted):
    """An NMOS mirror with its diode on A, its gates drawn as `series` fingers in series."""
    return mos_array("nfet", _um(sizes, dotted + ".width"), _um(sizes, dotted + ".length"), tuple(_get(sizes, dotted + ".rows")),
                     diode="A", series=_count(sizes, dotted + ".series"))


def reference_cells(sizes):
    """The primitive cells that cusp_reference instantiates, by role."""
    core = "reference.core."
    width, length = _um(sizes, core + "resistor_width"), _um(sizes, core + "resistor_length")
    r1, r2 = _count(sizes, core + "r1_segments"), _count(sizes, core + "r2_segments")
    tap = _count(sizes, "reference.lockout.r2_tap")
    if tap >= r2:
        raise SizesError(f"reference.lockout.r2_tap = {tap} must lie inside R2's {r2} segments")
    amplifier = "reference.amplifier."
    compensation = amplifier + "compensation."
    kick = "reference.startup.capacitor."
    return {
        "pnp": pnp(side=_count(sizes, core + "pnp_side")),
        "r2a": resistor_string(r2, width_um=width, length_um=length, taps=(0, tap, r2)),
        "r2b": resistor_string(r2, width_um=width, length_um=length),
        "r1": resistor_string(r1, width_um=width, length_um=length),
        "pair": mos_array("pfet", _um(sizes, amplifier + "pair.width"), _um(sizes, amplifier + "pair.length"), tuple(_get(sizes, amplifier + "pair.rows"))),
        "load": _mirror(sizes, amplifier + "load"),
        "lockout_load": _mirror(sizes, "reference.lockout.load"),
        "compensation": mos_capacitor("nfet", _um(sizes, compensation + "area"), _um(sizes, compensation + "width"), _um(sizes, compensation + "length")),
        "kick": mos_capacitor("pfet", _um(sizes, kick + "area"), _um(sizes, kick + "width"), _um(sizes, kick + "length")),
    }


def reference_subckt(sizes, cells, name="cusp_reference", offset=False, loop=False):
    """cusp_reference. With offset=True the pair's input on nb is brought out as nbx, so that a study deck can put an
    offset source between nb and nbx, and with loop=True the second stage's gate is brought out as ampx, so that a
    study deck can break the loop there."""
    bias, startup, lockout = "reference.bias.", "reference.startup.", "reference.lockout."
    unit = (_um(sizes, bias + "unit.width"), _um(sizes, bias + "unit.length"))
    second = (_um(sizes, "reference.amplifier.second_stage.width"), _um(sizes, "reference.amplifier.second_stage.length"))
    limiter = (_um(sizes, bias + "tail_limiter.width"), _um(sizes, bias + "tail_limiter.length"))
    ports = PORTS + (" nb nbx" if offset else "") + (" amp ampx" if loop else "")
    lines = [f".subckt {name} {ports}"]

    lines += ["* core",
              f"xq qa qb vss vss {cells['pnp'].name}",
              f"xr2a qa ltap vref vss {cells['r2a'].name}",
              f"xr2b nb vref vss {cells['r2b'].name}",
              f"xr1 qb nb vss {cells['r1'].name}"]

    # The pair's well is its tail, so that the gate-to-well capacitance of 1000 um2 per side doesn't couple VDDA
    # steps into the emitters.
    gate_b = "nbx" if offset else "nb"
    lines += ["* amplifier",
              f"xpair la amp qa {gate_b} tail tail {cells['pair'].name}",
              f"xload la amp vss vss {cells['load'].name}"]
    lines += [f"xcomp{index + 1} amp vss {cells['compensation'].name}"
              for index in range(_count(sizes, "reference.amplifier.compensation.count"))]
    lines.append(_mos("xmn", "pbias", "ampx" if loop else "amp", "vss", "vss", NFET, *second))

    # Bias bank. The tail limiter caps the tail current, so that a large core current can't push the pair into
    # triode and hold the loop in a second, high-current state.
    lines.append("* bias bank")
    branches = [("diode", "pbias"), ("core", "vref"), ("tail", "tsrc"), ("comparator", "ib_comp"), ("delay", "ib_delay"), ("output", "ib_out")]
    for branch, drain in branches:
        least = 0 if branch in ("comparator", "delay", "output") else 1
        for index in range(_count(sizes, bias + branch, least)):
            lines.append(_mos(f"xmp{branch}{index + 1}", drain, "pbias", "vdda", "vdda", PFET, *unit))
    lines.append(_mos("xtlim", "tail", "vss", "tsrc", "vdda", PFET, *limiter))

    # Start-up
    lines.append("* start-up")
    stack = _count(sizes, startup + "stack.count")
    stack_size = (_um(sizes, startup + "stack.width"), _um(sizes, startup + "stack.length"))
    for index in range(stack):
        top = "vdda" if index == 0 else f"su{index}"
        bottom = "st" if index == stack - 1 else f"su{index + 1}"
        lines.append(_mos(f"xsu{index + 1}", bottom, "vss", top, "vdda", PFET, *stack_size))
    lines.append(f"xkickcap st vdda {cells['kick'].name}")
    lines.append(_mos("xsense", "st", "vref", "vss", "vss", NFET, _um(sizes, startup + "sense.width"), _um(sizes, startup + "sense.length")))
    lines.append(_mos("xkick", "vdda", "st", "amp", "vss", NFET, _um(sizes, startup + "kick.width"), _um(sizes, startup + "kick.length")))

    # Lockout: tail copy, limiter copy in series (one per unit, so each carries the tail's drop), pair copy
    lines.append("* lockout")
    tail_units = _count(sizes, lockout + "tail")
    for index in range(tail_units):
        lines.append(_mos(f"xlt{index + 1}", "lsrc", "pbias", "vdda", "vdda", PFET, *unit))
    copies, left = divmod(_count(sizes, bias + "tail"), tail_units)
    if copies < 1 or left:
        raise SizesError(f"{lockout}tail = {tail_units} must divide {bias}tail, so that the limiter copies carry the tail's drop")
    for index in range(copies):
        top = "lsrc" if index == 0 else f"ll{index}"
        bottom = "ls" if index == copies - 1 else f"ll{index + 1}"
        lines.append(_mos(f"xllim{index + 1}", bottom, "vss", top, "vdda", PFET, *limiter))
    pair_size = (_um(sizes, "reference.amplifier.pair.width"), _um(sizes, "reference.amplifier.pair.length"))
    for index in range(_count(sizes, lockout + "pair_fingers")):
        lines.append(_mos(f"xlr{index + 1}", "ld", "ltap", "ls", "ls", PFET, *pair_size))
    lines.append(f"xlsense ld okb vss vss {cells['lockout_load'].name}")
    lines.append(_mos("xlref", "okb", "pbias", "vdda", "vdda", PFET, _um(sizes, lockout + "reference.width"), _um(sizes, lockout + "reference.length")))
    lines.append(_mos("xinvp", "supply_ok", "okb", "vdda", "vdda", PFET, _um(sizes, lockout + "inverter_p.width"), _um(sizes, lockout + "inverter_p.length")))
    lines.append(_mos("xinvn", "supply_ok", "okb", "vss", "vss", NFET, _um(sizes, lockout + "inverter_n.width"), _um(sizes, lockout + "inverter_n.length")))
    lines.append(_mos("xclear", "supply_ok", "st", "vss", "vss", NFET, _um(sizes, lockout + "clear.width"), _um(sizes, lockout + "clear.length")))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reference_netlist(sizes, offset=False, loop=False):
    cells = reference_cells(sizes)
    name = "cusp_reference" + ("_vos" if offset else "") + ("_loop" if loop else "")
    header = [f"* {name}: generated by cusplib.supervisor.netlist from design/supervisor_sizes.toml", ""]
    used = list(dict.fromkeys(cell.name for cell in cells.values()))
    bodies = {cell.name: cell.spice for cell in cells.values()}
    return "\n".join(header) + "".join(bodies[cell] + "\n" for cell in used) + reference_subckt(sizes, cells, name, offset, loop)


def _size(sizes, dotted):
    return _um(sizes, dotted + ".width"), _um(sizes, dotted + ".length")


def supervisor_cells(sizes):
    """The primitive cells that cusp_supervisor instantiates besides the reference's, by role."""
    divider = "divider."
    width, length = _um(sizes, divider + "resistor_width"), _um(sizes, divider + "resistor_length")
    segments = _count(sizes, divider + "bottom_segments")
    if segments > 6:
        raise SizesError(f"divider.bottom_segments = {segments}: the lower part holds at most six segments")
    comparator, delay, output = "comparator.", "delay.", "output."
    return {
        "bottom": resistor_string(segments, _count(sizes, divider + "bottom_stripes"), width_um=width, length_um=length),
        "hysteresis": resistor_string(1, _count(sizes, divider + "hysteresis_stripes"), width_um=width, length_um=length),
        "upper": resistor_string(_count(sizes, divider + "upper_stripes"), width_um=width, length_um=length),
        "cpair": mos_array("nfet", _um(sizes, comparator + "pair.width"), _um(sizes, comparator + "pair.length"), tuple(_get(sizes, comparator + "pair.rows"))),
        "cload": mos_array("pfet", _um(sizes, comparator + "load.width"), _um(sizes, comparator + "load.length"), tuple(_get(sizes, comparator + "load.rows")), diode="A"),
        "delay": mos_capacitor("nfet", _um(sizes, delay + "capacitor.area"), *_size(sizes, delay + "capacitor")),
        "hold_coupling": mos_capacitor("pfet", _um(sizes, output + "hold_coupling.area"), *_size(sizes, output + "hold_coupling")),
        "pullup_coupling": mos_capacitor("pfet", _um(sizes, output + "pullup_coupling.area"), *_size(sizes, output + "pullup_coupling")),
        "reservoir": mos_capacitor("nfet", _um(sizes, "dump.reservoir.area"), *_size(sizes, "dump.reservoir")),
    }


def _units(prefix, count, drain, gate, source, body, model, size):
    return [_mos(f"{prefix}{index + 1}", drain, gate, source, body, model, *size) for index in range(count)]


def _inverter(name, out, inp, pfet, nfet):
    return [_mos(f"x{name}p", out, inp, "VDDA", "VDDA", PFET, *pfet), _mos(f"x{name}n", out, inp, "VSS", "VSS", NFET, *nfet)]


def _nor(name, out, first, second, pfet, nfet):
    return [_mos(f"x{name}p1", f"{name}_p", second, "VDDA", "VDDA", PFET, *pfet),
            _mos(f"x{name}p2", out, first, f"{name}_p", "VDDA", PFET, *pfet),
            _mos(f"x{name}n1", out, first, "VSS", "VSS", NFET, *nfet),
            _mos(f"x{name}n2", out, second, "VSS", "VSS", NFET, *nfet)]


# Study forms of the block: the loop form breaks the reference's loop at the second stage's gate (amp, ampx), the
# comparator form brings the comparator's input out as cin, with vref and bad, so that a deck can close a loop
# around the comparator and read its offset, and the offset form brings out the reference pair's input (nb, nbx).
FORMS = {None: ("cusp_supervisor", "", "cusp_reference", ""),
         "loop": ("cusp_supervisor_loop", " amp ampx", "cusp_reference_loop", " amp ampx"),
         "comparator": ("cusp_supervisor_cmp", " cin vref bad", "cusp_reference", ""),
         "offset": ("cusp_supervisor_vos", " nb nbx", "cusp_reference_vos", " nb nbx")}


def supervisor_subckt(sizes, cells, form=None):
    """cusp_supervisor: divider, tap switches, comparator, release delay and output stage around the reference."""
    if form not in FORMS:
        raise SizesError(f"no form {form!r} of the block")
    name, extra_ports, reference_name, reference_ports = FORMS[form]
    comparator, delay, output = "comparator.", "delay.", "output."
    logic_p, logic_n = _size(sizes, "logic.pfet"), _size(sizes, "logic.nfet")
    lines = [f".subckt {name} {SUPERVISOR_PORTS}{extra_ports}"]

    lines += ["* reference: vref, PTAT currents into ibc, dly and ibo, and the lockout's supply_ok",
              f"xref VDDA VSS vref ibc dly ibo sok{reference_ports} {reference_name}"]

    lines += ["* divider",
              f"xdivlo VSS tap_lo VSS {cells['bottom'].name}",
              f"xdivhy tap_lo tap_hi VSS {cells['hysteresis'].name}",
              f"xdivup tap_hi VDDA VSS {cells['upper'].name}"]

    # tap_lo while hold is high (reset), tap_hi once the release path has pulled hold down
    switch = _size(sizes, "taps.switch")
    lines += ["* tap selection",
              _mos("xswlo", "sel", "hold", "tap_lo", "VSS", NFET, *switch),
              _mos("xswhi", "sel", "relx", "tap_hi", "VSS", NFET, *switch)]
    lines += _inverter("irelx", "relx", "hold", logic_p, logic_n)

    # Comparator: sel above vref pulls c1 up, turns the second stage off and lets the sink pull bad low
    unit = _size(sizes, comparator + "bias_unit")
    lines += ["* comparator",
              f"xcpair c1a c1 {'cin' if form == 'comparator' else 'sel'} vref ctail VSS {cells['cpair'].name}",
              f"xcload c1a c1 VDDA VDDA {cells['cload'].name}"]
    lines += _units("xcdio", _count(sizes, comparator + "diode"), "ibc", "ibc", "VSS", "VSS", NFET, unit)
    lines += _units("xctail", _count(sizes, comparator + "tail"), "ctail", "ibc", "VSS", "VSS", NFET, unit)
    lines += _units("xcsink", _count(sizes, comparator + "sink"), "bad", "ibc", "VSS", "VSS", NFET, unit)
    lines += _units("xcsec", _count(sizes, comparator + "second_stage.count"), "bad", "c1", "VDDA", "VDDA", PFET, _size(sizes, comparator + "second_stage"))

    # Without bias neither the sink nor the second stage sets bad, so good is also gated by supply_ok, whose low
    # state needs no bias (the reference's start-up clears it until Vref is up).
    lines += _inverter("isok", "sokb", "sok", logic_p, logic_n)
    lines += _nor("ngood", "good", "bad", "sokb", logic_p, logic_n)

    # Release delay: cleared while the comparator reports a brown-out or supply_ok is low
    lines.append("* release delay")
    lines += [f"xdcap{index + 1} dly VSS {cells['delay'].name}" for index in range(_count(sizes, delay + "capacitor.count"))]
    lines += [_mos("xclrp1", "clr", "good", "VDDA", "VDDA", PFET, *logic_p),
              _mos("xclrp2", "clr", "sok", "VDDA", "VDDA", PFET, *logic_p),
              _mos("xclrn1", "clr", "good", "clrn", "VSS", NFET, *logic_n),
              _mos("xclrn2", "clrn", "sok", "VSS", "VSS", NFET, *logic_n),
              _mos("xclear", "dly", "clr", "VSS", "VSS", NFET, *_size(sizes, delay + "clear"))]
    # Detector: a follower takes one NMOS gate voltage off dly, and a long NMOS against a reference current takes
    # another, so that done needs dly at about two gate voltages whatever VDDA is.
    nunit = _size(sizes, output + "nbias_unit")
    lines.append(_mos("xfol", "VDDA", "dly", "dsh", "VSS", NFET, *_size(sizes, delay + "follower")))
    lines += _units("xfsink", 1, "dsh", "ibo", "VSS", "VSS", NFET, nunit)
    lines.append(_mos("xdetn", "done_n", "dsh", "VSS", "VSS", NFET, *_size(sizes, delay + "detector_n")))
    lines += _units("xdetp", _count(sizes, delay + "detector_load"), "done_n", "pbo", "VDDA", "VDDA", PFET, _size(sizes, output + "pullup_unit"))
    # The detector has no bias-free state either. done is held low while clr is high, and done_n is pulled to VDDA
    # then, so that when clr falls before the detector has bias, done_n stays high until dly is really up.
    lines += _inverter("iclr", "clrb", "clr", logic_p, logic_n)
    lines.append(_mos("xdnset", "done_n", "clrb", "VDDA", "VDDA", PFET, *logic_p))
    lines += _nor("ndone", "done", "done_n", "clr", logic_p, logic_n)
    # Once done is high, a short NMOS on the follower's output holds done_n low beside the detector's long one, so
    # the detector lets go only well below where it set (design review row 31). Without it, a dip of VDDA to 2.55 V
    # at fs -40 C pulled dly and the follower down far enough to drop done for a few microseconds while good stayed
    # high, a reset that skipped the delay. The hold path needs the follower's output up, so it can't set on its own.
    lines.append(_mos("xdlatch1", "done_n", "done", "dlk", "VSS", NFET, *logic_n))
    lines.append(_mos("xdlatch2", "dlk", "dsh", "VSS", "VSS", NFET, *logic_n))

    # Output stage. The stack holds hold at VDDA with no bias at all, and a PMOS switch for each release condition
    # adds to it. The release path pulls hold down only through good, done, supply_ok and a mirror of ib_out.
    lines.append("* output stage")
    lines += _units("xodio", 1, "ibo", "ibo", "VSS", "VSS", NFET, nunit)
    lines += _units("xobias", 1, "pbo", "ibo", "VSS", "VSS", NFET, nunit)
    punit = _size(sizes, output + "pullup_unit")
    lines += _units("xopdio", 1, "pbo", "pbo", "VDDA", "VDDA", PFET, punit)
    lines += _units("xopu", _count(sizes, output + "pullup"), "rst_n", "pbo", "VDDA", "VDDA", PFET, punit)
    lines.append(_mos("xopd", "rst_n", "hold", "VSS", "VSS", NFET, *_size(sizes, output + "pulldown")))
    stack = _count(sizes, output + "stack.count")
    stack_size = _size(sizes, output + "stack")
    for index in range(stack):
        top = "VDDA" if index == 0 else f"hs{index}"
        bottom = "hold" if index == stack - 1 else f"hs{index + 1}"
        lines.append(_mos(f"xhs{index + 1}", bottom, "VSS", top, "VDDA", PFET, *stack_size))
    switch_p, switch_n = _size(sizes, output + "switch_p"), _size(sizes, output + "switch_n")
    lines += [_mos(f"xhp{index + 1}", "hold", gate, "VDDA", "VDDA", PFET, *switch_p) for index, gate in enumerate(("good", "done", "sok"))]
    lines += [_mos("xrel1", "hold", "good", "rl1", "VSS", NFET, *switch_n),
              _mos("xrel2", "rl1", "done", "rl2", "VSS", NFET, *switch_n),
              _mos("xrel3", "rl2", "sok", "rl3", "VSS", NFET, *switch_n)]
    lines += _units("xrsink", _count(sizes, output + "release_sink"), "rl3", "ibo", "VSS", "VSS", NFET, nunit)
    # Brown-out dump. The diode's and the switches' wells are on the reservoir, the highest node once VDDA falls.
    # hold can't rise much above VDDA (the drains of its pull-ups sit in wells on VDDA), so with VDDA near 0 V a
    # second pull-down on rst_n takes the dump through kill, which has no junction to VDDA and is bled while VDDA is up.
    dump = _size(sizes, "dump.switch")
    lines += ["* brown-out dump",
              f"xres res VSS {cells['reservoir'].name}",
              _mos("xresd", "res", "res", "VDDA", "res", PFET, *_size(sizes, "dump.diode")),
              _mos("xdump1", "hold", "VDDA", "res", "res", PFET, *dump),
              _mos("xdump2", "clr", "VDDA", "res", "res", PFET, *dump),
              _mos("xdump3", "kill", "VDDA", "res", "res", PFET, *dump),
              _mos("xkill", "rst_n", "kill", "VSS", "VSS", NFET, *_size(sizes, "dump.pulldown")),
              _mos("xbleed", "kill", "VDDA", "VSS", "VSS", NFET, *_size(sizes, "dump.bleed"))]
    lines += ["* power-up coupling (design review row 13)",
              f"xchold hold VDDA {cells['hold_coupling'].name}",
              f"xcpbo pbo VDDA {cells['pullup_coupling'].name}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def supervisor_netlist(sizes, form=None):
    if form not in FORMS:
        raise SizesError(f"no form {form!r} of the block")
    reference = reference_cells(sizes)
    own = supervisor_cells(sizes)
    name, _, reference_name, _ = FORMS[form]
    header = [f"* {name}: generated by cusplib.supervisor.netlist from design/supervisor_sizes.toml", ""]
    cells = list(reference.values()) + list(own.values())
    used = list(dict.fromkeys(cell.name for cell in cells))
    bodies = {cell.name: cell.spice for cell in cells}
    reference_form = {"loop": {"loop": True}, "offset": {"offset": True}}.get(form, {})
    return ("\n".join(header) + "".join(bodies[cell] + "\n" for cell in used)
            + reference_subckt(sizes, reference, reference_name, **reference_form) + "\n" + supervisor_subckt(sizes, own, form))


def main(argv):
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print("usage: python -m cusplib.supervisor.netlist [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0] if argv else "build") / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        sizes = load_sizes(SIZES)
        outputs = {"cusp_reference": reference_netlist(sizes), "cusp_reference_vos": reference_netlist(sizes, offset=True),
                   "cusp_reference_loop": reference_netlist(sizes, loop=True), "cusp_supervisor": supervisor_netlist(sizes),
                   "cusp_supervisor_loop": supervisor_netlist(sizes, "loop"),
                   "cusp_supervisor_cmp": supervisor_netlist(sizes, "comparator"),
                   "cusp_supervisor_vos": supervisor_netlist(sizes, "offset")}
    except (SizesError, LayoutError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for name, text in outputs.items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        print(f"{name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
