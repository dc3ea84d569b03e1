"""Multi-finger transistor blocks with their own body tap, drawn to be butted in rows."""

from __future__ import annotations

from dataclasses import dataclass

from ..circuit import DescriptionError, Mos
from .geometry import Box, Drawing
from .primitives import CONTACTED_DIFFUSION, DUMMY_CONTACT_GAP, GATE_BAR_GAP, TAP_GROUP, TAP_PITCH

# Diffusion and tap stop this far inside the outline, and implants, n-well and lvtn reach it,
# so two blocks of one kind butt with their implants merged. It is the n-well's enclosure of
# diffusion and more than half the diffusion spacing.
EDGE = 0.18
BUS = 0.4
STRAP = 0.3


@dataclass
class MosBlock:
    """The block's boxes in the cell: met2 buses for drain, gate and source, and the tap's met1 for the body."""

    outline: Box
    diffusion: Box
    drain: Box
    gate: Box
    source: Box
    body: Box
    gates: list[Box]


class _Place:
    """Local boxes, with the diffusion's lower-left at the origin, moved to the block's place."""

    def __init__(self, drawing: Drawing, outline: Box, x: float, y: float, flip: bool):
        self.drawing = drawing
        self.dx = drawing.snap(x) - outline.x0
        self.top = drawing.snap(y) + outline.y1 if flip else None
        self.dy = drawing.snap(y) - outline.y0

    def box(self, local: Box) -> Box:
        if self.top is None:
            return Box(local.x0 + self.dx, local.y0 + self.dy, local.x1 + self.dx, local.y1 + self.dy)
        return Box(local.x0 + self.dx, self.top - local.y1, local.x1 + self.dx, self.top - local.y0)

    def rect(self, layer: str, local: Box) -> Box:
        return self.drawing.rect(layer, self.box(local))

    def cuts(self, layer: str, local: Box, size: float, spacing: float) -> int:
        return self.drawing.cuts(layer, self.box(local), size, spacing)

    def cut_groups(self, layer: str, local: Box, size: float, spacing: float, count: int, pitch: float) -> int:
        return self.drawing.cut_groups(layer, self.box(local), size, spacing, count, pitch)


def _micrometres(drawing: Drawing, mos: Mos) -> tuple[float, float]:
    r = drawing.kit.RULES
    kinds = getattr(drawing.kit, "MOS_KINDS", {})
    if mos.device not in kinds:
        raise DescriptionError(f"{mos.name}: no transistor block for {mos.device!r} in kit {drawing.kit.NAME}")
    width = round(mos.width * 1e6, 6)
    length = round(mos.length * 1e6, 6)
    for what, value in (("finger width", width), ("length", length)):
        if abs(drawing.snap(value) - value) > 1e-9:
            raise DescriptionError(f"{mos.name}: {what} {value} um is off the {r.grid} um grid")
    if width < r.gate_width:
        raise DescriptionError(f"{mos.name}: finger width {width} um is under the {r.gate_width} um of a gate")
    if length < r.poly_width:
        raise DescriptionError(f"{mos.name}: length {length} um is under the {r.poly_width} um poly width")
    if kinds[mos.device][1] == "lvtn" and length < r.lvtn_gate_length:
        raise DescriptionError(f"{mos.name}: an lvt gate must be at least {r.lvtn_gate_length} um long, not {length}")
    if mos.dummies and mos.fingers % 2:
        raise DescriptionError(f"{mos.name}: dummies need an even finger count so both ends are source")
    return width, length


