"""Wiring of a block above its cells: an m3 drop from each pin to its net's m4 track."""

import dataclasses

import gdstk

from .. import layers
from ..cell import LayoutError, add_box, add_pin
from ..rules import (
    GRID,
    MET2_ENCLOSURE_OF_VIA2,
    MET2_SPACE,
    MET3_ENCLOSURE_OF_VIA3,
    MET3_SPACE,
    MET4_SPACE,
    VIA2_ENCLOSURE_ADJACENT,
    VIA2_SIZE,
    VIA3_ENCLOSURE_ADJACENT,
    VIA3_SIZE,
    VIA_ENCLOSURE_ADJACENT,
    VIA_SIZE,
    WIDE_METAL,
)

DROP_WIDTH = 400
TRACK_WIDTH = 400
TRACK_PITCH = TRACK_WIDTH + MET4_SPACE + 100
PAD = 400  # m2 landing pad on an m1 pin, around via1 and via2
STEP = 100  # search step for a drop's place along its pin
PIN_MARGIN = 300
SHORTEST = 700  # a drop or a track at least this long keeps m3.6 and m4.4a (0.24 um2)

assert (DROP_WIDTH - VIA3_SIZE) // 2 >= VIA3_ENCLOSURE_ADJACENT and (DROP_WIDTH - VIA2_SIZE) // 2 >= VIA2_ENCLOSURE_ADJACENT
assert (PAD - VIA_SIZE) // 2 >= VIA_ENCLOSURE_ADJACENT and (PAD - VIA2_SIZE) // 2 >= max(MET2_ENCLOSURE_OF_VIA2, VIA2_ENCLOSURE_ADJACENT)
assert (TRACK_WIDTH - VIA3_SIZE) // 2 >= MET3_ENCLOSURE_OF_VIA3


@dataclasses.dataclass
class Landing:
    """A pin of a placed cell: its block net, layer and box in the block's nm."""
    net: str
    layer: tuple
    box: tuple
    where: str

    @property
    def along_x(self):
        return self.box[2] - self.box[0] >= self.box[3] - self.box[1]


@dataclasses.dataclass
class Track:
    net: str
    y: int
    left: int
    right: int
    width: int


