"""Rule measurements on rows of xhigh_po strips, and damaged copies for their tests."""

from __future__ import annotations

import gdstk
import numpy as np

from tests.cases.primitive_cases import (RULES, SLACK, _on, _rectangle, _swap, boxes, enclosure, heads,
                                        implants_over, merged)

WIDTH = 0.35


def markers(cell: gdstk.Cell) -> np.ndarray:
    """The resistor markers, left to right; each must be a rectangle."""
    found = []
    for polygon in merged(cell, "polyres"):
        if len(polygon.points) != 4:
            raise AssertionError("a resistor marker is bent; a row holds straight strips")
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return np.array(sorted(found), dtype=float).reshape(-1, 4)


def strip_lengths(cell: gdstk.Cell) -> list[float]:
    """The length Magic extracts for each strip: its marker's height."""
    return [round(marker[3] - marker[1], 6) for marker in markers(cell)]


def poly_gaps(cell: gdstk.Cell) -> list[float]:
    """Edge-to-edge distance from each poly piece to the next one on its right."""
    pieces = sorted(tuple(np.ravel(polygon.bounding_box())) for polygon in merged(cell, "poly"))
    return [round(right[0] - left[2], 6) for left, right in zip(pieces, pieces[1:])]


def row_heads(cell: gdstk.Cell) -> list[np.ndarray]:
    """The heads strip by strip from the left, each strip's bottom head first."""
    return sorted(heads(cell), key=lambda box: (round(box[0], 3), box[1]))


def head_fault(cell: gdstk.Cell, head: np.ndarray) -> str | None:
    """What a head lacks: a 0.19 x 2.0 um licon slot at the marker under li, mcon and met1."""
    slots = [slot for slot in boxes(cell, "licon") if enclosure(head, slot) >= -SLACK]
    if len(slots) != 1:
        return f"holds {len(slots)} licon slots, not one"
    slot = slots[0]
    across, along = sorted((slot[2] - slot[0], slot[3] - slot[1]))
    if abs(across - RULES.head_slot) > SLACK or abs(along - RULES.head_slot_length) > SLACK:
        return f"licon slot is {across:.3f} x {along:.3f} um"
    gaps = sorted((slot[0] - head[0], slot[1] - head[1], head[2] - slot[2], head[3] - slot[3]))
    if abs(gaps[0]) > SLACK or any(abs(gap - RULES.poly_enclosure_licon) > SLACK for gap in gaps[1:]):
        return "licon slot is not 0.08 um inside the poly and at the marker"
    cover = [li for li in boxes(cell, "li") if enclosure(li, slot) >= -SLACK]
    if not cover:
        return "no li over the slot"
    cuts = [cut for cut in boxes(cell, "mcon") if enclosure(cover[0], cut) >= -SLACK]
    met1 = boxes(cell, "met1")
    if not cuts or any(all(enclosure(metal, cut) < -SLACK for metal in met1) for cut in cuts):
        return "no mcon from li to met1"
    return None


def row_faults(cell: gdstk.Cell) -> list[str]:
    """Every rule of the row's own drawing that `cell` breaks."""
    faults = []
    found = markers(cell)
    for index, marker in enumerate(found):
        if abs(marker[2] - marker[0] - WIDTH) > SLACK:
            faults.append(f"strip {index} is {marker[2] - marker[0]:.3f} um wide, not {WIDTH}")
    if any(gap < RULES.resistor_leg_spacing - SLACK for gap in poly_gaps(cell)):
        faults.append("strips closer than poly.9")
    ends = row_heads(cell)
    if len(ends) != 2 * len(found):
        faults.append(f"{len(ends)} heads for {len(found)} strips")
    for index, head in enumerate(ends):
        fault = head_fault(cell, head)
        if fault:
            faults.append(f"head {index} {fault}")
    return faults


def implant_faults(cell: gdstk.Cell, implant: str = "urpm") -> list[str]:
    """The row's implant, psdm and npc as one rectangle each over the whole row, with the kit's margins."""
    poly = boxes(cell, "poly")
    extent = np.array((poly[:, 0].min(), poly[:, 1].min(), poly[:, 2].max(), poly[:, 3].max()))
    return implants_over(cell, extent, "row", implant)


def head_groups(cell: gdstk.Cell) -> list[int]:
    """How many heads each met1 piece touches, for the pieces that touch any."""
    slots = boxes(cell, "licon")
    counts = []
    for piece in merged(cell, "met1"):
        inside = sum(1 for slot in slots if piece.contain(((slot[0] + slot[2]) / 2, (slot[1] + slot[3]) / 2)))
        if inside:
            counts.append(inside)
    return sorted(counts)


# damaged copies

def _strip_shapes(cell: gdstk.Cell, index: int, layers) -> list[tuple[str, gdstk.Polygon]]:
    x0, _, x1, _ = markers(cell)[index]
    found = []
    for layer in layers:
        for polygon in _on(cell, layer):
            (a, _), (b, _) = polygon.bounding_box()
            if a >= x0 - SLACK and b <= x1 + SLACK:
                found.append((layer, polygon))
    return found


def slot_removed(cell: gdstk.Cell, index: int) -> None:
    """The licon slot of head `index`, counted as row_heads counts."""
    head = row_heads(cell)[index]
    for slot in _on(cell, "licon"):
        if enclosure(head, np.ravel(slot.bounding_box())) >= -SLACK:
            cell.remove(slot)


def strip_moved(cell: gdstk.Cell, index: int, gap: float) -> None:
    """Strip `index`, with its heads, moved to `gap` um from the strip on its left."""
    left = markers(cell)[index - 1]
    shift = left[2] + gap - markers(cell)[index][0]
    for layer, polygon in _strip_shapes(cell, index, ("poly", "polyres", "licon", "li", "mcon", "met1")):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        _swap(cell, polygon, layer, (x0 + shift, y0, x1 + shift, y1))


def marker_narrowed(cell: gdstk.Cell, index: int, width: float) -> None:
    """Strip `index` with its body and marker `width` um wide, kept at its left edge."""
    x0, y0, _, y1 = markers(cell)[index]
    for layer in ("polyres", "poly"):
        for polygon in _on(cell, layer):
            (a, b), (c, d) = polygon.bounding_box()
            if abs(a - x0) < SLACK and b <= y0 + SLACK and d >= y1 - SLACK:
                cell.remove(polygon)
                if layer == "poly":
                    cell.add(_rectangle("poly", a, b, a + WIDTH, y0))
                    cell.add(_rectangle("poly", a, y1, a + WIDTH, d))
                cell.add(_rectangle(layer, a, y0, a + width, y1))


def bar_shortened(cell: gdstk.Cell, cut: float) -> None:
    """The widest met1 shape cut back by `cut` um at its right end."""
    bar = max(_on(cell, "met1"), key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
    (x0, y0), (x1, y1) = bar.bounding_box()
    _swap(cell, bar, "met1", (x0, y0, x1 - cut, y1))

