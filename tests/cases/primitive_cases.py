"""Rule measurements on drawn MIMs and xhigh_po resistors, and damaged copies for their tests."""

from __future__ import annotations

import gdstk
import numpy as np

from eupyx.kits import load

KIT = load("sky130")
RULES = KIT.RULES
SLACK = 1e-6


def boxes(cell: gdstk.Cell, layer: str) -> np.ndarray:
    """Bounding boxes (x0, y0, x1, y1) of every shape on `layer`, which must be rectangles."""
    number, datatype = KIT.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            if len(polygon.points) != 4:
                raise AssertionError(f"{layer} holds a shape that is not a rectangle")
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return np.array(found, dtype=float).reshape(-1, 4)


def merged(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = KIT.LAYERS[layer]
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    return gdstk.boolean(shapes, [], "or")


def enclosure(outer: np.ndarray, inner: np.ndarray) -> float:
    """The least margin by which `outer` holds `inner`, negative where it does not."""
    return float(min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3]))


def smallest_spacing(cuts: np.ndarray, chunk: int = 256) -> float:
    """Least edge-to-edge distance between any two of `cuts`."""
    best = np.inf
    for start in range(0, len(cuts), chunk):
        a = cuts[start:start + chunk, None, :]
        b = cuts[None, :, :]
        dx = np.maximum(0, np.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]))
        dy = np.maximum(0, np.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]))
        distance = np.hypot(dx, dy)
        rows = np.arange(len(a))
        distance[rows, rows + start] = np.inf
        best = min(best, float(distance.min()))
    return best


def _holding(holders: np.ndarray, box: np.ndarray) -> np.ndarray | None:
    for holder in holders:
        if enclosure(holder, box) >= -SLACK:
            return holder
    return None


