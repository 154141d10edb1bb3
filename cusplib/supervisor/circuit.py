"""The reference and the supervisor as lists of instances, from design/supervisor_sizes.toml."""

import dataclasses
import tomllib
from pathlib import Path

from ..cell import Cell
from ..primitives.mos_array import mos_array
from ..primitives.mos_capacitor import mos_capacitor
from ..primitives.pnp import pnp
from ..primitives.resistor_string import resistor_string

SIZES = Path(__file__).resolve().parents[2] / "design" / "supervisor_sizes.toml"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

REFERENCE_PORTS = ("vdda", "vss", "vref", "ib_comp", "ib_delay", "ib_out", "supply_ok")
SUPERVISOR_PORTS = ("VDDA", "VSS", "rst_n")

# Study forms of the block: the loop form breaks the reference's loop at the second stage's gate (amp, ampx), the
# comparator form brings the comparator's input out as cin, with vref and bad, so that a deck can close a loop
# around the comparator and read its offset, and the offset form brings out the reference pair's input (nb, nbx).
FORMS = {None: ("cusp_supervisor", "", "cusp_reference", ""),
         "loop": ("cusp_supervisor_loop", " amp ampx", "cusp_reference_loop", " amp ampx"),
         "comparator": ("cusp_supervisor_cmp", " cin vref bad", "cusp_reference", ""),
         "offset": ("cusp_supervisor_vos", " nb nbx", "cusp_reference_vos", " nb nbx")}


class SizesError(ValueError):
    """A sizes file that can't be read or lacks a size."""


@dataclasses.dataclass(frozen=True)
class Instance:
    """A primitive cell (cell set) or a kit transistor (model, width and length set), with its nets in the order of
    the cell's ports, or drain, gate, source and body."""
    name: str
    nets: tuple
    section: str
    cell: object = None
    model: str = None
    width: float = None
    length: float = None

    @property
    def subckt(self):
        return self.cell.name if self.cell else self.model

    def line(self):
        words = [self.name, *self.nets, self.subckt]
        if self.cell is None:
            words += [f"w={self.width:g}", f"l={self.length:g}"]
        return " ".join(words)


@dataclasses.dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    instances: tuple

    def cells(self):
        """The primitive cells that the circuit places, each once, in the order of first use."""
        return list({instance.cell.name: instance.cell for instance in self.instances if isinstance(instance.cell, Cell)}.values())

    def nets(self):
        return list(dict.fromkeys(net for instance in self.instances for net in instance.nets))

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        section = None
        for instance in self.instances:
            if instance.section != section:
                section = instance.section
                lines.append(f"* {section}")
            lines.append(instance.line())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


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


def get(sizes, dotted):
    value = sizes
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise SizesError(f"sizes have no {dotted}")
        value = value[key]
    return value


def count(sizes, dotted, least=1):
    value = get(sizes, dotted)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizesError(f"{dotted} must be a whole number of {least} or more, not {value!r}")
    return value


def um(sizes, dotted):
    value = get(sizes, dotted)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizesError(f"{dotted} must be a positive size in um, not {value!r}")
    return float(value)


def size(sizes, dotted):
    return um(sizes, dotted + ".width"), um(sizes, dotted + ".length")


class Builder:
    """Collects instances under the current section."""

    def __init__(self):
        self.instances = []
        self.section = ""

    def heading(self, text):
        self.section = text

    def cell(self, name, nets, cell):
        self.instances.append(Instance(name, tuple(nets.split()), self.section, cell=cell))

    def mos(self, name, drain, gate, source, body, model, dimensions):
        width, length = dimensions
        self.instances.append(Instance(name, (drain, gate, source, body), self.section, model=model, width=width, length=length))

    def units(self, prefix, number, drain, gate, source, body, model, dimensions):
        for index in range(number):
            self.mos(f"{prefix}{index + 1}", drain, gate, source, body, model, dimensions)

    def stack(self, prefix, number, top, bottom, gate, body, model, dimensions, inner):
        """number devices in series from top to bottom, joined by the nets inner1, inner2 and so on."""
        for index in range(number):
            upper = top if index == 0 else f"{inner}{index}"
            lower = bottom if index == number - 1 else f"{inner}{index + 1}"
            self.mos(f"{prefix}{index + 1}", lower, gate, upper, body, model, dimensions)

    def inverter(self, name, out, inp, pfet, nfet):
        self.mos(f"x{name}p", out, inp, "VDDA", "VDDA", PFET, pfet)
        self.mos(f"x{name}n", out, inp, "VSS", "VSS", NFET, nfet)

    def nor(self, name, out, first, second, pfet, nfet):
        self.mos(f"x{name}p1", f"{name}_p", second, "VDDA", "VDDA", PFET, pfet)
        self.mos(f"x{name}p2", out, first, f"{name}_p", "VDDA", PFET, pfet)
        self.mos(f"x{name}n1", out, first, "VSS", "VSS", NFET, nfet)
        self.mos(f"x{name}n2", out, second, "VSS", "VSS", NFET, nfet)


