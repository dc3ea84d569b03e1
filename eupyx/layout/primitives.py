"""Own transistor, tap-ring, via, MIM and poly-resistor primitives for sky130A, drawn with gdstk."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..circuit import Capacitor, Cell, DescriptionError, Mos, Resistor, Ring
from .geometry import Box, Drawing

# contacted diffusion between two gates
CONTACTED_DIFFUSION = 0.45
# poly bar under the device and dummy-gate contacts above it, from the diffusion edge
GATE_BAR_GAP = 0.3
DUMMY_CONTACT_GAP = 0.38
# device to the inner edge of the n-well ring, and n-well to the substrate ring
RING_MARGIN = 0.8
SUBSTRATE_GAP = 0.5
# Body taps and the cells' substrate rings are contacted at one cut to every 10 um or less of tap,
# not along their whole length: a tap carries no current, and every cut of a continuous row is a
# node of Magic's resistance network. The farthest diffusion of a block is then 5 um along and at
# most 14 um across from a contact (LU.2, LU.3: 15 um).
TAP_GROUP = 1
TAP_PITCH = 10.0
# The input device's guard rings keep a contact to every um of tap, so that no point of their tap
# is more than 0.6 um from one (the layout check's reach).
GUARD_PITCH = 1.0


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


def tap_ring(drawing: Drawing, ring: Ring, inner: Box, pitch: float, count: int) -> tuple[Box, Box]:
    """A contacted tap ring whose tap starts at `inner`, its contacts in groups of `count` cuts,
    one group to every `pitch` um or less; returns the tap's outer edge and a met1 side for the pin."""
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
    def cuts(layer: str, region: Box, size: float, spacing: float) -> None:
        drawing.cut_groups(layer, region, size, spacing, count, pitch)

    for y in (center.y0, center.y1):
        row = Box(center.x0 - half, y - half, center.x1 + half, y + half)
        cuts("licon", row, r.licon, r.licon_spacing)
        cuts("mcon", row, r.mcon, r.mcon_spacing)
    for x in (center.x0, center.x1):
        column = Box(x - half, center.y0 + half + r.licon_spacing, x + half, center.y1 - half - r.licon_spacing)
        cuts("licon", column, r.licon, r.licon_spacing)
        cuts("mcon", column.grow(0, -0.02), r.mcon, r.mcon_spacing)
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
        outer, side = tap_ring(drawing, ring, inner, GUARD_PITCH, 1)
        if ring.kind == "nwell":
            well = drawing.rect("nwell", outer.grow(kit.RULES.nwell_enclosure_diff + 0.02))
            inner = well.grow(SUBSTRATE_GAP)
        else:
            inner = outer.grow(kit.RULES.implant_enclosure)
        drawing.pin("met1", ring.net, side)
    drawing.rect("boundary", drawing.extent)
    return drawing


# met3 beyond capm and met4 inside it, and the via3 array's inset, as the kit's generator draws them
PLATE_MARGIN = 0.2
TOP_PLATE_INSET = 0.2
VIA3_INSET = 0.3
# terminal pads beyond each resistor head, the gap from the resistor to the MIM, and the
# track width of the terminal wiring
PAD = 1.0
MIM_GAP = 2.0
TRACK = 1.0
# a snake's legs are at least this long, so two legs span more than a bar's notch is wide
SHORTEST_SNAKE_LEG = 3.0


@dataclass
class MimGeometry:
    capm: Box
    bottom: Box
    top: Box