def mim_faults(cell: gdstk.Cell) -> list[str]:
    """Every rule of the MIM's own drawing that `cell` breaks."""
    faults = []
    capms = boxes(cell, "capm")
    if len(capms) != 1:
        return [f"{len(capms)} capm rectangles, not one"]
    capm = capms[0]
    if min(capm[2] - capm[0], capm[3] - capm[1]) < RULES.capm_width - SLACK:
        faults.append("capm is narrower than capm.1")

    plate = _holding(boxes(cell, "met3"), capm)
    if plate is None or enclosure(plate, capm) < RULES.met3_enclosure_capm - SLACK:
        faults.append("met3 does not enclose capm by capm.3")

    vias = boxes(cell, "via3")
    on_capm = np.array([via for via in vias if enclosure(capm, via) > -RULES.via3]).reshape(-1, 4)
    if len(on_capm) == 0:
        return faults + ["no via3 on capm"]
    sizes = np.round(np.stack([on_capm[:, 2] - on_capm[:, 0], on_capm[:, 3] - on_capm[:, 1]], axis=1), 6)
    if not np.all(np.abs(sizes - RULES.via3) < SLACK):
        faults.append("a via3 is not 0.2 x 0.2 um")
    if smallest_spacing(vias) < RULES.via3_spacing - SLACK:
        faults.append("via3 closer than via3.2")
    if min(enclosure(capm, via) for via in on_capm) < RULES.capm_enclosure_via3 - SLACK:
        faults.append("capm does not enclose via3 by capm.4")
    met4 = boxes(cell, "met4")
    if any(plate is None or enclosure(plate, via) < RULES.met3_enclosure_via3 - SLACK for via in on_capm):
        faults.append("met3 does not enclose via3 by via3.4")
    for via in on_capm:
        holder = _holding(met4, via)
        if holder is None or enclosure(holder, via) < RULES.met4_enclosure_via3 - SLACK:
            faults.append("met4 does not enclose via3 by m4.3")
            break

    # other met3 from the bottom plate, taken as capm grown by 0.14 (capm.2b_a)
    grown = capm + np.array([-1, -1, 1, 1]) * RULES.met3_enclosure_capm
    for polygon in merged(cell, "met3"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if polygon.contain_any(*capm.reshape(2, 2)):
            continue
        gap = smallest_spacing(np.array([grown, (x0, y0, x1, y1)]))
        if gap < RULES.bottom_plate_spacing - SLACK:
            faults.append("met3 closer to the bottom plate than capm.2b_a")
    return faults


def corners(polygon: gdstk.Polygon) -> int:
    """Corner squares of a rectilinear path: two vertices each beyond the four of a bar."""
    points = polygon.points
    turning = 0
    for index in range(len(points)):
        before, here, after = points[index - 1], points[index], points[(index + 1) % len(points)]
        (ax, ay), (bx, by) = here - before, after - here
        if abs(ax * by - ay * bx) > 1e-9:
            turning += 1
    return (turning - 4) // 2


def extracted_length(cell: gdstk.Cell, width: float) -> float:
    """The body length Magic extracts: the marker's centre line, half a width per corner square."""
    markers = merged(cell, "polyres")
    if len(markers) != 1:
        raise AssertionError(f"{len(markers)} resistor marker pieces, not one")
    marker = markers[0]
    return marker.area() / width - 0.5 * width * corners(marker)


def heads(cell: gdstk.Cell) -> list[np.ndarray]:
    """Bounding boxes of the poly beyond the resistor marker."""
    number, datatype = KIT.LAYERS["poly"]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    marker = merged(cell, "polyres")
    found = []
    for polygon in gdstk.boolean(poly, marker, "not"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(np.array((x0, y0, x1, y1)))
    return found


def head_faults(cell: gdstk.Cell) -> list[str]:
    """Each head must hold a 0.19 x 2.0 um licon slot 0.08 um inside its poly, reaching the
    marker, under li and met1 joined by mcon."""
    faults = []
    found = heads(cell)
    if len(found) != 2:
        return [f"{len(found)} resistor heads, not two"]
    slots, li, mcons, met1 = (boxes(cell, layer) for layer in ("licon", "li", "mcon", "met1"))
    for index, head in enumerate(found):
        inside = [slot for slot in slots if enclosure(head, slot) >= -SLACK]
        if len(inside) != 1:
            faults.append(f"head {index} holds {len(inside)} licon slots, not one")
            continue
        slot = inside[0]
        across, along = sorted((slot[2] - slot[0], slot[3] - slot[1]))
        if abs(across - RULES.head_slot) > SLACK or abs(along - RULES.head_slot_length) > SLACK:
            faults.append(f"head {index}: licon slot is {across:.3f} x {along:.3f} um")
        gaps = sorted((slot[0] - head[0], slot[1] - head[1], head[2] - slot[2], head[3] - slot[3]))
        if any(abs(gap - RULES.poly_enclosure_licon) > SLACK for gap in gaps[1:]) or abs(gaps[0]) > SLACK:
            faults.append(f"head {index}: licon slot is not 0.08 um inside the poly and at the marker")
        cover = _holding(li, slot)
        if cover is None:
            faults.append(f"head {index}: no li over the slot")
            continue
        cuts = [cut for cut in mcons if enclosure(cover, cut) >= -SLACK]
        if not cuts or any(_holding(met1, cut) is None for cut in cuts):
            faults.append(f"head {index}: no mcon from li to met1")
    return faults


def implant_faults(cell: gdstk.Cell, implant: str = "urpm") -> list[str]:
    """The resistor's implant (urpm for xhigh_po, rpm for high_po), psdm and npc as one rectangle
    each over the whole snake, with the kit's margins."""
    poly = merged(cell, "poly")
    (x0, y0), (x1, y1) = gdstk.Polygon(np.concatenate([shape.points for shape in poly])).bounding_box()
    return implants_over(cell, np.array((x0, y0, x1, y1)), "resistor", implant)


def implants_over(cell: gdstk.Cell, extent: np.ndarray, what: str, implant: str = "urpm") -> list[str]:
    """Faults of the resistor implants over the poly `extent`: each one rectangle, with the kit's margins."""
    faults = []
    for layer, margin in ((implant, getattr(RULES, f"{implant}_enclosure")), ("psdm", RULES.resistor_psdm_enclosure),
                          ("npc", RULES.resistor_npc_enclosure)):
        shapes = [shape for shape in boxes(cell, layer)
                  if shape[0] < extent[2] and extent[0] < shape[2] and shape[1] < extent[3] and extent[1] < shape[3]]
        if len(shapes) != 1:
            faults.append(f"{layer} is {len(shapes)} pieces over the {what}, not one rectangle")
        elif enclosure(shapes[0], extent) < margin - SLACK:
            faults.append(f"{layer} encloses the {what} by less than {margin} um")
    found = boxes(cell, implant)
    least = getattr(RULES, f"{implant}_width")
    if len(found) and min(found[0][2] - found[0][0], found[0][3] - found[0][1]) < least - SLACK:
        faults.append(f"{implant} is narrower than {implant}.1a")
    other = {"urpm": "rpm", "rpm": "urpm"}[implant]
    if len(boxes(cell, other)):
        faults.append(f"{other} over a resistor drawn under {implant}")
    return faults


# damaged copies

def _on(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def _rectangle(layer: str, x0: float, y0: float, x1: float, y1: float) -> gdstk.Polygon:
    number, datatype = KIT.LAYERS[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def _swap(cell: gdstk.Cell, old: gdstk.Polygon, layer: str, box) -> None:
    cell.remove(old)
    cell.add(_rectangle(layer, *box))


def _capm(cell):
    return _on(cell, "capm")[0]


def capm_narrowed(cell: gdstk.Cell, width: float) -> None:
    """capm `width` um wide, its vias and plates kept where they fit."""
    old = _capm(cell)
    (x0, y0), (x1, y1) = old.bounding_box()
    _swap(cell, old, "capm", (x0, y0, x0 + width, y1))


def _vias_on_capm(cell: gdstk.Cell) -> list[gdstk.Polygon]:
    (cx0, cy0), (cx1, cy1) = _capm(cell).bounding_box()
    return [via for via in _on(cell, "via3") if cx0 < via.bounding_box()[0][0] < cx1 and cy0 < via.bounding_box()[0][1] < cy1]


def via3_moved_to_capm_edge(cell: gdstk.Cell, margin: float) -> None:
    """The leftmost via3 on capm moved to `margin` um from capm's left edge."""
    (cx0, _), _ = _capm(cell).bounding_box()
    via = min(_vias_on_capm(cell), key=lambda polygon: polygon.bounding_box()[0][0])
    (x0, y0), (x1, y1) = via.bounding_box()
    _swap(cell, via, "via3", (cx0 + margin, y0, cx0 + margin + (x1 - x0), y1))


def via3_grown(cell: gdstk.Cell, size: float) -> None:
    """One via3 over capm made `size` um square."""
    via = _vias_on_capm(cell)[0]
    (x0, y0), _ = via.bounding_box()
    _swap(cell, via, "via3", (x0, y0, x0 + size, y0 + size))


def via3_pair_closed(cell: gdstk.Cell, spacing: float) -> None:
    """The via3 right of the first one on capm moved to `spacing` um from it."""
    on = _vias_on_capm(cell)
    first = min(on, key=lambda v: (round(v.bounding_box()[0][1], 3), v.bounding_box()[0][0]))
    (x0, y0), (x1, y1) = first.bounding_box()
    row = [v for v in on if abs(v.bounding_box()[0][1] - y0) < 1e-6 and v.bounding_box()[0][0] > x0 + 1e-6]
    second = min(row, key=lambda v: v.bounding_box()[0][0])
    start = x1 + spacing
    _swap(cell, second, "via3", (start, y0, start + (x1 - x0), y1))


def plate_shrunk(cell: gdstk.Cell, margin: float) -> None:
    """The bottom plate cut back to `margin` um around capm."""
    (cx0, cy0), (cx1, cy1) = _capm(cell).bounding_box()
    plate = next(p for p in _on(cell, "met3") if p.contain_all((cx0, cy0), (cx1, cy1)))
    _swap(cell, plate, "met3", (cx0 - margin, cy0 - margin, cx1 + margin, cy1 + margin))


def met4_shrunk(cell: gdstk.Cell, margin: float) -> None:
    """The top plate cut back to `margin` um around the via3 array."""
    (cx0, cy0), (cx1, cy1) = _capm(cell).bounding_box()
    vias = np.array([np.ravel(via.bounding_box()) for via in _vias_on_capm(cell)])
    plate = next(p for p in _on(cell, "met4") if p.contain_all(((cx0 + cx1) / 2, (cy0 + cy1) / 2)))
    box = (vias[:, 0].min() - margin, vias[:, 1].min() - margin, vias[:, 2].max() + margin, vias[:, 3].max() + margin)
    _swap(cell, plate, "met4", box)


def met3_island_near(cell: gdstk.Cell, gap: float) -> None:
    """A met3 island `gap` um left of the bottom plate, taken as capm grown by 0.14."""
    (cx0, cy0), _ = _capm(cell).bounding_box()
    edge = cx0 - RULES.met3_enclosure_capm - gap
    cell.add(_rectangle("met3", edge - 1.0, cy0 + 2.0, edge, cy0 + 3.0))


def slot_removed(cell: gdstk.Cell, index: int) -> None:
    head = heads(cell)[index]
    for slot in _on(cell, "licon"):
        (x0, y0), (x1, y1) = slot.bounding_box()
        if enclosure(head, np.array((x0, y0, x1, y1))) >= -SLACK:
            cell.remove(slot)


def slot_shortened(cell: gdstk.Cell, index: int, length: float) -> None:
    """The slot of head `index` made `length` um long, kept at the marker."""
    head = heads(cell)[index]
    for slot in _on(cell, "licon"):
        (x0, y0), (x1, y1) = slot.bounding_box()
        if enclosure(head, np.array((x0, y0, x1, y1))) >= -SLACK:
            at_top = abs(y1 - head[3]) > abs(y0 - head[1])
            box = (x0, y1 - length, x1, y1) if at_top else (x0, y0, x1, y0 + length)
            _swap(cell, slot, "licon", box)


def implant_per_leg(cell: gdstk.Cell, layer: str) -> None:
    """`layer` redrawn as one rectangle per poly shape, as a per-leg drawing would leave it."""
    margin = {"urpm": RULES.urpm_enclosure, "rpm": RULES.rpm_enclosure, "psdm": RULES.resistor_psdm_enclosure,
              "npc": RULES.resistor_npc_enclosure}[layer]
    for shape in _on(cell, layer):
        cell.remove(shape)
    for shape in _on(cell, "poly"):
        (x0, y0), (x1, y1) = shape.bounding_box()
        cell.add(_rectangle(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin))


def implant_shrunk(cell: gdstk.Cell, layer: str, amount: float) -> None:
    for shape in _on(cell, layer):
        (x0, y0), (x1, y1) = shape.bounding_box()
        _swap(cell, shape, layer, (x0 + amount, y0 + amount, x1 - amount, y1 - amount))
