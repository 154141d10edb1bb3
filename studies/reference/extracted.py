"""The extracted reference in the loop study's form and inside the block's schematic, and the wiring capacitance of
its nets.

python studies/reference/extracted.py EXTRACTED OUT [SPICE]   writes OUT/cusp_reference_loop.spice from the netlist
    that signoff extract wrote and prints each net's capacitance; with the folder of the block's netlists, also
    OUT/cusp_supervisor.spice and OUT/cusp_supervisor_loop.spice, the block's schematic around the extracted reference
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# The second stage: drain on pbias, gate on amp, source and body on vss, 1 x 10 um
SECOND_STAGE = ("pbias", "amp", "vss", "vss", NFET, "w=1", "l=10")

# Nets that the loop and Vref are sensitive to
SENSITIVE = ("amp", "la", "nb", "qa", "qb", "vref", "pbias", "tail")


class ExtractedError(ValueError):
    pass


def _value(text):
    try:
        return float(text)
    except ValueError:
        raise ExtractedError(f"capacitance {text!r} is not a number") from None


def loop_form(text):
    """The netlist with the second stage's gate on ampx and amp and ampx as ports, under the loop form's name."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt cusp_reference ")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines[heads[0]:]):
        raise ExtractedError("the netlist holds no complete subcircuit cusp_reference")
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX":
            sizes = [word for word in words[6:] if word.startswith(("w=", "l="))]
            if tuple(words[1:6]) + tuple(sizes) == SECOND_STAGE:
                found.append(number)
    if len(found) != 1:
        raise ExtractedError(f"the netlist holds {len(found)} second stages ({' '.join(SECOND_STAGE)}), where the reference has one")
    words = lines[found[0]].split()
    words[2] = "ampx"
    lines[found[0]] = " ".join(words)
    lines[heads[0]] = lines[heads[0]].replace("cusp_reference ", "cusp_reference_loop ", 1) + " amp ampx"
    ends = next(number for number in range(heads[0], len(lines)) if lines[number].lower().startswith(".ends"))
    lines[ends] = ".ends cusp_reference_loop"
    return "\n".join(lines) + "\n"


def in_block(block, name, reference):
    """The block's netlist with its subcircuit name replaced by the one in reference."""
    pattern = re.compile(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\n", re.M | re.S)
    found = pattern.findall(block)
    if len(found) != 1:
        raise ExtractedError(f"the block's netlist holds {len(found)} subcircuits {name}, where it should hold one")
    new = pattern.findall(reference.replace(".ends\n", f".ends {name}\n"))
    if len(new) != 1:
        raise ExtractedError(f"the extracted netlist holds no complete subcircuit {name}")
    if new[0].splitlines()[0].split() != found[0].splitlines()[0].split():
        raise ExtractedError(f"the extracted {name} has other ports than the block's")
    return block.replace(found[0], new[0])


def capacitances(text):
    """Each net's capacitance in fF: to vss and to every other net."""
    found = defaultdict(lambda: defaultdict(float))
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ExtractedError(f"can't read the capacitor {line.strip()!r}")
        first, second, farad = words[1], words[2], _value(words[3])
        found[first][second] += farad * 1e15
        found[second][first] += farad * 1e15
    return found


def largest_coupling(others):
    """(fF, net) of the largest capacitance to a net other than vss."""
    return max(((value, other) for other, value in others.items() if other != "vss"), default=(0.0, "none"))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, out = Path(argv[0]), Path(argv[1])
    blocks = {}
    try:
        text = source.read_text()
        form = loop_form(text)
        caps = capacitances(text)
        if len(argv) == 3:
            folder = Path(argv[2])
            blocks["cusp_supervisor"] = in_block((folder / "cusp_supervisor.spice").read_text(), "cusp_reference", text)
            blocks["cusp_supervisor_loop"] = in_block((folder / "cusp_supervisor_loop.spice").read_text(), "cusp_reference_loop", form)
    except OSError as error:
        print(f"extracted: {source}: {error.strerror}", file=sys.stderr)
        return 1
    except ExtractedError as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "cusp_reference_loop.spice").write_text(form)
    for name, block in blocks.items():
        (out / f"{name}.spice").write_text(block)
    print("| net | total (fF) | to vss (fF) | largest coupling (fF) |")
    print("|---|---|---|---|")
    for net in SENSITIVE:
        others = caps.get(net, {})
        if not others:
            print(f"extracted: {source}: no capacitance on {net}", file=sys.stderr)
            return 1
        coupling = largest_coupling(others)
        print(f"| {net} | {sum(others.values()):.1f} | {others.get('vss', 0.0):.1f} | {coupling[0]:.1f} to {coupling[1]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