def mim_capacitor(drawing: Drawing, capacitor: Capacitor, x: float = 0.0, y: float = 0.0) -> MimGeometry:
    """A sky130_fd_pr__cap_mim_m3_1 with its capm corner at (x, y): met3 plate, capm, via3 array and met4."""
    r = drawing.kit.RULES
    if capacitor.device != "mim":
        raise DescriptionError(f"{capacitor.name}: {capacitor.device!r} is not a MIM capacitor")
    width = round(capacitor.width * 1e6, 6)
    length = round(capacitor.length * 1e6, 6)
    for side in (width, length):
        if side < r.capm_width:
            raise DescriptionError(f"{capacitor.name}: capm {side} um is under its minimum width of {r.capm_width} um")
        if abs(drawing.snap(side) - side) > 1e-9:
            raise DescriptionError(f"{capacitor.name}: capm {side} um is off the {r.grid} um grid")

    # Magic takes W along x and L along y
    capm = drawing.rect("capm", Box(x, y, x + width, y + length))
    bottom = drawing.rect("met3", capm.grow(PLATE_MARGIN))
    top = drawing.rect("met4", capm.grow(-TOP_PLATE_INSET))
    if not drawing.cuts("via3", capm.grow(-VIA3_INSET), r.via3, r.via3_spacing):
        raise DescriptionError(f"{capacitor.name}: no via3 fits on a {width} x {length} um capm")
    return MimGeometry(capm, bottom, top)


@dataclass
class ResistorGeometry:
    heads: tuple[Box, Box]
    outward: tuple[int, int]
    legs: int
    length: float
    extent: Box


def serpentine(length: float, width: float, spacing: float, longest: float, grid: float) -> tuple[int, float, float]:
    """Legs, leg span and extra length of the first leg for a resistor body `length` um long.

    Magic takes the body's length along its centre line, with half a width for every corner
    square, so a snake of n legs of span s is n (s - 2w) + 2w + (n - 1)(spacing + w) long.
    """
    if length <= longest:
        return 1, length, 0.0
    if longest < SHORTEST_SNAKE_LEG:
        raise DescriptionError(f"resistor legs of {longest} um are under the {SHORTEST_SNAKE_LEG} um a serpentine needs")
    legs = 2
    while (length - 2 * width - (legs - 1) * (spacing + width)) / legs + 2 * width > longest:
        legs += 1
    span = (length - 2 * width - (legs - 1) * (spacing + width)) / legs + 2 * width
    span = math.floor(round(span / grid, 6)) * grid
    extra = length - (legs * (span - 2 * width) + 2 * width + (legs - 1) * (spacing + width))
    return legs, round(span, 6), round(extra, 6)


def resistor_kind(kit, resistor: Resistor) -> tuple[str, float]:
    """The implant and the width in um of a poly resistor the layout draws, refused otherwise."""
    implants = getattr(kit, "POLY_RESISTORS", {})
    if resistor.device not in implants:
        kinds = ", ".join(implants) or "none"
        raise DescriptionError(f"{resistor.name}: {resistor.device!r} is not a poly resistor that {kit.NAME} "
                               f"draws ({kinds})")
    model = kit.DEVICES[resistor.device]
    fixed = kit.FIXED_WIDTH_RESISTORS.get(model)
    if fixed is None:
        raise DescriptionError(f"{resistor.name}: {model} has no fixed width to draw in {kit.NAME}")
    if abs(resistor.width - fixed) > 1e-12:
        raise DescriptionError(
            f"{resistor.name}: {model} is drawn {fixed * 1e6:g} um wide, not {resistor.width * 1e6:g} um"
        )
    return implants[resistor.device], round(fixed * 1e6, 6)


def resistor_length(kit, resistor: Resistor) -> float:
    """The body length in um of a poly resistor, refused off the grid or under the least that
    passes DRC."""
    length = round(resistor.length * 1e6, 6)
    grid = kit.RULES.grid
    if abs(round(length / grid) * grid - length) > 1e-9:
        raise DescriptionError(f"{resistor.name}: length {length:g} um is off the {grid} um grid")
    least = max(kit.XHIGH_PO_MIN_LENGTH, kit.RULES.resistor_min_length)
    if length < least - 1e-9:
        raise DescriptionError(
            f"{resistor.name}: length {length:g} um is under the {least:g} um that Magic's P+ poly.1a "
            f"allows a {resistor.width * 1e6:g} um poly resistor"
        )
    return length