def _mirror(sizes, dotted):
    """An NMOS mirror with its diode on A, its gates drawn as `series` fingers in series."""
    return mos_array("nfet", *size(sizes, dotted), tuple(get(sizes, dotted + ".rows")), diode="A", series=count(sizes, dotted + ".series"))


def reference_cells(sizes):
    """The primitive cells that cusp_reference places, by role."""
    core = "reference.core."
    width, length = um(sizes, core + "resistor_width"), um(sizes, core + "resistor_length")
    r1, r2 = count(sizes, core + "r1_segments"), count(sizes, core + "r2_segments")
    tap = count(sizes, "reference.lockout.r2_tap")
    if tap >= r2:
        raise SizesError(f"reference.lockout.r2_tap = {tap} must lie inside R2's {r2} segments")
    amplifier = "reference.amplifier."
    compensation = amplifier + "compensation."
    kick = "reference.startup.capacitor."
    return {
        "pnp": pnp(side=count(sizes, core + "pnp_side")),
        "r2a": resistor_string(r2, width_um=width, length_um=length, taps=(0, tap, r2)),
        "r2b": resistor_string(r2, width_um=width, length_um=length),
        "r1": resistor_string(r1, width_um=width, length_um=length),
        "pair": mos_array("pfet", *size(sizes, amplifier + "pair"), tuple(get(sizes, amplifier + "pair.rows"))),
        "load": _mirror(sizes, amplifier + "load"),
        "lockout_load": _mirror(sizes, "reference.lockout.load"),
        "compensation": mos_capacitor("nfet", um(sizes, compensation + "area"), *size(sizes, compensation[:-1])),
        "kick": mos_capacitor("pfet", um(sizes, kick + "area"), *size(sizes, kick[:-1])),
    }


# Branches of the bias bank, each a number of units of the diode's size on pbias
BRANCHES = (("diode", "pbias"), ("core", "vref"), ("tail", "tsrc"), ("comparator", "ib_comp"), ("delay", "ib_delay"),
            ("output", "ib_out"))


