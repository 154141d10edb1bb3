"""Shapes of a built Cell in nm, for damaging it in tests."""

import gdstk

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