def resistor_implants(drawing: Drawing, poly: Box, implant: str) -> Box:
    """The resistor's implant, psdm and npc, each one rectangle over all of its `poly`; returns
    the implant, grown to its least width where the poly is narrower."""
    r = drawing.kit.RULES
    least = getattr(r, f"{implant}_width")
    box = poly.grow(getattr(r, f"{implant}_enclosure"))
    box = box.grow(max(0.0, (least - box.width) / 2), max(0.0, (least - box.height) / 2))
    drawn = drawing.rect(implant, box)
    drawing.rect("psdm", poly.grow(r.resistor_psdm_enclosure))
    drawing.rect("npc", poly.grow(r.resistor_npc_enclosure))
    return drawn


def poly_serpentine(drawing: Drawing, resistor: Resistor, longest: float) -> ResistorGeometry:
    """A 0.35 um high_po or xhigh_po serpentine of legs up to `longest` um, its first leg at the origin."""
    kit = drawing.kit
    r = kit.RULES
    implant, width = resistor_kind(kit, resistor)
    length = resistor_length(kit, resistor)
    legs, span, extra = serpentine(length, width, r.resistor_leg_spacing, longest, r.grid)
    pitch = width + r.resistor_leg_spacing

    # body: legs and the bars between them, top after even legs and bottom after odd ones
    body = []
    for leg in range(legs):
        x0 = leg * pitch
        body.append(Box(x0, -extra if leg == 0 else 0, x0 + width, span))
    for bend in range(legs - 1):
        y0 = span - width if bend % 2 == 0 else 0
        body.append(Box(bend * pitch, y0, (bend + 1) * pitch + width, y0 + width))
    for box in body:
        drawing.rect("poly", box)
        drawing.rect("polyres", box)

    # heads beyond the free ends of the first and last legs
    last = (legs - 1) * pitch
    last_up = legs % 2 == 1
    ends = [(Box(0, -extra - r.resistor_head, width, -extra), -1)]
    if last_up:
        ends.append((Box(last, span, last + width, span + r.resistor_head), 1))
    else:
        ends.append((Box(last, -r.resistor_head, last + width, 0), -1))
    heads = []
    for poly, outward in ends:
        drawing.rect("poly", poly)
        heads.append(_resistor_head(drawing, poly, outward, resistor.name))

    # implants as one solid rectangle each over the whole snake; per leg they leave notches
    poly = Box(0, ends[0][0].y0, last + width, ends[1][0].y1 if last_up else span)
    extent = resistor_implants(drawing, poly, implant)

    extracted = length if legs == 1 else legs * (span - 2 * width) + 2 * width + (legs - 1) * pitch + extra
    return ResistorGeometry(
        (heads[0], heads[1]), (ends[0][1], ends[1][1]), legs, round(extracted, 6), extent
    )


def _resistor_head(drawing: Drawing, poly: Box, outward: int, name: str) -> Box:
    """The contacted head: licon slot, li, mcon and met1.

    The slot is drawn every time. Magic reads a head without it as connected all the same, so
    neither DRC nor LVS would see it left out."""
    r = drawing.kit.RULES
    inset = (poly.width - r.head_slot) / 2
    end = poly.y0 if outward < 0 else poly.y1
    reach = r.head_slot_length + r.poly_enclosure_licon + r.li_enclosure_licon

    def along(near: float, far: float, grow: float = 0.0) -> Box:
        a, b = end - outward * near, end - outward * far
        return Box(poly.x0 + grow, min(a, b), poly.x1 - grow, max(a, b))

    drawing.rect("licon", along(r.poly_enclosure_licon, r.poly_enclosure_licon + r.head_slot_length, inset))
    li = drawing.rect("li", along(0, reach))
    met1 = drawing.rect("met1", li)
    region = li.grow(-(li.width - r.mcon) / 2, -r.met1_end_enclosure_mcon)
    if not drawing.cuts("mcon", region, r.mcon, r.mcon_spacing):
        raise DescriptionError(f"{name}: no mcon fits on the resistor head")
    return met1


