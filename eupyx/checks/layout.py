"""Layout check of the input device: a dummy at each end and closed, contacted guard rings."""

from __future__ import annotations

import argparse
import sys
from collections import Counter
from pathlib import Path

import gdstk

from ..kits import KitError, load

# every point of a ring's tap lies this close to one of its contacts
CONTACT_REACH = 0.6
GRID_SLACK = 0.001


class LayoutError(RuntimeError):
    pass


def read_cell(path: Path, name: str) -> gdstk.Cell:
    if not path.is_file():
        raise LayoutError(f"no GDS file at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError or OSError for a broken stream
        raise LayoutError(f"{path} is not a readable GDS file: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LayoutError(f"{path} has no cell {name}")
    return cells[name]


def _layer(cell: gdstk.Cell, kit, name: str) -> list[gdstk.Polygon]:
    number, datatype = kit.LAYERS[name]
    return cell.get_polygons(layer=number, datatype=datatype)


def _and(a, b):
    return gdstk.boolean(a, b, "and") if a and b else []


def _not(a, b):
    return gdstk.boolean(a, b, "not") if b else list(a)


def _box(polygon: gdstk.Polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def _center(polygon: gdstk.Polygon):
    x0, y0, x1, y1 = _box(polygon)
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _encloses(ring: list[gdstk.Polygon], inside: gdstk.Polygon, extent) -> bool:
    """True when `ring` separates `inside` from the space beyond the whole cell."""
    (x0, y0), (x1, y1) = extent
    frame = gdstk.rectangle((x0 - 10, y0 - 10), (x1 + 10, y1 + 10))
    free = gdstk.boolean(frame, ring, "not")
    point = _center(inside)
    corner = (x0 - 5, y0 - 5)
    return not any(piece.contain(point) and piece.contain(corner) for piece in free)


def _ring_faults(what: str, tap, licon, li, inside: gdstk.Polygon, extent) -> list[str]:
    if not tap:
        return [f"no {what}"]
    if not _encloses(tap, inside, extent):
        return [f"{what} is open"]
    faults = []
    contacts = _and(licon, tap)
    if not contacts:
        return [f"{what} has no contacts"]
    if _not(contacts, li):
        faults.append(f"{what} has contacts not covered by li")
    reach = gdstk.offset(contacts, CONTACT_REACH, join="miter")
    bare = [piece for piece in _not(tap, reach) if piece.area() > GRID_SLACK**2]
    if bare:
        x, y = _center(bare[0])
        faults.append(f"{what} has {len(bare)} stretch(es) without contacts, the first near ({x:.3f}, {y:.3f})")
    return faults


def check_input_device(path: Path, name: str, kit) -> list[str]:
    """The faults of the guarded input device in cell `name`; an empty list passes."""
    cell = read_cell(path, name)
    layers = {layer: _layer(cell, kit, layer) for layer in
              ("diff", "tap", "poly", "licon", "li", "nsdm", "psdm", "nwell")}
    nwell = gdstk.boolean(layers["nwell"], [], "or") if layers["nwell"] else []
    pdiff = _and(_and(layers["diff"], layers["psdm"]), nwell)
    if not pdiff:
        return ["no PMOS diffusion in an n-well"]
    device = max(pdiff, key=lambda polygon: polygon.area())
    extent = cell.bounding_box()
    faults = []

    # gate stripes across the device, and which poly piece each belongs to
    x0, y0, x1, y1 = _box(device)
    stripes = [piece for piece in _and(layers["poly"], [device])
               if _box(piece)[1] <= y0 + GRID_SLACK and _box(piece)[3] >= y1 - GRID_SLACK]
    if len(stripes) < 3:
        faults.append(f"{len(stripes)} poly stripes cross the device, a gate and two dummies need 3")
    else:
        stripes.sort(key=lambda piece: _box(piece)[0])
        poly = gdstk.boolean(layers["poly"], [], "or")
        owner = [next((index for index, piece in enumerate(poly) if piece.contain(_center(stripe))), -1)
                 for stripe in stripes]
        gate = Counter(owner).most_common(1)[0][0]
        lengths = sorted(_box(stripe)[2] - _box(stripe)[0] for stripe, group in zip(stripes, owner) if group == gate)
        length = lengths[len(lengths) // 2]
        for side, index in (("left", 0), ("right", -1)):
            if owner[index] == gate:
                faults.append(f"no dummy at the {side} end of the device")
                continue
            dummy = _box(stripes[index])[2] - _box(stripes[index])[0]
            if abs(dummy - length) > GRID_SLACK:
                faults.append(f"dummy at the {side} end is {dummy:.3f} um long, the gates {length:.3f} um")

    # n-well guard ring around the device, substrate ring around the well
    ntap = _and(_and(layers["tap"], layers["nsdm"]), nwell)
    faults += _ring_faults("n-well guard ring", ntap, layers["licon"], layers["li"], device, extent)
    ptap = _not(_and(layers["tap"], layers["psdm"]), nwell)
    well = next((piece for piece in nwell if piece.contain(_center(device))), None)
    if well is None:
        faults.append("the device is not inside one n-well")
    else:
        faults += _ring_faults("substrate ring", ptap, layers["licon"], layers["li"], well, extent)
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m eupyx.checks.layout", description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--kit", required=True)
    arguments = parser.parse_args(argv)
    try:
        faults = check_input_device(arguments.gds, arguments.cell, load(arguments.kit))
    except (LayoutError, KitError) as error:
        print(f"layout check FAIL {arguments.cell}: {error}")
        return 1
    for fault in faults:
        print(f"layout check: {arguments.cell}: {fault}")
    if faults:
        print(f"layout check FAIL {arguments.cell}: {len(faults)} fault(s)")
        return 1
    print(f"layout check PASS {arguments.cell}: dummies at both ends, guard rings closed and contacted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
