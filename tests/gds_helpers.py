"""Shapes of a built Cell in nm, for damaging it in tests, and a digest that pins a cell down."""

import hashlib

import gdstk

from cusplib import layers

GARBAGE = b"not a gds stream\x00\xff\x13" * 64


def box_of(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return tuple(round(value * 1000) for value in (left, bottom, right, top))


def on(cell, layer):
    return [p for p in cell.gds.polygons if (p.layer, p.datatype) == layer]


def boxes(cell, layer):
    return sorted(box_of(p) for p in on(cell, layer))


def add(cell, layer, *rectangles):
    for left, bottom, right, top in rectangles:
        cell.gds.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=layer[0], datatype=layer[1]))
    return cell


def remove(cell, layer, box):
    [polygon] = [p for p in on(cell, layer) if box_of(p) == box]
    cell.gds.remove(polygon)
    return cell


def digest(gds_cell, spice):
    """Lines that pin a cell down: a hash of its subcircuit, a count and hash of its shapes on each layer, and its
    labels, all in nm."""
    names = {value: name for name, value in vars(layers).items() if isinstance(value, tuple) and len(value) == 2}
    shapes = {}
    for polygon in gds_cell.polygons:
        points = tuple((round(x * 1000), round(y * 1000)) for x, y in polygon.points)
        shapes.setdefault(names[(polygon.layer, polygon.datatype)], []).append(points)
    lines = [f"cell {gds_cell.name}", f"spice {hashlib.sha256(spice.encode()).hexdigest()}"]
    for name, found in sorted(shapes.items()):
        lines.append(f"layer {name} {len(found)} {hashlib.sha256(repr(sorted(found)).encode()).hexdigest()}")
    for label in sorted(gds_cell.labels, key=lambda label: (label.text, label.layer, label.texttype)):
        x, y = (round(value * 1000) for value in label.origin)
        lines.append(f"label {label.text} {names[(label.layer, label.texttype)]} {x} {y}")
    return lines
