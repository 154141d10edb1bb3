"""Bench decks split into their circuit and their control lines, and put back together for one corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import SizingError
from .corners import header

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Deck:
    name: str
    title: str
    circuit: tuple
    control: tuple


def read_deck(path, name=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"{path}: can't read the deck ({error.strerror})") from None
    if not lines or not lines[0].strip():
        raise SizingError(f"{path}: a deck starts with its title line")
    circuit, control, inside, ended = [], [], False, False
    for line in lines[1:]:
        word = line.strip().lower()
        if word == ".control":
            if inside:
                raise SizingError(f"{path}: .control inside .control")
            inside = True
        elif word == ".endc":
            if not inside:
                raise SizingError(f"{path}: .endc without .control")
            inside = False
        elif word == ".end":
            ended = True
            break
        elif inside:
            if word and not word.startswith("*"):
                control.append(line.strip())
        else:
            circuit.append(line)
    if inside:
        raise SizingError(f"{path}: .control is never closed")
    if not ended:
        raise SizingError(f"{path}: no .end line")
    if not control:
        raise SizingError(f"{path}: no control lines, so the deck prints no figures")
    return Deck(name or path.stem, lines[0], tuple(circuit), tuple(control))


def deck_text(deck, corner, cells, params=None, seed=1, mismatch=False):
    """The deck's circuit at a corner, without its control lines, which the worker sends one at a time. The
    parameters are stated before and after the deck's own lines, so that they override the deck's defaults."""
    values = {"vdd": f"{corner.vdd:g}", **(params or {})}
    stated = [f".param {name}={value}" for name, value in values.items()]
    switches = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0"]
    lines = [deck.title, header(corner, seed, mismatch).rstrip("\n"), *stated, f".include {cells}", *deck.circuit,
             *stated, *switches, ".end"]
    return "\n".join(lines) + "\n"


def figures(output):
    """Every `name = number` line of ngspice's output, by name; a later line replaces an earlier one, and nan or inf
    leaves the figure out."""
    found = {}
    for line in output:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def largest_difference(ours, theirs, names=None):
    """The largest relative difference between two sets of figures over the names that both give (or the names
    asked for), and its name; the first name wins a tie."""
    common = [name for name in (names or ours) if name in ours and name in theirs]
    if names is not None and len(common) != len(names):
        missing = [name for name in names if name not in common]
        raise SizingError(f"no figure {', '.join(missing)} on both sides")
    if not common:
        raise SizingError("the two sets of figures share no name")
    largest, where = -1.0, ""
    for name in common:
        if theirs[name] == 0:
            difference = 0.0 if ours[name] == 0 else math.inf
        else:
            difference = abs(ours[name] - theirs[name]) / abs(theirs[name])
        if difference > largest:
            largest, where = difference, name
    return largest, where
