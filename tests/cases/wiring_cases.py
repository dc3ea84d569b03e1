"""Metal and via rule measurements on drawn wiring, and damaged copies for their tests."""

from __future__ import annotations

from itertools import combinations

import gdstk
import numpy as np

from tests.cases.primitive_cases import RULES, SLACK, _on, _swap, boxes, enclosure, merged, smallest_spacing

METALS = ("met1", "met2", "met3", "met4")

# cut: lower and upper metal, each with its enclosure on every side, the enclosure it needs on
# two opposite sides where the rule is directional, and the rule's names
CUTS = {
    "via": (RULES.via, RULES.via_spacing, "via.2", (
        ("met1", RULES.met_enclosure_via, RULES.met_end_enclosure_via, "via.4a / via.5a"),
        ("met2", RULES.met_enclosure_via, RULES.met_end_enclosure_via, "met2.4 / met2.5"),
    )),
    "via2": (RULES.via2, RULES.via2_spacing, "via2.2", (
        ("met2", RULES.met2_enclosure_via2, RULES.met2_end_enclosure_via2, "via2.4 / via2.4a"),
        ("met3", RULES.met3_enclosure_via2, None, "met3.4"),
    )),
    "via3": (RULES.via3, RULES.via3_spacing, "via3.2", (
        ("met3", RULES.met3_enclosure_via3, RULES.met3_end_enclosure_via3, "via3.4 / via3.5"),
        ("met4", RULES.met4_enclosure_via3, None, "met4.3"),
    )),
}


def _width(box: np.ndarray) -> float:
    return float(min(box[2] - box[0], box[3] - box[1]))


def _gap(a: np.ndarray, b: np.ndarray) -> float:
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return float(np.hypot(dx, dy))


def metal_faults(cell: gdstk.Cell, layer: str) -> list[str]:
    """Width, spacing and area of every shape on `layer`; spacing is taken between rectangles
    of different pieces, with the wide-metal rule next to a rectangle wider than 3 um."""
    faults = []
    least = getattr(RULES, f"{layer}_width")
    rectangles = boxes(cell, layer)
    if any(_width(box) < least - SLACK for box in rectangles):
        faults.append(f"{layer} narrower than its minimum width")

    pieces = merged(cell, layer)
    owner = []
    for box in rectangles:
        center = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        owner.append(next(index for index, piece in enumerate(pieces) if piece.contain(center)))
    def need(a: np.ndarray, b: np.ndarray) -> float:
        wide = max(_width(a), _width(b)) > RULES.wide_metal
        return getattr(RULES, f"{layer}_wide_spacing" if wide else f"{layer}_spacing")

    if any(owner[i] != owner[j] and _gap(rectangles[i], rectangles[j]) < need(rectangles[i], rectangles[j]) - SLACK
           for i, j in combinations(range(len(rectangles)), 2)):
        faults.append(f"{layer} pieces closer than their spacing rule")

    area = getattr(RULES, f"{layer}_area")
    if any(piece.area() < area - SLACK for piece in pieces):
        faults.append(f"{layer} piece under its minimum area of {area} um2")
    return faults


def _margins(holders: np.ndarray, cut: np.ndarray) -> np.ndarray | None:
    """Left, bottom, right and top margins of `cut` in the rectangles that hold it, the best of each."""
    held = [np.array((cut[0] - h[0], cut[1] - h[1], h[2] - cut[2], h[3] - cut[3]))
            for h in holders if enclosure(h, cut) >= -SLACK]
    return np.max(held, axis=0) if held else None


def via_faults(cell: gdstk.Cell) -> list[str]:
    """Size, spacing and both enclosures of every cut between metals."""
    faults = []
    for layer, (size, spacing, spacing_rule, metals) in CUTS.items():
        cuts = boxes(cell, layer)
        if not len(cuts):
            continue
        sides = np.stack([cuts[:, 2] - cuts[:, 0], cuts[:, 3] - cuts[:, 1]], axis=1)
        if np.any(np.abs(sides - size) > SLACK):
            faults.append(f"a {layer} is not {size} x {size} um")
        if len(cuts) > 1 and smallest_spacing(cuts) < spacing - SLACK:
            faults.append(f"{layer} closer than {spacing_rule}")
        for metal, least, end, rule in metals:
            holders = boxes(cell, metal)
            for cut in cuts:
                margins = _margins(holders, cut)
                short = margins is None or margins.min() < least - SLACK
                if not short and end is not None:
                    left, bottom, right, top = margins
                    short = min(left, right) < end - SLACK and min(bottom, top) < end - SLACK
                if short:
                    faults.append(f"{metal} does not enclose {layer} by {rule}")
                    break
    return faults


