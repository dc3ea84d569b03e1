"""Rows of straight poly resistor strips, and the serpentine placed anywhere in a drawing."""

from __future__ import annotations

from dataclasses import dataclass, replace
from typing import Sequence

from ..circuit import DescriptionError, Resistor
from .geometry import Box, Drawing
from .primitives import (ResistorGeometry, _resistor_head, poly_serpentine, resistor_implants, resistor_kind,
                         resistor_length)


@dataclass(frozen=True)
class Strip:
    name: str
    body: Box
    bottom: Box
    top: Box
    length: float

    @property
    def heads(self) -> tuple[Box, Box]:
        return self.bottom, self.top


@dataclass(frozen=True)
class ResistorRow:
    strips: tuple[Strip, ...]
    implant: Box

    @property
    def heads(self) -> list[tuple[Box, Box]]:
        return [strip.heads for strip in self.strips]


def strip_length(kit, resistor: Resistor) -> float:
    """The body length in um of a straight 0.35 um high_po or xhigh_po strip, refused where it can't be drawn."""
    resistor_kind(kit, resistor)
    return resistor_length(kit, resistor)


def resistor_array(drawing: Drawing, resistors: Sequence[Resistor], x: float = 0.0, y: float = 0.0,
                   spacing: float | None = None, longest: float | None = None) -> ResistorRow:
    """Straight strips side by side, left to right in the order given, the first strip's poly
    corner at (x, y).

    Every strip starts at y, so strips of unequal length share their bottom heads' row. The
    spacing defaults to the least poly.9 allows between a resistor and other poly, which is
    also what the kit's generator keeps; neither DRC deck checks it between two resistors.
    `longest` bounds the body's length, for rows that must fit a height. Magic names each
    strip's top head r0."""
    kit = drawing.kit
    rules = kit.RULES
    if not resistors:
        raise DescriptionError("a resistor row needs at least one resistor")
    gap = rules.resistor_leg_spacing if spacing is None else round(spacing, 6)
    if gap < rules.resistor_leg_spacing - 1e-9:
        raise DescriptionError(
            f"strips {gap:g} um apart are closer than the {rules.resistor_leg_spacing} um of poly.9"
        )
    lengths = [strip_length(kit, resistor) for resistor in resistors]
    if longest is not None:
        for resistor, length in zip(resistors, lengths):
            if length > longest + 1e-9:
                raise DescriptionError(
                    f"{resistor.name}: {length:g} um is longer than the {longest:g} um available; "
                    f"draw it as a serpentine"
                )
    implant, width = resistor_kind(kit, resistors[0])
    for resistor in resistors[1:]:
        if resistor.device != resistors[0].device:
            raise DescriptionError(
                f"{resistor.name}: a {resistor.device} strip in a row of {resistors[0].device} strips; one "
                f"{implant} region covers the row, so its strips are all of one kind"
            )
    head = rules.resistor_head
    x, y = drawing.snap(x), drawing.snap(y)

    strips = []
    for index, (resistor, length) in enumerate(zip(resistors, lengths)):
        left = drawing.snap(x + index * (width + gap))
        poly = drawing.rect("poly", Box(left, y, left + width, y + 2 * head + length))
        body = drawing.rect("polyres", Box(left, y + head, left + width, y + head + length))
        bottom = _resistor_head(drawing, Box(left, y, left + width, body.y0), -1, resistor.name)
        top = _resistor_head(drawing, Box(left, body.y1, left + width, poly.y1), 1, resistor.name)
        strips.append(Strip(resistor.name, body, bottom, top, length))

    # one region of each implant over the whole row
    poly = Box(x, y, strips[-1].body.x1, y + 2 * head + max(lengths))
    return ResistorRow(tuple(strips), resistor_implants(drawing, poly, implant))


def join_heads(drawing: Drawing, strips: Sequence[Strip], width: float = 1.0) -> tuple[Box, Box]:
    """A met1 bar over the outer ends of the bottom heads and another over the top heads;
    returns (bottom bar, top bar)."""
    rules = drawing.kit.RULES
    if not strips:
        raise DescriptionError("no strips to join")
    width = round(width, 6)
    reach = strips[0].top.height
    if width < rules.met1_width - 1e-9:
        raise DescriptionError(f"a met1 bar {width:g} um wide is under the minimum width of {rules.met1_width} um")
    if width > reach + 1e-9:
        raise DescriptionError(f"a met1 bar {width:g} um wide would reach past the {reach:g} um head onto the body")
    for strip in strips[1:]:
        for side in ("bottom", "top"):
            a, b = getattr(strips[0], side), getattr(strip, side)
            if abs(a.y0 - b.y0) > 1e-9 or abs(a.y1 - b.y1) > 1e-9:
                raise DescriptionError(
                    f"the {side} heads of {strips[0].name} and {strip.name} are not level; a bar joins strips "
                    f"of one length in one row"
                )
    left = min(strip.bottom.x0 for strip in strips)
    right = max(strip.bottom.x1 for strip in strips)
    bottom = strips[0].bottom
    top = strips[0].top
    return (
        drawing.rect("met1", Box(left, bottom.y0, right, bottom.y0 + width)),
        drawing.rect("met1", Box(left, top.y1 - width, right, top.y1)),
    )


def placed_serpentine(drawing: Drawing, resistor: Resistor, longest: float, x: float = 0.0,
                      y: float = 0.0) -> ResistorGeometry:
    """The primitive's serpentine with the lower-left corner of its poly at (x, y)."""
    kit = drawing.kit
    strip_length(kit, resistor)
    scratch = Drawing(f"{drawing.cell.name}_{resistor.name}", kit)
    geometry = poly_serpentine(scratch, resistor, longest)

    names = {value: name for name, value in kit.LAYERS.items()}
    poly = kit.LAYERS["poly"]
    corners = [polygon.bounding_box() for polygon in scratch.cell.polygons
               if (polygon.layer, polygon.datatype) == poly]
    dx = drawing.snap(x - min(corner[0][0] for corner in corners))
    dy = drawing.snap(y - min(corner[0][1] for corner in corners))

    def moved(box: Box) -> Box:
        return Box(round(box.x0 + dx, 6), round(box.y0 + dy, 6), round(box.x1 + dx, 6), round(box.y1 + dy, 6))

    for polygon in scratch.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        drawing.rect(names[(polygon.layer, polygon.datatype)], moved(Box(x0, y0, x1, y1)))
    return replace(geometry, heads=(moved(geometry.heads[0]), moved(geometry.heads[1])), extent=moved(geometry.extent))