def via_stack(drawing: Drawing, pad: Box, top: str) -> None:
    """Pads from met1 up to `top`, each pair joined by as many cuts as fit."""
    r = drawing.kit.RULES
    layers = ["met1", "met2", "met3", "met4"]
    cuts = {
        "met2": ("via", r.via, r.via_spacing, r.met_end_enclosure_via),
        "met3": ("via2", r.via2, r.via2_spacing, r.met2_end_enclosure_via2),
        "met4": ("via3", r.via3, r.via3_spacing, r.met3_end_enclosure_via3),
    }
    drawing.rect("met1", pad)
    for layer in layers[1:layers.index(top) + 1]:
        cut, size, spacing, enclosure = cuts[layer]
        drawing.cuts(cut, pad.grow(-enclosure), size, spacing)
        drawing.rect(layer, pad)


def parallel_rc(cell: Cell, kit) -> Drawing:
    """A MIM and a poly serpentine in parallel, side by side in a substrate ring.

    The resistor's first head takes the top plate's net through a via stack and a met4 track,
    its last head, by the MIM, the bottom plate's through met3, so the two nets never share a
    layer. Magic names the last head r0."""
    capacitors = [device for device in cell.devices if isinstance(device, Capacitor)]
    resistors = [device for device in cell.devices if isinstance(device, Resistor)]
    if len(capacitors) != 1 or len(resistors) != 1 or len(cell.devices) != 2:
        raise DescriptionError(f"cell {cell.name}: a parallel RC holds exactly one capacitor and one resistor")
    capacitor, resistor = capacitors[0], resistors[0]
    if {capacitor.top, capacitor.bottom} != {resistor.plus, resistor.minus} or capacitor.top == capacitor.bottom:
        raise DescriptionError(f"cell {cell.name}: {capacitor.name} and {resistor.name} are not in parallel")
    if not any(ring.kind == "substrate" for ring in cell.rings):
        raise DescriptionError(f"cell {cell.name}: a parallel RC needs its substrate ring")

    drawing = Drawing(cell.name, kit)
    plate = round(capacitor.length * 1e6, 6)
    snake = poly_serpentine(drawing, resistor, plate)
    right = max(head.x1 for head in snake.heads)
    mim = mim_capacitor(drawing, capacitor, drawing.snap(right + MIM_GAP), 0.0)

    # pads beyond the heads, pushed apart so two heads at the same end keep clear of each other
    pads = []
    for index, (head, outward) in enumerate(zip(snake.heads, snake.outward)):
        x0 = head.x1 - PAD if index == 0 else head.x0
        y0 = head.y0 - PAD if outward < 0 else head.y1
        pads.append(Box(x0, y0, x0 + PAD, y0 + PAD))
    top_pad, bottom_pad = pads

    # top plate: met4 along the pad's row under the resistor, then up into the plate
    via_stack(drawing, top_pad, "met4")
    column = mim.capm.x0 + PAD
    row = drawing.rect("met4", Box(top_pad.x0, top_pad.y0, column + TRACK, top_pad.y1))
    drawing.rect("met4", Box(column, row.y0, column + TRACK, mim.top.y0 + TRACK))

    # bottom plate: met3 from the pad to the plate's nearest corner
    via_stack(drawing, bottom_pad, "met3")
    middle = min(max(bottom_pad.center[1], mim.bottom.y0 + TRACK / 2), mim.bottom.y1 - TRACK / 2)
    corner = Box(mim.bottom.x0, middle - TRACK / 2, mim.bottom.x0 + TRACK, middle + TRACK / 2)
    tab = drawing.rect("met3", bottom_pad.union(corner))

    drawing.pin("met4", capacitor.top, row)
    drawing.pin("met3", capacitor.bottom, Box(bottom_pad.x0, bottom_pad.y0, tab.x1, bottom_pad.y1))
    for ring in cell.rings:
        _, side = tap_ring(drawing, ring, drawing.extent.grow(RING_MARGIN), TAP_PITCH, TAP_GROUP)
        drawing.pin("met1", ring.net, side)
    drawing.rect("boundary", drawing.extent)
    return drawing