def _snap(value):
    return (value // GRID) * GRID


def _apart(first, second, space):
    """True when two boxes are at least space apart (or touch nowhere within it)."""
    return (first[2] + space <= second[0] or second[2] + space <= first[0]
            or first[3] + space <= second[1] or second[3] + space <= first[1])


class Router:
    """Places the drops and tracks of every net. blocked holds the m2 of the cells, which an m2 landing pad must
    keep its space from."""

    def __init__(self, landings, blocked_m2, widths=None, order=None):
        self.landings = landings
        self.blocked_m2 = blocked_m2
        self.widths = widths or {}
        self.nets = list(dict.fromkeys(order or [landing.net for landing in landings]))
        self.tracks = {}
        self.drops = []  # (net, box) on m3, pads included
        self.pads = []  # (net, box) on m2
        self.vias = []  # (layer, box)

    def route(self, track_y):
        """track_y: net to the y that its track should lie near."""
        for net in self.nets:
            mine = [landing for landing in self.landings if landing.net == net]
            if not mine:
                continue
            left = min(landing.box[0] for landing in mine) - DROP_WIDTH
            right = max(landing.box[2] for landing in mine) + DROP_WIDTH
            width = self.widths.get(net, TRACK_WIDTH)
            self.tracks[net] = Track(net, self._free_y(track_y[net], left, right, width), left, right, width)

        # narrow pins first, since their drops have one place
        pending = sorted(self.landings, key=lambda landing: (landing.along_x and landing.box[2] - landing.box[0] > 2 * DROP_WIDTH, landing.where))
        for landing in pending:
            self._drop(landing)

        # trim each track to its drops
        for net, track in self.tracks.items():
            xs = [box[0] for owner, box in self.drops if owner == net] + [box[2] for owner, box in self.drops if owner == net]
            track.left, track.right = min(xs), max(xs)
            if track.right - track.left < SHORTEST:
                track.right = track.left + SHORTEST

    def _free_y(self, wanted, left, right, width):
        for step in range(0, 4000):
            for y in ((wanted + step * STEP, wanted - step * STEP) if step else (wanted,)):
                y = _snap(y)
                box = (left, y - width // 2, right, y + width // 2)
                space = MET4_SPACE + 100 if max(width, TRACK_WIDTH) < WIDE_METAL else 500
                if all(_apart(box, (other.left, other.y - other.width // 2, other.right, other.y + other.width // 2), space)
                       for other in self.tracks.values()):
                    return y
        raise LayoutError(f"no free m4 track near y = {wanted / 1000:g} um")

    def _drop(self, landing):
        track = self.tracks[landing.net]
        left, bottom, right, top = landing.box
        half = DROP_WIDTH // 2
        if landing.along_x:
            middle = _snap((left + right) // 2)
            places = [(middle + sign * step * STEP, _snap((bottom + top) // 2)) for step in range(0, (right - left) // (2 * STEP) + 1)
                      for sign in ((1, -1) if step else (1,))]
            places = [(x, y) for x, y in places if left + PIN_MARGIN <= x <= right - PIN_MARGIN] or [(middle, _snap((bottom + top) // 2))]
        else:
            low, high = bottom + PIN_MARGIN, top - PIN_MARGIN
            nearest = min(max(track.y, low), high)
            places = [(_snap((left + right) // 2), _snap(nearest - sign * step * STEP)) for step in range(0, (high - low) // STEP + 1)
                      for sign in ((1, -1) if step else (1,))]
            places = [(x, y) for x, y in places if low <= y <= high] or [(_snap((left + right) // 2), _snap((bottom + top) // 2))]
        for x, y in places:
            low, high = min(y, track.y) - half, max(y, track.y) + half
            if high - low < SHORTEST:
                low, high = (y - SHORTEST // 2, y + SHORTEST // 2) if y == track.y else (low, low + SHORTEST) if y > track.y else (high - SHORTEST, high)
            drop = (x - half, low, x + half, high)
            pad = (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            if any(not _apart(drop, box, MET3_SPACE) for _, box in self.drops):
                continue
            if landing.layer == layers.MET1:
                if any(not _apart(pad, box, MET2_SPACE) for box in self.blocked_m2):
                    continue
                if any(owner != landing.net and not _apart(pad, box, MET2_SPACE) for owner, box in self.pads):
                    continue
            self.drops.append((landing.net, drop))
            if landing.layer == layers.MET1:
                self.pads.append((landing.net, pad))
                self.vias.append((layers.VIA, (x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)))
            self.vias.append((layers.VIA2, (x - VIA2_SIZE // 2, y - VIA2_SIZE // 2, x + VIA2_SIZE // 2, y + VIA2_SIZE // 2)))
            self.vias.append((layers.VIA3, (x - VIA3_SIZE // 2, track.y - VIA3_SIZE // 2, x + VIA3_SIZE // 2, track.y + VIA3_SIZE // 2)))
            return
        raise LayoutError(f"no room for the drop of {landing.net} from {landing.where} at "
                          f"({left / 1000:g}, {bottom / 1000:g}) to ({right / 1000:g}, {top / 1000:g}) um")

    def draw(self, cell, ports):
        for _, box in self.drops:
            add_box(cell, layers.MET3, box)
        for _, box in self.pads:
            add_box(cell, layers.MET2, box)
        for layer, box in self.vias:
            add_box(cell, layer, box)
        pins = []
        for net, track in self.tracks.items():
            box = (track.left, track.y - track.width // 2, track.right, track.y + track.width // 2)
            add_box(cell, layers.MET4, box)
            if net in ports:
                pins.append(add_pin(cell, net, layers.MET4, box))
        return pins


def blocked(cell, layer):
    """Boxes of every polygon of the layer in a flattened copy of the cell, in nm."""
    flat = cell.copy(cell.name + "_blocked").flatten()
    found = []
    for polygon in flat.get_polygons(layer=layer[0], datatype=layer[1]):
        (left, bottom), (right, top) = polygon.bounding_box()
        found.append(tuple(round(value * 1000) for value in (left, bottom, right, top)))
    return found


def place(top, cell, origin):
    top.add(gdstk.Reference(cell.gds, (origin[0] / 1000, origin[1] / 1000)))


def landings(cell, origin, nets_by_pin, where):
    """The pins of a placed cell as landings on their block nets."""
    found = []
    for pin in cell.pins:
        if pin.name not in nets_by_pin:
            raise LayoutError(f"{where}: pin {pin.name} of {cell.name} has no net")
        left, bottom, right, top = pin.box
        box = (left + origin[0], bottom + origin[1], right + origin[0], top + origin[1])
        found.append(Landing(nets_by_pin[pin.name], pin.layer, box, f"{where}.{pin.name}"))
    return found
