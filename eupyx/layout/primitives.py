"""Own transistor, tap-ring and via primitives for sky130A, drawn with gdstk."""

from __future__ import annotations

from dataclasses import dataclass

from ..circuit import Cell, DescriptionError, Mos, Ring
from .geometry import Box, Drawing

# contacted diffusion between two gates
CONTACTED_DIFFUSION = 0.45
# poly bar under the device and dummy-gate contacts above it, from the diffusion edge
GATE_BAR_GAP = 0.3
DUMMY_CONTACT_GAP = 0.38
# device to the inner edge of the n-well ring, and n-well to the substrate ring
RING_MARGIN = 0.8
SUBSTRATE_GAP = 0.5


@dataclass
class MosGeometry:
    diffusion: Box
    gate: Box
    drain: Box
    source: Box
    extent: Box
    stripes: list[Box]


def mos_array(drawing: Drawing, mos: Mos) -> MosGeometry:
    r = drawing.kit.RULES
    if mos.dummies and mos.fingers % 2:
        raise DescriptionError(f"{mos.name}: dummies need an even finger count so both ends are source")
    width = round(mos.width * 1e6, 6)
    length = round(mos.length * 1e6, 6)
    sd = CONTACTED_DIFFUSION
    pitch = length + sd
    stripes = mos.fingers + 2 * mos.dummies
    right = drawing.snap(sd + stripes * pitch)
    diffusion = drawing.rect("diff", Box(0, 0, right, width))
    drawing.rect("psdm", diffusion.grow(r.implant_enclosure))

    # contact columns, one per diffusion strip
    licon_y0 = 0.2
    licon_y1 = width - 0.2
    if licon_y1 - licon_y0 < r.licon:
        raise DescriptionError(f"{mos.name}: finger width {width} um is too narrow for a contact")
    li_y0 = licon_y0 - r.li_enclosure_licon
    li_y1 = licon_y1 + r.li_enclosure_licon
    middle = width / 2
    source_bus = Box(0, li_y0, right, drawing.snap(middle - 0.2))
    drain_bus = Box(0, drawing.snap(middle + 0.2), right, li_y1)
    strip_half = r.via / 2 + r.met_enclosure_via
    strips = []
    for index in range(stripes + 1):
        x0 = index * pitch
        center = x0 + sd / 2
        finger = index - mos.dummies
        net = "drain" if 0 <= finger <= mos.fingers and finger % 2 else "source"
        strips.append((center, net))
        drawing.cuts("licon", Box(center - r.licon / 2, licon_y0, center + r.licon / 2, licon_y1), r.licon, r.licon_spacing)
        drawing.rect("li", Box(center - r.li_width / 2, li_y0, center + r.li_width / 2, li_y1))
        met1 = Box(center - strip_half, li_y0, center + strip_half, li_y1)
        drawing.cuts("mcon", met1.grow(r.mcon / 2 - strip_half, -r.met1_end_enclosure_mcon), r.mcon, r.mcon_spacing)
        drawing.rect("met1", met1)
        bus = drain_bus if net == "drain" else source_bus
        drawing.cuts("via", Box(met1.x0, bus.y0, met1.x1, bus.y1).grow(-r.met_enclosure_via, -r.met_end_enclosure_via),
                     r.via, r.via_spacing)
    drawing.rect("met2", source_bus)
    drawing.rect("met2", drain_bus)

    # gates joined by a contacted poly bar under the diffusion
    bar_y1 = -GATE_BAR_GAP
    bar_y0 = bar_y1 - (r.licon + 2 * r.poly_enclosure_licon)
    poly = []
    pad_y0 = width + DUMMY_CONTACT_GAP
    pad_y1 = pad_y0 + r.licon
    for stripe in range(stripes):
        x0 = sd + stripe * pitch
        dummy = stripe < mos.dummies or stripe >= mos.dummies + mos.fingers
        y0 = -r.poly_endcap if dummy else bar_y0
        y1 = pad_y1 + 0.1 if dummy else width + r.poly_endcap
        poly.append(drawing.rect("poly", Box(x0, y0, x0 + length, y1)))
    first = poly[mos.dummies]
    last = poly[mos.dummies + mos.fingers - 1]
    bar = drawing.rect("poly", Box(first.x0, bar_y0, last.x1, bar_y1))
    licon_bar = bar.grow(0, -r.poly_enclosure_licon)
    for stripe in poly[mos.dummies:mos.dummies + mos.fingers]:
        center = (stripe.x0 + stripe.x1) / 2
        drawing.rect("licon", Box(center - r.licon / 2, licon_bar.y0, center + r.licon / 2, licon_bar.y1))
    drawing.rect("npc", bar.grow(0, r.npc_enclosure_licon - r.poly_enclosure_licon + 0.005))
    drawing.rect("li", bar)
    # the gate's met1 reaches down past the bar to take a row of vias to its met2 bus
    gate = drawing.rect("met1", Box(bar.x0, bar_y0 - 0.37, bar.x1, licon_bar.y1 + r.met1_end_enclosure_mcon))
    drawing.cuts("mcon", Box(bar.x0 + r.met1_enclosure_mcon, licon_bar.y0, bar.x1 - r.met1_enclosure_mcon, licon_bar.y1),
                 r.mcon, r.mcon_spacing)
    drawing.cuts("via", gate.grow(-r.met_end_enclosure_via), r.via, r.via_spacing)
    drawing.rect("met2", gate)

    # dummy gates tied to the outer source strip over the top edge
    for end in range(mos.dummies):
        for stripe, (outer, _) in ((poly[end], strips[end]), (poly[-1 - end], strips[-1 - end])):
            center = (stripe.x0 + stripe.x1) / 2
            contact = Box(center - r.licon / 2, pad_y0, center + r.licon / 2, pad_y1)
            drawing.rect("licon", contact)
            drawing.rect("npc", contact.grow(r.npc_enclosure_licon + 0.005))
            top = pad_y1 + r.li_enclosure_licon
            left = min(outer, center) - r.li_width / 2 - r.li_enclosure_licon
            right = max(outer, center) + r.li_width / 2 + r.li_enclosure_licon
            drawing.rect("li", Box(outer - r.li_width / 2, li_y1 - 0.1, outer + r.li_width / 2, top))
            drawing.rect("li", Box(left, pad_y0 - r.li_enclosure_licon, right, top))

    return MosGeometry(diffusion, gate, drain_bus, source_bus, drawing.extent, poly)


