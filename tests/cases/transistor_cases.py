"""Rule measurements on drawn transistor blocks, and damaged copies for their tests."""

from __future__ import annotations

import gdstk
import numpy as np

from eupyx.circuit import Mos
from eupyx.kits import load
from eupyx.layout.geometry import Drawing
from eupyx.layout.transistors import mos_block
from tests.cases.primitive_cases import boxes, merged

KIT = load("sky130")
RULES = KIT.RULES
SLACK = 1e-6
# all-round enclosures of licon by diffusion (licon.5a) and by poly (licon.8)
DIFF_LICON = 0.04
POLY_LICON = 0.05

# blocks that every rule is measured on: device, finger width and length in um, fingers, dummies
BLOCKS = [
    ("nfet", 0.42, 0.15, 1, 0),
    ("nfet", 5.0, 2.0, 4, 0),
    ("nfet", 1.0, 0.15, 2, 2),
    ("nfet_lvt", 5.0, 0.5, 4, 1),
    ("nfet_lvt", 0.42, 0.35, 3, 0),
    ("pfet", 2.0, 1.0, 3, 0),
    ("pfet", 7.0, 8.0, 2, 1),
    ("pfet", 0.6, 0.15, 5, 0),
    ("pfet_lvt", 2.0, 4.0, 5, 0),
    ("pfet_lvt", 0.42, 0.35, 2, 1),
]


def mos(device="nfet", width=1.0, length=0.5, fingers=2, dummies=0, drain="d", gate="g", source="s", body="b"):
    return Mos("M1", device, drain, gate, source, body, width * 1e-6, length * 1e-6, fingers, dummies)


def block(device="nfet", width=1.0, length=0.5, fingers=2, dummies=0, **options):
    nets = {key: options.pop(key) for key in ("drain", "gate", "source", "body") if key in options}
    drawing = Drawing("block", KIT)
    geometry = mos_block(drawing, mos(device, width, length, fingers, dummies, **nets), **options)
    return drawing.cell, geometry


# measurements

def _pieces(cell: gdstk.Cell, layer: str) -> tuple[np.ndarray, np.ndarray]:
    """Every rectangle of `layer` and the index of the merged piece it belongs to."""
    shapes = boxes(cell, layer)
    pieces = merged(cell, layer)
    labels = []
    for x0, y0, x1, y1 in shapes:
        center = ((x0 + x1) / 2, (y0 + y1) / 2)
        labels.append(next(index for index, piece in enumerate(pieces) if piece.contain(center)))
    return shapes, np.array(labels)