def wiring_faults(cell: gdstk.Cell) -> list[str]:
    return [fault for layer in METALS for fault in metal_faults(cell, layer)] + via_faults(cell)


# damaged copies

def track_narrowed(cell: gdstk.Cell, layer: str, width: float) -> None:
    """Every rectangle on `layer` made `width` um across, kept at its lower-left corner."""
    for polygon in _on(cell, layer):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 - x0 < y1 - y0:
            _swap(cell, polygon, layer, (x0, y0, x0 + width, y1))
        else:
            _swap(cell, polygon, layer, (x0, y0, x1, y0 + width))


def track_moved(cell: gdstk.Cell, layer: str, gap: float) -> None:
    """The rightmost rectangle on `layer` moved to `gap` um right of the rectangle left of it."""
    shapes = sorted(_on(cell, layer), key=lambda polygon: polygon.bounding_box()[0][0])
    left, right = shapes[-2], shapes[-1]
    edge = left.bounding_box()[1][0]
    (x0, y0), (x1, y1) = right.bounding_box()
    _swap(cell, right, layer, (edge + gap, y0, edge + gap + x1 - x0, y1))


def _holder(cell: gdstk.Cell, metal: str, cut: gdstk.Polygon) -> gdstk.Polygon:
    box = np.ravel(cut.bounding_box())
    return next(polygon for polygon in _on(cell, metal) if enclosure(np.ravel(polygon.bounding_box()), box) >= -SLACK)


def cut_to_edge(cell: gdstk.Cell, layer: str, metal: str, margin: float) -> None:
    """The lowest-left cut on `layer` moved to `margin` um from the left edge of its `metal` shape."""
    cut = min(_on(cell, layer), key=lambda polygon: tuple(np.round(polygon.bounding_box()[0], 3)))
    holder = _holder(cell, metal, cut)
    (x0, y0), (x1, y1) = cut.bounding_box()
    edge = holder.bounding_box()[0][0]
    _swap(cell, cut, layer, (edge + margin, y0, edge + margin + x1 - x0, y1))


def metal_hugging(cell: gdstk.Cell, layer: str, metal: str, margin: float) -> None:
    """Every `metal` shape that holds cuts on `layer` cut back to `margin` um around them."""
    cuts = boxes(cell, layer)
    for polygon in _on(cell, metal):
        box = np.ravel(polygon.bounding_box())
        inside = np.array([cut for cut in cuts if enclosure(box, cut) >= -SLACK]).reshape(-1, 4)
        if len(inside):
            _swap(cell, polygon, metal, (inside[:, 0].min() - margin, inside[:, 1].min() - margin,
                                         inside[:, 2].max() + margin, inside[:, 3].max() + margin))


def cut_grown(cell: gdstk.Cell, layer: str, size: float) -> None:
    cut = _on(cell, layer)[0]
    (x0, y0), _ = cut.bounding_box()
    _swap(cell, cut, layer, (x0, y0, x0 + size, y0 + size))


def cuts_closed(cell: gdstk.Cell, layer: str, spacing: float) -> None:
    """The cut right of the lowest-left one on `layer` moved to `spacing` um from it."""
    shapes = _on(cell, layer)
    first = min(shapes, key=lambda polygon: tuple(np.round(polygon.bounding_box()[0][::-1], 3)))
    (x0, y0), (x1, y1) = first.bounding_box()
    row = [polygon for polygon in shapes
           if abs(polygon.bounding_box()[0][1] - y0) < SLACK and polygon.bounding_box()[0][0] > x0 + SLACK]
    second = min(row, key=lambda polygon: polygon.bounding_box()[0][0])
    _swap(cell, second, layer, (x1 + spacing, y0, x1 + spacing + x1 - x0, y1))