def reference(sizes, name="cusp_reference", offset=False, loop=False, cells=None):
    """cusp_reference. With offset=True the pair's input on nb is brought out as nbx, so that a study deck can put an
    offset source between nb and nbx, and with loop=True the second stage's gate is brought out as ampx, so that a
    study deck can break the loop there."""
    cells = cells or reference_cells(sizes)
    bias, startup, lockout = "reference.bias.", "reference.startup.", "reference.lockout."
    unit = size(sizes, bias + "unit")
    limiter = size(sizes, bias + "tail_limiter")
    ports = REFERENCE_PORTS + (("nb", "nbx") if offset else ()) + (("amp", "ampx") if loop else ())
    build = Builder()

    build.heading("core")
    build.cell("xq", "qa qb vss vss", cells["pnp"])
    build.cell("xr2a", "qa ltap vref vss", cells["r2a"])
    build.cell("xr2b", "nb vref vss", cells["r2b"])
    build.cell("xr1", "qb nb vss", cells["r1"])

    # The pair's well is its tail, so that the gate-to-well capacitance of 1000 um2 per side doesn't couple VDDA
    # steps into the emitters.
    build.heading("amplifier")
    build.cell("xpair", f"la amp qa {'nbx' if offset else 'nb'} tail tail", cells["pair"])
    build.cell("xload", "la amp vss vss", cells["load"])
    for index in range(count(sizes, "reference.amplifier.compensation.count")):
        build.cell(f"xcomp{index + 1}", "amp vss", cells["compensation"])
    build.mos("xmn", "pbias", "ampx" if loop else "amp", "vss", "vss", NFET, size(sizes, "reference.amplifier.second_stage"))

    # The tail limiter caps the tail current, so that a large core current can't push the pair into triode and hold
    # the loop in a second, high-current state.
    build.heading("bias bank")
    for branch, drain in BRANCHES:
        least = 0 if branch in ("comparator", "delay", "output") else 1
        build.units(f"xmp{branch}", count(sizes, bias + branch, least), drain, "pbias", "vdda", "vdda", PFET, unit)
    build.mos("xtlim", "tail", "vss", "tsrc", "vdda", PFET, limiter)

    build.heading("start-up")
    build.stack("xsu", count(sizes, startup + "stack.count"), "vdda", "st", "vss", "vdda", PFET, size(sizes, startup + "stack"), "su")
    build.cell("xkickcap", "st vdda", cells["kick"])
    build.mos("xsense", "st", "vref", "vss", "vss", NFET, size(sizes, startup + "sense"))
    build.mos("xkick", "vdda", "st", "amp", "vss", NFET, size(sizes, startup + "kick"))

    # Lockout: tail copy, limiter copy in series (one per unit, so each carries the tail's drop), pair copy
    build.heading("lockout")
    tail_units = count(sizes, lockout + "tail")
    build.units("xlt", tail_units, "lsrc", "pbias", "vdda", "vdda", PFET, unit)
    copies, left = divmod(count(sizes, bias + "tail"), tail_units)
    if copies < 1 or left:
        raise SizesError(f"{lockout}tail = {tail_units} must divide {bias}tail, so that the limiter copies carry the tail's drop")
    build.stack("xllim", copies, "lsrc", "ls", "vss", "vdda", PFET, limiter, "ll")
    build.units("xlr", count(sizes, lockout + "pair_fingers"), "ld", "ltap", "ls", "ls", PFET, size(sizes, "reference.amplifier.pair"))
    build.cell("xlsense", "ld okb vss vss", cells["lockout_load"])
    build.mos("xlref", "okb", "pbias", "vdda", "vdda", PFET, size(sizes, lockout + "reference"))
    build.mos("xinvp", "supply_ok", "okb", "vdda", "vdda", PFET, size(sizes, lockout + "inverter_p"))
    build.mos("xinvn", "supply_ok", "okb", "vss", "vss", NFET, size(sizes, lockout + "inverter_n"))
    build.mos("xclear", "supply_ok", "st", "vss", "vss", NFET, size(sizes, lockout + "clear"))
    return Circuit(name, ports, tuple(build.instances))


def supervisor_cells(sizes):
    """The primitive cells that cusp_supervisor places besides the reference's, by role."""
    divider = "divider."
    width, length = um(sizes, divider + "resistor_width"), um(sizes, divider + "resistor_length")
    segments = count(sizes, divider + "bottom_segments")
    if segments > 6:
        raise SizesError(f"divider.bottom_segments = {segments}: the lower part holds at most six segments")
    comparator, delay, output = "comparator.", "delay.", "output."
    return {
        "bottom": resistor_string(segments, count(sizes, divider + "bottom_stripes"), width_um=width, length_um=length),
        "hysteresis": resistor_string(1, count(sizes, divider + "hysteresis_stripes"), width_um=width, length_um=length),
        "upper": resistor_string(count(sizes, divider + "upper_stripes"), width_um=width, length_um=length),
        "cpair": mos_array("nfet", *size(sizes, comparator + "pair"), tuple(get(sizes, comparator + "pair.rows"))),
        "cload": mos_array("pfet", *size(sizes, comparator + "load"), tuple(get(sizes, comparator + "load.rows")), diode="A"),
        "delay": mos_capacitor("nfet", um(sizes, delay + "capacitor.area"), *size(sizes, delay + "capacitor")),
        "hold_coupling": mos_capacitor("pfet", um(sizes, output + "hold_coupling.area"), *size(sizes, output + "hold_coupling")),
        "pullup_coupling": mos_capacitor("pfet", um(sizes, output + "pullup_coupling.area"), *size(sizes, output + "pullup_coupling")),
        "reservoir": mos_capacitor("nfet", um(sizes, "dump.reservoir.area"), *size(sizes, "dump.reservoir")),
    }