def _distances(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    a, b = a[:, None, :], b[None, :, :]
    dx = np.maximum(0, np.maximum(b[..., 0] - a[..., 2], a[..., 0] - b[..., 2]))
    dy = np.maximum(0, np.maximum(b[..., 1] - a[..., 3], a[..., 1] - b[..., 3]))
    return np.hypot(dx, dy)


def spacing(cell: gdstk.Cell, layer: str) -> float:
    """Least distance between two separate pieces of `layer`."""
    shapes, labels = _pieces(cell, layer)
    if len(shapes) < 2:
        return np.inf
    distance = _distances(shapes, shapes)
    distance[labels[:, None] == labels[None, :]] = np.inf
    return float(distance.min())


def distance(a: np.ndarray, b: np.ndarray) -> float:
    if not len(a) or not len(b):
        return np.inf
    return float(_distances(a, b).min())


def _overlaps(shapes: np.ndarray, holders: np.ndarray) -> np.ndarray:
    if not len(holders):
        return np.zeros(len(shapes), dtype=bool)
    a, b = shapes[:, None, :], holders[None, :, :]
    inside = (a[..., 0] < b[..., 2]) & (b[..., 0] < a[..., 2]) & (a[..., 1] < b[..., 3]) & (b[..., 1] < a[..., 3])
    return inside.any(axis=1)


def enclosed(cell: gdstk.Cell, inner: np.ndarray, layer: str, dx: float, dy: float | None = None) -> bool:
    """Whether the pieces of `layer` hold every box of `inner` grown by dx and dy."""
    dy = dx if dy is None else dy
    pieces = merged(cell, layer)
    for x0, y0, x1, y1 in inner:
        grown = gdstk.rectangle((x0 - dx + SLACK, y0 - dy + SLACK), (x1 + dx - SLACK, y1 + dy - SLACK))
        if gdstk.boolean(grown, pieces, "not"):
            return False
    return True


def _one_way(cell, inner, layer, least, one_way) -> bool:
    """`least` all round and `one_way` on both sides along one axis."""
    if not enclosed(cell, inner, layer, least):
        return False
    return all(enclosed(cell, box[None], layer, one_way, least) or enclosed(cell, box[None], layer, least, one_way)
               for box in inner)


def gates(cell: gdstk.Cell) -> np.ndarray:
    poly, diff = boxes(cell, "poly"), boxes(cell, "diff")
    found = []
    for p in poly:
        for d in diff:
            box = (max(p[0], d[0]), max(p[1], d[1]), min(p[2], d[2]), min(p[3], d[3]))
            if box[0] < box[2] and box[1] < box[3]:
                found.append(box)
    return np.array(found, dtype=float).reshape(-1, 4)


def block_faults(cell: gdstk.Cell, kind: str, threshold: str | None = None) -> list[str]:
    """Every rule of the block's own drawing that `cell` breaks; `kind` is n or p."""
    diff, tap, poly, licon = (boxes(cell, layer) for layer in ("diff", "tap", "poly", "licon"))
    if not len(diff) or not len(tap) or not len(poly):
        return ["no diffusion, tap or poly"]
    faults = []
    on_diff = _overlaps(licon, diff)
    on_tap = _overlaps(licon, tap)
    on_poly = ~on_diff & ~on_tap
    channel = gates(cell)

    # poly and contacts
    if spacing(cell, "poly") < RULES.poly_spacing - SLACK:
        faults.append("poly closer than poly.2")
    if not enclosed(cell, licon[on_diff], "diff", DIFF_LICON):
        faults.append("diffusion encloses licon by less than licon.5a")
    if not _one_way(cell, licon[on_diff], "diff", DIFF_LICON, RULES.diff_enclosure_licon):
        faults.append("diffusion encloses licon by less than licon.5c")
    if not _one_way(cell, licon[on_tap], "tap", 0.0, RULES.tap_enclosure_licon):
        faults.append("tap encloses licon by less than licon.7")
    if not _one_way(cell, licon[on_poly], "poly", POLY_LICON, RULES.poly_enclosure_licon):
        faults.append("poly encloses licon by less than licon.8a")
    if not enclosed(cell, licon[on_poly], "npc", RULES.npc_enclosure_licon):
        faults.append("npc encloses poly licon by less than licon.15")
    if distance(licon[on_poly], np.concatenate([diff, tap])) < RULES.poly_licon_to_diff - SLACK:
        faults.append("poly licon closer to diffusion than licon.14")
    if distance(licon[on_diff], channel) < RULES.licon_to_gate - SLACK:
        faults.append("diffusion licon closer to a gate than licon.11")

    # implants and wells
    inside, outside = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    if not enclosed(cell, diff, inside, RULES.implant_enclosure):
        faults.append(f"{inside} encloses diffusion by less than n/psdm.5a")
    if not enclosed(cell, tap, outside, RULES.implant_enclosure):
        faults.append(f"{outside} encloses the tap by less than n/psdm.5b")
    for layer in ("nsdm", "psdm"):
        if spacing(cell, layer) < RULES.implant_width - SLACK:
            faults.append(f"{layer} closer than n/psdm.1")
    if gdstk.boolean(merged(cell, "nsdm"), merged(cell, "psdm"), "and"):
        faults.append("nsdm and psdm overlap")
    wells = boxes(cell, "nwell")
    if kind == "n" and len(wells):
        faults.append("n-well over an NMOS block")
    if kind == "p" and not enclosed(cell, diff, "nwell", RULES.nwell_enclosure_diff):
        faults.append("n-well encloses diffusion by less than difftap.8")
    if kind == "p" and not enclosed(cell, tap, "nwell", RULES.nwell_enclosure_tap):
        faults.append("n-well encloses the tap by less than difftap.10")
    if threshold and not enclosed(cell, channel, threshold, RULES.lvtn_enclosure_gate):
        faults.append("lvtn encloses gates by less than lvtn.4b")
    if not threshold and len(boxes(cell, "lvtn")):
        faults.append("lvtn over a standard block")

    # tap and metals
    if distance(diff, tap) < RULES.diff_spacing - SLACK:
        faults.append("tap closer to diffusion than difftap.3")
    for layer, rule, least in (("li", "li.3", RULES.li_spacing), ("met1", "m1.2", RULES.met1_spacing),
                               ("met2", "m2.2", RULES.met2_spacing)):
        if spacing(cell, layer) < least - SLACK:
            faults.append(f"{layer} closer than {rule}")
    vias = boxes(cell, "via")
    for layer, rule in (("met1", "via.4a"), ("met2", "m2.4")):
        if not enclosed(cell, vias, layer, RULES.met_enclosure_via):
            faults.append(f"{layer} encloses via by less than {rule}")
    return faults


# damaged copies

def _on(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def _add(cell: gdstk.Cell, layer: str, box) -> None:
    number, datatype = KIT.LAYERS[layer]
    cell.add(gdstk.rectangle(tuple(box[:2]), tuple(box[2:]), layer=number, datatype=datatype))


def _replace(cell: gdstk.Cell, layer: str, pick, box) -> None:
    """The rectangle of `layer` that `pick` chooses from their boxes, redrawn as `box`."""
    shapes = _on(cell, layer)
    chosen = pick([np.ravel(shape.bounding_box()) for shape in shapes])
    for shape in shapes:
        if np.allclose(np.ravel(shape.bounding_box()), chosen):
            cell.remove(shape)
            break
    _add(cell, layer, box)


def _same(box):
    """A pick of the rectangle equal to `box`."""
    return lambda found: next(shape for shape in found if np.allclose(shape, (box.x0, box.y0, box.x1, box.y1)))


def _lowest(found):
    return min(found, key=lambda box: (round(box[1], 4), box[0]))


def _highest(found):
    return max(found, key=lambda box: (round(box[3], 4), -box[0]))


def poly_island_above(cell, geometry, gap):
    """A poly square `gap` um above the gate bar."""
    top = boxes(cell, "poly")[:, 3].max()
    x0 = geometry.gate.x0
    _add(cell, "poly", (x0, top + gap, x0 + 0.3, top + gap + 0.3))


def _end_licon_moved(cell, geometry, margin_x, margin_y):
    """The lowest licon of the left end column moved to the diffusion's lower-left corner."""
    diff = geometry.diffusion
    x0, y0 = diff.x0 + margin_x, diff.y0 + margin_y
    _replace(cell, "licon", lambda found: _lowest([box for box in found if diff.x0 <= box[0] < diff.x0 + 0.45
                                                   and diff.y0 <= box[1] < diff.y1]),
             (x0, y0, x0 + RULES.licon, y0 + RULES.licon))


def diffusion_licon_to_bottom(cell, geometry, margin):
    _end_licon_moved(cell, geometry, 0.14, margin)


def diffusion_licon_to_corner(cell, geometry, margin):
    _end_licon_moved(cell, geometry, margin, margin)


def tap_licon_to_corner(cell, geometry, margin):
    (tx0, ty0, tx1, ty1), = boxes(cell, "tap")
    _replace(cell, "licon", lambda found: min((box for box in found if ty0 <= box[1] < ty1), key=lambda box: box[0]),
             (tx0 + margin, ty0 + margin, tx0 + margin + RULES.licon, ty0 + margin + RULES.licon))


def gate_licon_to_corner(cell, geometry, margin):
    """The leftmost licon of the gate bar moved to `margin` um from the bar's upper-left corner."""
    bar_y0 = geometry.gate.y0
    bar = min((box for box in boxes(cell, "poly") if abs(box[1] - bar_y0) < SLACK), key=lambda box: box[0])
    x0, y1 = bar[0] + margin, bar[3] - margin
    _replace(cell, "licon", lambda found: min((box for box in found if box[1] > bar_y0), key=lambda box: box[0]),
             (x0, y1 - RULES.licon, x0 + RULES.licon, y1))


def gate_npc_shrunk(cell, geometry, margin):
    contacts = np.array([box for box in boxes(cell, "licon") if box[1] > geometry.gate.y0])
    extent = (contacts[:, 0].min(), contacts[:, 1].min(), contacts[:, 2].max(), contacts[:, 3].max())
    _replace(cell, "npc", _highest, (extent[0] - margin, extent[1] - margin, extent[2] + margin, extent[3] + margin))


def diffusion_right_of_gate_licon(cell, geometry, gap):
    """A diffusion square `gap` um right of the gate bar's rightmost licon."""
    x1, y0 = max((box[2], box[1]) for box in boxes(cell, "licon") if box[1] > geometry.gate.y0)
    _add(cell, "diff", (x1 + gap, y0, x1 + gap + 0.3, y0 + RULES.licon))


def diffusion_licon_to_gate(cell, geometry, gap):
    """The lowest licon left of the first gate moved to `gap` um from it."""
    gate = geometry.gates[0]
    _replace(cell, "licon", lambda found: _lowest([box for box in found if box[2] <= gate.x0 and box[1] >= 0
                                                   and gate.x0 - box[2] < 0.2 and box[1] < geometry.diffusion.y1]),
             (gate.x0 - gap - RULES.licon, geometry.diffusion.y0 + 0.06, gate.x0 - gap, geometry.diffusion.y0 + 0.23))


def implant_edge_moved(cell, geometry, layer, edge, margin):
    """An edge of the implant or well over the diffusion or the tap moved to `margin` um from it."""
    tap = geometry.body.grow(0, (RULES.tap_width - geometry.body.height) / 2)
    holder, side = edge.split()
    inner = geometry.diffusion if holder == "diffusion" else tap
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    value = (inner.x0, inner.y0, inner.x1, inner.y1)[index] + (margin if index > 1 else -margin)
    for shape in _on(cell, layer):
        box = list(np.ravel(shape.bounding_box()))
        if box[0] <= inner.x0 and box[1] <= inner.y0 and box[2] >= inner.x1 and box[3] >= inner.y1:
            box[index] = value
            _replace(cell, layer, lambda found, chosen=np.ravel(shape.bounding_box()): chosen, tuple(box))
            return
    raise AssertionError(f"no {layer} over the {holder}")


def tap_raised(cell, geometry, gap):
    """The tap grown up to `gap` um under the diffusion."""
    (x0, y0, x1, _), = boxes(cell, "tap")
    _replace(cell, "tap", lambda found: found[0], (x0, y0, x1, geometry.diffusion.y0 - gap))


def source_bus_raised(cell, geometry, gap):
    """The source bus grown up to `gap` um under the drain bus."""
    source = geometry.source
    _replace(cell, "met2", _same(source),
             (source.x0, source.y0, source.x1, geometry.drain.y0 - gap))


def drain_bus_trimmed(cell, geometry, margin):
    """The drain bus cut back to `margin` um over its vias."""
    drain = geometry.drain
    vias = np.array([box for box in boxes(cell, "via") if drain.y0 < box[1] < drain.y1])
    _replace(cell, "met2", _same(drain),
             (drain.x0, drain.y0, drain.x1, vias[:, 3].max() + margin))


def li_island_above(cell, geometry, gap):
    """An li square `gap` um above the gate bar's li."""
    top = max(box[3] for box in boxes(cell, "li"))
    x0 = geometry.gate.x0
    _add(cell, "li", (x0, top + gap, x0 + 0.3, top + gap + 0.3))


def body_raised(cell, geometry, gap):
    """The tap's met1 grown up to `gap` um under the source strips."""
    body = geometry.body
    _replace(cell, "met1", _same(body),
             (body.x0, body.y0, body.x1, geometry.source.y0 - gap))


def gate_met1_trimmed(cell, geometry, margin):
    """The gate's met1 cut back to `margin` um over its vias."""
    gate = geometry.gate
    vias = np.array([box for box in boxes(cell, "via") if box[1] > gate.y0])
    _replace(cell, "met1", _same(gate),
             (gate.x0, gate.y0, gate.x1, vias[:, 3].max() + margin))


def nsdm_island_above(cell, geometry, gap):
    """An nsdm strip `gap` um above the diffusion's implant."""
    top = geometry.diffusion.y1 + RULES.implant_enclosure
    _add(cell, "nsdm", (geometry.diffusion.x0, top + gap, geometry.diffusion.x1, top + gap + 0.4))
