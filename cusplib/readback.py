"""Reading a built GDS back for the layout checks, in nm."""

from pathlib import Path

import gdstk

from . import layers
from .rules import GRID


def netlist_text(path):
    """The text of the netlist that a layout check compares with, and an empty list; or None and the problem."""
    path = Path(path)
    if not path.is_file():
        return None, [f"{path}: no such netlist"]
    try:
        return path.read_text(), []
    except (OSError, UnicodeDecodeError) as error:
        return None, [f"{path}: not a readable netlist ({error})"]


def load(gds_path, name):
    """The named cell, flattened, and an empty list; or None and the problem."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        return None, [f"{gds_path}: no such GDS"]
    try:
        library = gdstk.read_gds(gds_path)
    except Exception as error:  # gdstk raises several types on a damaged file
        return None, [f"{gds_path}: not a readable GDS ({error})"]
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        return None, [f"{gds_path}: no cell {name}"]
    return cells[name].copy(name + "_flat").flatten(), []


def boxes(cell, layer):
    """(left, bottom, right, top, is_rectangle) of every polygon on the layer."""
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        box_area = (max(xs) - min(xs)) * (max(ys) - min(ys))
        found.append((min(xs), min(ys), max(xs), max(ys), len(points) == 4 and abs(polygon.area() * 1e6 - box_area) < 1))
    return found


def polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def labels(cell, layer, text):
    """Positions in nm of the labels with this text on the layer."""
    return [(round(label.origin[0] * 1000), round(label.origin[1] * 1000)) for label in cell.get_labels(layer=layer[0], texttype=layer[1])
            if label.text == text]


def merged(shapes):
    return gdstk.boolean(shapes, [], "or", precision=1e-3) if shapes else []


def rectangle(box):
    return gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000))


def bounds(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)


def overlaps(box, shapes):
    return any(piece.area() > 1e-7 for piece in gdstk.boolean([rectangle(box)], shapes, "and", precision=1e-3))


def uncovered(inner, outer, by_nm=0):
    """Parts of inner, grown by by_nm, that outer does not cover."""
    if not inner:
        return []
    grown_inner = gdstk.offset(inner, by_nm / 1000, join="miter", precision=1e-3) if by_nm else inner
    return [polygon for polygon in gdstk.boolean(grown_inner, outer, "not", precision=1e-3) if polygon.area() > 1e-7]


def enclosure(inner, outer):
    """Smallest enclosure in nm of inner by outer, to the grid, for messages."""
    for by in range(0, 2000, GRID):
        if uncovered(inner, outer, by):
            return by - GRID
    return 2000


def where(polygons):
    (left, bottom), _ = polygons[0].bounding_box()
    return f"({left:.3f}, {bottom:.3f})"


def inside(box, area):
    return area[0] <= box[0] and area[1] <= box[1] and box[2] <= area[2] and box[3] <= area[3]


class Nets:
    """Connected pieces of diffusion less gates, tap, poly, li, m1 and m2, joined through licon, mcon and via1 and
    named by the text labels on li, m1 and m2. A piece that no label reaches gets no name. As in Magic, two pieces
    of one layer that share a stretch of edge are one net, and two that meet only at a corner are not."""

    def __init__(self, cell):
        self.pieces = {
            "sd": _pieces(gdstk.boolean(polygons(cell, layers.DIFF), polygons(cell, layers.POLY), "not", precision=1e-3)),
            "tap": _pieces(polygons(cell, layers.TAP)),
            "poly": _pieces(polygons(cell, layers.POLY)),
            "li": _pieces(polygons(cell, layers.LI)),
            "m1": _pieces(polygons(cell, layers.MET1)),
            "m2": _pieces(polygons(cell, layers.MET2)),
        }
        self.parent = {(layer, index): (layer, index) for layer, found in self.pieces.items() for index in range(len(found))}

        # Join pieces that share an edge. The union can return such pieces as separate polygons, for example when
        # a strap crosses the shared edge beside the join.
        for layer, found in self.pieces.items():
            for first, second in touching(found):
                self._join((layer, first), (layer, second))

        for cut, lower, upper in ((layers.LICON, ("sd", "tap", "poly"), ("li",)),
                                  (layers.MCON, ("li",), ("m1",)),
                                  (layers.VIA, ("m1",), ("m2",))):
            centres = [((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000) for box in boxes(cell, cut)]
            below, above = self._holders(centres, lower), self._holders(centres, upper)
            for number in range(len(centres)):
                if number in below and number in above:
                    self._join(below[number], above[number])

        self.names = {}
        for label_layer, layer in ((layers.LI_LABEL, "li"), (layers.MET1_LABEL, "m1"), (layers.MET2_LABEL, "m2")):
            for label in cell.get_labels(layer=label_layer[0], texttype=label_layer[1]):
                piece = self.piece_at(layer, label.origin)
                if piece is not None:
                    self.names.setdefault(self._root(piece), set()).add(label.text)

    def piece_at(self, layer, point):
        """(layer, index) of the piece holding the point (in um), or None."""
        for index, polygon in enumerate(self.pieces[layer]):
            if gdstk.inside([point], [polygon])[0]:
                return layer, index
        return None

    def net(self, piece):
        """A key that is equal for every piece of one net, or None for no piece."""
        return None if piece is None else self._root(piece)

    def name(self, piece):
        """The label of the net, several joined by '+', or None when the net has none."""
        if piece is None:
            return None
        found = self.names.get(self._root(piece))
        return "+".join(sorted(found)) if found else None

    def _holders(self, centres, layers_below):
        held = {}
        for layer in layers_below:
            for index, polygon in enumerate(self.pieces[layer]):
                for number, inside in enumerate(gdstk.inside(centres, [polygon])):
                    if inside:
                        held.setdefault(number, (layer, index))
        return held

    def _root(self, piece):
        while self.parent[piece] != piece:
            self.parent[piece] = self.parent[self.parent[piece]]
            piece = self.parent[piece]
        return piece

    def _join(self, first, second):
        self.parent[self._root(first)] = self._root(second)


def _pieces(shapes):
    return [piece for piece in merged(shapes) if piece.area() > 1e-7]


def touching(polygons):
    """Index pairs (i, j), i < j, of the polygons that share a stretch of edge."""
    outlines = [_outline(polygon) for polygon in polygons]
    extents = [(min(x for x, _ in points), min(y for _, y in points), max(x for x, _ in points), max(y for _, y in points))
               for points in outlines]
    pairs = []
    for second in range(len(outlines)):
        for first in range(second):
            near = all(extents[first][axis] <= extents[second][axis + 2] and extents[second][axis] <= extents[first][axis + 2]
                       for axis in (0, 1))
            if near and shares_edge(outlines[first], outlines[second]):
                pairs.append((first, second))
    return pairs


def shares_edge(first, second):
    """Whether two outlines, as lists of points in nm, share a piece of boundary longer than a point."""
    return any(_runs_along(edge, other) for edge in _edges(first) for other in _edges(second))


def _outline(polygon):
    return [(round(x * 1000), round(y * 1000)) for x, y in polygon.points]


def _edges(points):
    return list(zip(points, points[1:] + points[:1]))


def _runs_along(edge, other):
    """Whether other lies on the line of edge and covers more than a point of it."""
    (start_x, start_y), (end_x, end_y) = edge
    run_x, run_y = end_x - start_x, end_y - start_y
    if any(run_x * (y - start_y) - run_y * (x - start_x) for x, y in other):
        return False
    low, high = sorted(run_x * (x - start_x) + run_y * (y - start_y) for x, y in other)
    return min(high, run_x * run_x + run_y * run_y) > max(low, 0)