def supervisor(sizes, form=None, cells=None):
    """cusp_supervisor: divider, tap switches, comparator, release delay and output stage around the reference."""
    if form not in FORMS:
        raise SizesError(f"no form {form!r} of the block")
    cells = cells or supervisor_cells(sizes)
    name, extra_ports, reference_name, reference_ports = FORMS[form]
    comparator, delay, output = "comparator.", "delay.", "output."
    logic_p, logic_n = size(sizes, "logic.pfet"), size(sizes, "logic.nfet")
    build = Builder()

    build.heading("reference: vref, PTAT currents into ibc, dly and ibo, and the lockout's supply_ok")
    build.instances.append(Instance("xref", tuple(f"VDDA VSS vref ibc dly ibo sok{reference_ports}".split()), build.section,
                                    cell=_Named(reference_name)))

    build.heading("divider")
    build.cell("xdivlo", "VSS tap_lo VSS", cells["bottom"])
    build.cell("xdivhy", "tap_lo tap_hi VSS", cells["hysteresis"])
    build.cell("xdivup", "tap_hi VDDA VSS", cells["upper"])

    # tap_lo while hold is high (reset), tap_hi once the release path has pulled hold down
    switch = size(sizes, "taps.switch")
    build.heading("tap selection")
    build.mos("xswlo", "sel", "hold", "tap_lo", "VSS", NFET, switch)
    build.mos("xswhi", "sel", "relx", "tap_hi", "VSS", NFET, switch)
    build.inverter("irelx", "relx", "hold", logic_p, logic_n)

    # Comparator: sel above vref pulls c1 up, turns the second stage off and lets the sink pull bad low
    unit = size(sizes, comparator + "bias_unit")
    build.heading("comparator")
    build.cell("xcpair", f"c1a c1 {'cin' if form == 'comparator' else 'sel'} vref ctail VSS", cells["cpair"])
    build.cell("xcload", "c1a c1 VDDA VDDA", cells["cload"])
    build.units("xcdio", count(sizes, comparator + "diode"), "ibc", "ibc", "VSS", "VSS", NFET, unit)
    build.units("xctail", count(sizes, comparator + "tail"), "ctail", "ibc", "VSS", "VSS", NFET, unit)
    build.units("xcsink", count(sizes, comparator + "sink"), "bad", "ibc", "VSS", "VSS", NFET, unit)
    build.units("xcsec", count(sizes, comparator + "second_stage.count"), "bad", "c1", "VDDA", "VDDA", PFET, size(sizes, comparator + "second_stage"))

    # Without bias neither the sink nor the second stage sets bad, so good is also gated by supply_ok, whose low
    # state needs no bias (the reference's start-up clears it until Vref is up).
    build.inverter("isok", "sokb", "sok", logic_p, logic_n)
    build.nor("ngood", "good", "bad", "sokb", logic_p, logic_n)

    # Release delay: cleared while the comparator reports a brown-out or supply_ok is low
    build.heading("release delay")
    for index in range(count(sizes, delay + "capacitor.count")):
        build.cell(f"xdcap{index + 1}", "dly VSS", cells["delay"])
    build.mos("xclrp1", "clr", "good", "VDDA", "VDDA", PFET, logic_p)
    build.mos("xclrp2", "clr", "sok", "VDDA", "VDDA", PFET, logic_p)
    build.mos("xclrn1", "clr", "good", "clrn", "VSS", NFET, logic_n)
    build.mos("xclrn2", "clrn", "sok", "VSS", "VSS", NFET, logic_n)
    build.mos("xclear", "dly", "clr", "VSS", "VSS", NFET, size(sizes, delay + "clear"))
    # Detector: a follower takes one NMOS gate voltage off dly, and a long NMOS against a reference current takes
    # another, so that done needs dly at about two gate voltages whatever VDDA is.
    nunit = size(sizes, output + "nbias_unit")
    build.mos("xfol", "VDDA", "dly", "dsh", "VSS", NFET, size(sizes, delay + "follower"))
    build.units("xfsink", 1, "dsh", "ibo", "VSS", "VSS", NFET, nunit)
    build.mos("xdetn", "done_n", "dsh", "VSS", "VSS", NFET, size(sizes, delay + "detector_n"))
    build.units("xdetp", count(sizes, delay + "detector_load"), "done_n", "pbo", "VDDA", "VDDA", PFET, size(sizes, output + "pullup_unit"))
    # The detector has no bias-free state either. done is held low while clr is high, and done_n is pulled to VDDA
    # then, so that when clr falls before the detector has bias, done_n stays high until dly is really up.
    build.inverter("iclr", "clrb", "clr", logic_p, logic_n)
    build.mos("xdnset", "done_n", "clrb", "VDDA", "VDDA", PFET, logic_p)
    build.nor("ndone", "done", "done_n", "clr", logic_p, logic_n)
    # Once done is high, a short NMOS on the follower's output holds done_n low beside the detector's long one, so
    # the detector lets go only well below where it set (design review row 31). Without it, a dip of VDDA to 2.55 V
    # at fs -40 C pulled dly and the follower down far enough to drop done for a few microseconds while good stayed
    # high, a reset that skipped the delay. The hold path needs the follower's output up, so it can't set on its own.
    build.mos("xdlatch1", "done_n", "done", "dlk", "VSS", NFET, logic_n)
    build.mos("xdlatch2", "dlk", "dsh", "VSS", "VSS", NFET, logic_n)

    # Output stage. The stack holds hold at VDDA with no bias at all, and a PMOS switch for each release condition
    # adds to it. The release path pulls hold down only through good, done, supply_ok and a mirror of ib_out.
    build.heading("output stage")
    build.units("xodio", 1, "ibo", "ibo", "VSS", "VSS", NFET, nunit)
    build.units("xobias", 1, "pbo", "ibo", "VSS", "VSS", NFET, nunit)
    punit = size(sizes, output + "pullup_unit")
    build.units("xopdio", 1, "pbo", "pbo", "VDDA", "VDDA", PFET, punit)
    build.units("xopu", count(sizes, output + "pullup"), "rst_n", "pbo", "VDDA", "VDDA", PFET, punit)
    build.mos("xopd", "rst_n", "hold", "VSS", "VSS", NFET, size(sizes, output + "pulldown"))
    build.stack("xhs", count(sizes, output + "stack.count"), "VDDA", "hold", "VSS", "VDDA", PFET, size(sizes, output + "stack"), "hs")
    switch_p, switch_n = size(sizes, output + "switch_p"), size(sizes, output + "switch_n")
    for index, gate in enumerate(("good", "done", "sok")):
        build.mos(f"xhp{index + 1}", "hold", gate, "VDDA", "VDDA", PFET, switch_p)
    build.mos("xrel1", "hold", "good", "rl1", "VSS", NFET, switch_n)
    build.mos("xrel2", "rl1", "done", "rl2", "VSS", NFET, switch_n)
    build.mos("xrel3", "rl2", "sok", "rl3", "VSS", NFET, switch_n)
    build.units("xrsink", count(sizes, output + "release_sink"), "rl3", "ibo", "VSS", "VSS", NFET, nunit)

    # Brown-out dump. The diode's and the switches' wells are on the reservoir, the highest node once VDDA falls.
    # hold can't rise much above VDDA (the drains of its pull-ups sit in wells on VDDA), so with VDDA near 0 V a
    # second pull-down on rst_n takes the dump through kill, which has no junction to VDDA and is bled while VDDA is up.
    dump = size(sizes, "dump.switch")
    build.heading("brown-out dump")
    build.cell("xres", "res VSS", cells["reservoir"])
    build.mos("xresd", "res", "res", "VDDA", "res", PFET, size(sizes, "dump.diode"))
    build.mos("xdump1", "hold", "VDDA", "res", "res", PFET, dump)
    build.mos("xdump2", "clr", "VDDA", "res", "res", PFET, dump)
    build.mos("xdump3", "kill", "VDDA", "res", "res", PFET, dump)
    build.mos("xkill", "rst_n", "kill", "VSS", "VSS", NFET, size(sizes, "dump.pulldown"))
    build.mos("xbleed", "kill", "VDDA", "VSS", "VSS", NFET, size(sizes, "dump.bleed"))

    build.heading("power-up coupling (design review row 13)")
    build.cell("xchold", "hold VDDA", cells["hold_coupling"])
    build.cell("xcpbo", "pbo VDDA", cells["pullup_coupling"])
    return Circuit(name, SUPERVISOR_PORTS + tuple(extra_ports.split()), tuple(build.instances))


@dataclasses.dataclass(frozen=True)
class _Named:
    """The reference as the block places it: a subcircuit known by name, written apart."""
    name: str