def mos_block(drawing: Drawing, mos: Mos, x: float = 0.0, y: float = 0.0, bus: float = BUS,
              flip: bool = False) -> MosBlock:
    """One transistor with its body tap along the bottom (the top when flipped), its outline's
    lower-left at (x, y).

    A gate on the drain net gets a met2 strap to the drain bus, and a source on the body net has
    its met1 taken down to the tap. Any other joining is left to the router."""
    kit = drawing.kit
    r = kit.RULES
    width, length = _micrometres(drawing, mos)
    kind, threshold = kit.MOS_KINDS[mos.device]
    shortest_bus = r.via + 2 * r.met_end_enclosure_via
    if bus < shortest_bus - 1e-9:
        raise DescriptionError(f"{mos.name}: buses of {bus} um are under the {shortest_bus:g} um a via needs")
    bus = drawing.snap(bus)
    sd = CONTACTED_DIFFUSION
    pitch = length + sd
    stripes = mos.fingers + 2 * mos.dummies
    right = drawing.snap(sd + stripes * pitch)

    # rows from the bottom: tap, source bus, drain bus, fingers, gate bar
    drain_bus = Box(0, -bus, right, 0)
    source_bus = Box(0, drain_bus.y0 - r.met2_spacing - bus, right, drain_bus.y0 - r.met2_spacing)
    metal_height = r.licon + 2 * r.li_enclosure_licon
    tap_metal = Box(0, source_bus.y0 - r.met1_spacing - metal_height, right, source_bus.y0 - r.met1_spacing)
    tap = tap_metal.grow(0, (r.tap_width - metal_height) / 2)
    bar_y0 = width + GATE_BAR_GAP
    bar_y1 = bar_y0 + r.licon + 2 * r.poly_enclosure_licon
    gate_top = bar_y0 + max(bar_y1 - bar_y0, bus)
    npc_top = bar_y1 - r.poly_enclosure_licon + r.npc_enclosure_licon
    outline = Box(-EDGE, tap.y0 - EDGE, right + EDGE, max(gate_top, npc_top) + r.npc_spacing / 2)
    place = _Place(drawing, outline, x, y, flip)

    # diffusion, implants and wells
    diffusion = place.rect("diff", Box(0, 0, right, width))
    diffusion_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    place.rect(diffusion_implant, Box(outline.x0, -r.implant_enclosure, outline.x1, width + r.implant_enclosure))
    if threshold:
        place.rect(threshold, Box(outline.x0, -r.lvtn_enclosure_gate, outline.x1, width + r.lvtn_enclosure_gate))
    if kind == "p":
        place.rect("nwell", outline)

    # body tap
    place.rect("tap", tap)
    place.rect(tap_implant, Box(outline.x0, outline.y0, outline.x1, tap.y1 + r.implant_enclosure))
    place.cut_groups("licon", tap.grow(-r.tap_enclosure_licon), r.licon, r.licon_spacing, TAP_GROUP, TAP_PITCH)
    place.rect("li", tap_metal)
    place.cut_groups("mcon", tap_metal.grow(-r.met1_end_enclosure_mcon, -r.li_enclosure_licon), r.mcon, r.mcon_spacing,
                     TAP_GROUP, TAP_PITCH)
    body = place.rect("met1", tap_metal)

    # source and drain columns, one per diffusion strip
    licon_y0 = r.diff_enclosure_licon
    licon_y1 = width - r.diff_enclosure_licon
    li_y0 = licon_y0 - r.li_enclosure_licon
    li_y1 = licon_y1 + r.li_enclosure_licon
    strip_half = r.via / 2 + r.met_enclosure_via
    pad_y1 = -DUMMY_CONTACT_GAP
    pad_y0 = pad_y1 - r.licon
    strips = []
    for index in range(stripes + 1):
        center = index * pitch + sd / 2
        finger = index - mos.dummies
        net = "drain" if 0 <= finger <= mos.fingers and finger % 2 else "source"
        strips.append(center)
        tied_dummy = index < mos.dummies or index > mos.dummies + mos.fingers
        column = Box(center - r.licon / 2, licon_y0, center + r.licon / 2, licon_y1)
        place.cuts("licon", column, r.licon, r.licon_spacing)
        li_bottom = pad_y0 - r.li_enclosure_licon if tied_dummy else li_y0
        place.rect("li", Box(center - r.li_width / 2, li_bottom, center + r.li_width / 2, li_y1))
        bus_box = drain_bus if net == "drain" else source_bus
        bottom = tap_metal.y1 if net == "source" and mos.source == mos.body else bus_box.y0
        met1 = Box(center - strip_half, bottom, center + strip_half, li_y1)
        place.cuts("mcon", column.grow(0, r.li_enclosure_licon - r.met1_end_enclosure_mcon), r.mcon, r.mcon_spacing)
        place.rect("met1", met1)
        landing = Box(met1.x0, bus_box.y0, met1.x1, bus_box.y1)
        place.cuts("via", landing.grow(-r.met_enclosure_via, -r.met_end_enclosure_via), r.via, r.via_spacing)
    drain = place.rect("met2", drain_bus)
    source = place.rect("met2", source_bus)

    # gates joined by a contacted poly bar above the fingers
    pad_poly = r.licon + 2 * r.poly_enclosure_licon
    poly = []
    for stripe in range(stripes):
        x0 = sd + stripe * pitch
        dummy = stripe < mos.dummies or stripe >= mos.dummies + mos.fingers
        if dummy:
            stripe_box = Box(x0, pad_y0 - r.poly_enclosure_licon, x0 + length, width + r.poly_endcap)
        else:
            stripe_box = Box(x0, -r.poly_endcap, x0 + length, bar_y1)
        poly.append(place.rect("poly", stripe_box))
    first = sd + mos.dummies * pitch
    last = first + (mos.fingers - 1) * pitch + length
    middle = (first + last) / 2
    half = max(last - first, pad_poly) / 2
    bar = Box(drawing.snap(middle - half), bar_y0, drawing.snap(middle + half), bar_y1)
    place.rect("poly", bar)
    contacts = bar.grow(-r.poly_enclosure_licon)
    place.cuts("licon", contacts, r.licon, r.licon_spacing)
    place.rect("npc", contacts.grow(r.npc_enclosure_licon))
    place.rect("li", bar)
    place.cuts("mcon", bar.grow(-r.met1_end_enclosure_mcon, -r.li_enclosure_licon), r.mcon, r.mcon_spacing)
    gate_box = Box(bar.x0, bar_y0, bar.x1, gate_top)
    place.rect("met1", gate_box)
    place.cuts("via", gate_box.grow(-r.met_end_enclosure_via), r.via, r.via_spacing)
    gate = place.rect("met2", gate_box)
    if mos.gate == mos.drain:
        place.rect("met2", Box(gate_box.x0, drain_bus.y0, gate_box.x0 + STRAP, gate_box.y1))

    # dummy gates tied below the fingers to the outer source strips, one pad row at each end
    for ends in (range(mos.dummies), range(stripes - mos.dummies, stripes)):
        if not ends:
            continue
        centers = []
        for stripe in ends:
            center = sd + stripe * pitch + length / 2
            centers.append(center)
            contact = Box(center - r.licon / 2, pad_y0, center + r.licon / 2, pad_y1)
            place.rect("poly", contact.grow(r.poly_enclosure_licon))
            place.rect("licon", contact)
        outer = [strips[stripe] if stripe < mos.dummies else strips[stripe + 1] for stripe in ends]
        half = r.licon / 2
        pads = Box(min(centers) - half, pad_y0, max(centers) + half, pad_y1)
        place.rect("npc", pads.grow(r.npc_enclosure_licon))
        tie = pads.union(Box(min(outer) - half, pad_y0, max(outer) + half, pad_y1))
        place.rect("li", tie.grow(r.li_enclosure_licon))

    fingers = poly[mos.dummies:mos.dummies + mos.fingers]
    return MosBlock(place.box(outline), diffusion, drain, gate, source, body, fingers)
