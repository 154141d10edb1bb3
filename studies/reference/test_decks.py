"""The hand figures of the study decks carry R2/R1 and the PNP ratio as numbers, so they must follow the sizes."""

import re
from pathlib import Path

from cusplib.supervisor.netlist import load_sizes

ROOT = Path(__file__).resolve().parents[2]


def core():
    sizes = load_sizes()["reference"]["core"]
    return sizes["r1_segments"], sizes["r2_segments"], sizes["pnp_side"] ** 2 - 1


def test_reference_deck_hand_vref_follows_the_sizes():
    r1, r2, ratio = core()
    text = (ROOT / "studies" / "reference" / "reference.sp").read_text()
    [found] = re.findall(r"^let hand_vref_v = vbe_v \+ (\d+) / (\d+) \* vt \* ln\((\d+)\)$", text, re.M)
    assert tuple(map(int, found)) == (r2, r1, ratio)


def test_gain_deck_legs_follow_the_sizes():
    r1, r2, _ = core()
    text = (ROOT / "studies" / "mismatch_split" / "gain.sp").read_text()
    legs = dict(re.findall(r"^let (r[12])_kohm = (\d+) \* segment_kohm$", text, re.M))
    assert legs == {"r1": str(r1), "r2": str(r2)}
