"""Damaged copies of the input device's layout for the layout check's tests."""

from __future__ import annotations

from pathlib import Path

import gdstk

from eupyx.kits import load

KIT = load("sky130")


def _cell(library: gdstk.Library, name: str) -> gdstk.Cell:
    return next(cell for cell in library.cells if cell.name == name)


def _remove(cell: gdstk.Cell, polygons) -> None:
    for polygon in polygons:
        cell.remove(polygon)


def _on(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if polygon.layer == number and polygon.datatype == datatype]


def _replace(cell: gdstk.Cell, layer: str, shapes) -> None:
    number, datatype = KIT.LAYERS[layer]
    _remove(cell, _on(cell, layer))
    for shape in shapes:
        shape.layer, shape.datatype = number, datatype
        cell.add(shape)


def _nwell_ring_taps(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    nsdm = _on(cell, "nsdm")
    return [tap for tap in _on(cell, "tap") if gdstk.boolean(tap, nsdm, "and")]


def _left_side(cell: gdstk.Cell) -> gdstk.Polygon:
    def key(polygon):
        (x0, _), (x1, _) = polygon.bounding_box()
        return (round(x0, 3), x1 - x0)

    return min(_nwell_ring_taps(cell), key=key)


def ring_gap(cell: gdstk.Cell, gap: float = 0.005) -> None:
    """Cut the n-well ring's tap across its left side, one grid wide."""
    left = _left_side(cell)
    (x0, y0), (x1, y1) = left.bounding_box()
    y = round((y0 + y1) / 2, 3)
    cut = gdstk.rectangle((x0 - 1, y), (x1 + 1, y + gap))
    _replace(cell, "tap", gdstk.boolean(_on(cell, "tap"), cut, "not"))


def ring_deleted(cell: gdstk.Cell) -> None:
    _remove(cell, _nwell_ring_taps(cell))


def ring_contacts_spaced(cell: gdstk.Cell, gap: float) -> None:
    """Redraw the contacts on the n-well ring's left side with `gap` between their edges."""
    left = _left_side(cell)
    (x0, y0), (x1, y1) = left.bounding_box()
    contacts = [polygon for polygon in _on(cell, "licon")
                if x0 <= polygon.bounding_box()[0][0] and polygon.bounding_box()[1][0] <= x1
                and y0 <= polygon.bounding_box()[0][1] and polygon.bounding_box()[1][1] <= y1]
    _remove(cell, contacts)
    size = KIT.RULES.licon
    x = (x0 + x1 - size) / 2
    number, datatype = KIT.LAYERS["licon"]
    y = y0
    while y + size <= y1:
        cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=number, datatype=datatype))
        y += size + gap


def _stripes(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    diffusion = max(_on(cell, "diff"), key=lambda polygon: polygon.area())
    (_, y0), (_, y1) = diffusion.bounding_box()
    stripes = [polygon for polygon in _on(cell, "poly")
               if polygon.bounding_box()[0][1] < y0 and polygon.bounding_box()[1][1] > y1]
    return sorted(stripes, key=lambda polygon: polygon.bounding_box()[0][0])


def dummy_removed(cell: gdstk.Cell, side: str) -> None:
    stripes = _stripes(cell)
    cell.remove(stripes[0] if side == "left" else stripes[-1])


def dummy_lengthened(cell: gdstk.Cell, side: str, extra: float) -> None:
    stripes = _stripes(cell)
    stripe = stripes[0] if side == "left" else stripes[-1]
    (x0, y0), (x1, y1) = stripe.bounding_box()
    cell.remove(stripe)
    number, datatype = KIT.LAYERS["poly"]
    cell.add(gdstk.rectangle((x0, y0), (x1 + extra, y1), layer=number, datatype=datatype))


def second_pmos(cell: gdstk.Cell, first: bool) -> None:
    """A small PMOS diffusion in the well, stored before or after the device's own shapes."""
    shapes = [gdstk.rectangle((1.0, -1.6), (1.6, -1.3), layer=KIT.LAYERS[layer][0], datatype=KIT.LAYERS[layer][1])
              for layer in ("diff", "psdm")]
    polygons = list(cell.polygons)
    if first:
        _remove(cell, polygons)
        cell.add(*shapes, *polygons)
    else:
        cell.add(*shapes)


def write(cell: gdstk.Cell, path: Path) -> Path:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def damaged(source: Path, target: Path, damage, *arguments) -> Path:
    cell = _cell(gdstk.read_gds(str(source)), "csa_input").copy("csa_input")
    damage(cell, *arguments)
    return write(cell, target)