def tap_ring(drawing: Drawing, ring: Ring, inner: Box) -> tuple[Box, Box]:
    """A contacted tap ring whose tap starts at `inner`; returns the tap's outer edge and a met1 side for the pin."""
    r = drawing.kit.RULES
    outer = inner.grow(r.tap_width)
    implant = "nsdm" if ring.kind == "nwell" else "psdm"
    drawing.ring("tap", outer, r.tap_width)
    drawing.ring(implant, outer.grow(r.implant_enclosure), r.tap_width + 2 * r.implant_enclosure)
    metal_width = r.licon + 2 * r.li_enclosure_licon
    metal = outer.grow(-(r.tap_width - metal_width) / 2)
    drawing.ring("li", metal, metal_width)
    sides = drawing.ring("met1", metal, metal_width)

    # contacts along the ring's centre line; the sides stop short of the corner rows
    center = outer.grow(-r.tap_width / 2)
    half = r.licon / 2
    for y in (center.y0, center.y1):
        row = Box(center.x0 - half, y - half, center.x1 + half, y + half)
        drawing.cuts("licon", row, r.licon, r.licon_spacing)
        drawing.cuts("mcon", row, r.mcon, r.mcon_spacing)
    for x in (center.x0, center.x1):
        column = Box(x - half, center.y0 + half + r.licon_spacing, x + half, center.y1 - half - r.licon_spacing)
        drawing.cuts("licon", column, r.licon, r.licon_spacing)
        drawing.cuts("mcon", column.grow(0, -0.02), r.mcon, r.mcon_spacing)
    return outer, sides[0]


def guarded_mos(cell: Cell, kit) -> Drawing:
    """One multi-finger transistor inside an n-well guard ring and an outer substrate ring."""
    devices = [device for device in cell.devices if isinstance(device, Mos)]
    if len(devices) != 1 or len(cell.devices) != 1:
        raise DescriptionError(f"cell {cell.name}: a guarded transistor cell holds exactly one transistor")
    mos = devices[0]
    drawing = Drawing(cell.name, kit)
    geometry = mos_array(drawing, mos)
    drawing.pin("met2", mos.gate, geometry.gate)
    drawing.pin("met2", mos.drain, geometry.drain)
    drawing.pin("met2", mos.source, geometry.source)

    inner = geometry.extent.grow(RING_MARGIN)
    if not any(ring.kind == "nwell" for ring in cell.rings):
        well = drawing.rect("nwell", geometry.extent.grow(kit.RULES.nwell_enclosure_diff + 0.3))
        inner = well.grow(SUBSTRATE_GAP)
    for ring in sorted(cell.rings, key=lambda ring: ring.kind != "nwell"):
        outer, side = tap_ring(drawing, ring, inner)
        if ring.kind == "nwell":
            well = drawing.rect("nwell", outer.grow(kit.RULES.nwell_enclosure_diff + 0.02))
            inner = well.grow(SUBSTRATE_GAP)
        else:
            inner = outer.grow(kit.RULES.implant_enclosure)
        drawing.pin("met1", ring.net, side)
    drawing.rect("boundary", drawing.extent)
    return drawing
