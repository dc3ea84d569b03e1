"""Metal tracks, via stacks and pin connections for hand-placed layouts."""

from __future__ import annotations

from dataclasses import dataclass

from ..circuit import DescriptionError
from .geometry import Box, Drawing

METALS = ("met1", "met2", "met3", "met4")

Point = tuple[float, float]


@dataclass(frozen=True)
class Cut:
    layer: str
    size: float
    spacing: float
    # distance from a cut to the edge of the box it sits in, on every side
    margin: float


def cut_above(rules, lower: str) -> Cut:
    """The cut from `lower` to the metal above it.

    Every side takes the larger of the two metals' end enclosures, so the directional rules
    (via.5a, met2.5, via2.4a, via3.5) hold whichever way the box is turned."""
    if lower == "met1":
        return Cut("via", rules.via, rules.via_spacing, rules.met_end_enclosure_via)
    if lower == "met2":
        margin = max(rules.met2_end_enclosure_via2, rules.met3_enclosure_via2)
        return Cut("via2", rules.via2, rules.via2_spacing, margin)
    if lower == "met3":
        margin = max(rules.met3_end_enclosure_via3, rules.met4_enclosure_via3)
        return Cut("via3", rules.via3, rules.via3_spacing, margin)
    raise DescriptionError(f"no cut above {lower!r}; cuts rise from met1, met2 and met3")


def _metal(layer: str) -> str:
    if layer not in METALS:
        raise DescriptionError(f"{layer!r} is not a routing metal; the metals are {', '.join(METALS)}")
    return layer


def min_width(rules, layer: str) -> float:
    return getattr(rules, f"{_metal(layer)}_width")


def min_area(rules, layer: str) -> float:
    return getattr(rules, f"{_metal(layer)}_area")


def spacing(rules, layer: str, width: float = 0.0) -> float:
    """Least spacing from a shape `width` um wide to another shape on `layer`."""
    if width > rules.wide_metal:
        return getattr(rules, f"{_metal(layer)}_wide_spacing")
    return getattr(rules, f"{_metal(layer)}_spacing")


def overlap(a: Box, b: Box) -> Box | None:
    box = Box(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))
    return box if box.width > 0 and box.height > 0 else None


@dataclass(frozen=True)
class Wire:
    layer: str
    width: float
    points: tuple[Point, ...]
    segments: tuple[Box, ...]

    @property
    def ends(self) -> tuple[Box, Box]:
        """The squares of track at the first and last point, where vias to another metal go."""
        half = self.width / 2
        return tuple(Box(x - half, y - half, x + half, y + half) for x, y in (self.points[0], self.points[-1]))

    @property
    def extent(self) -> Box:
        box = self.segments[0]
        for segment in self.segments[1:]:
            box = box.union(segment)
        return box


def route(drawing: Drawing, layer: str, start: Point, end: Point, width: float | None = None,
          first: str = "x") -> Wire:
    """A straight track from `start` to `end`, or an L that runs along `first` (x or y) first.

    The track's centre line passes through both points, and each end reaches half a width
    past its point, so a point at a pad's centre lands the track's end square on the pad."""
    rules = drawing.kit.RULES
    least = min_width(rules, layer)
    width = least if width is None else round(width, 6)
    if width < least - 1e-9:
        raise DescriptionError(f"{layer} track {width:g} um wide is under the minimum width of {least} um")
    # a half width on the grid keeps the track centred on its points
    if abs(drawing.snap(width / 2) - width / 2) > 1e-9:
        raise DescriptionError(f"{layer} track width {width:g} um is not a multiple of {2 * rules.grid:g} um")
    if first not in ("x", "y"):
        raise DescriptionError(f"an L track turns after x or y, not {first!r}")
    start = (drawing.snap(start[0]), drawing.snap(start[1]))
    end = (drawing.snap(end[0]), drawing.snap(end[1]))
    if start == end:
        raise DescriptionError(f"{layer} track from {start} ends where it starts")

    if start[0] == end[0] or start[1] == end[1]:
        points = (start, end)
    elif first == "x":
        points = (start, (end[0], start[1]), end)
    else:
        points = (start, (start[0], end[1]), end)
    half = width / 2
    segments = []
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        segments.append(Box(min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))

    area = sum(segment.width * segment.height for segment in segments) - (len(segments) - 1) * width * width
    if area < min_area(rules, layer) - 1e-9:
        raise DescriptionError(
            f"{layer} track of {area:.4g} um2 is under the minimum area of {min_area(rules, layer)} um2"
        )
    drawn = tuple(drawing.rect(layer, segment) for segment in segments)
    return Wire(layer, width, points, drawn)


def via_between(drawing: Drawing, box: Box, lower: str, upper: str) -> Box:
    """A via stack from `lower` up to `upper` in `box`, the overlap of a shape on each.

    Every metal from `lower` to `upper` is drawn over the whole box, and each pair of metals is
    joined by as many cuts as fit."""
    rules = drawing.kit.RULES
    if METALS.index(_metal(lower)) >= METALS.index(_metal(upper)):
        raise DescriptionError(f"a via stack runs from a lower metal up, not from {lower} to {upper}")
    box = Box(drawing.snap(box.x0), drawing.snap(box.y0), drawing.snap(box.x1), drawing.snap(box.y1))
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]

    # check every level before drawing any
    for metal in metals[:-1]:
        cut = cut_above(rules, metal)
        need = cut.size + 2 * cut.margin
        if box.width < need - 1e-9 or box.height < need - 1e-9:
            raise DescriptionError(
                f"{box.width:g} x {box.height:g} um of {lower} under {upper} holds no {cut.layer}, "
                f"which needs {need:g} x {need:g} um"
            )
    for metal in metals[1:-1]:
        if box.width * box.height < min_area(rules, metal) - 1e-9:
            raise DescriptionError(
                f"{box.width:g} x {box.height:g} um is under the minimum {metal} area of "
                f"{min_area(rules, metal)} um2 for the landing between {lower} and {upper}"
            )

    for metal in metals:
        drawing.rect(metal, box)
    for metal in metals[:-1]:
        cut = cut_above(rules, metal)
        drawing.cuts(cut.layer, box.grow(-cut.margin), cut.size, cut.spacing)
    return box


def connect(drawing: Drawing, pin: Box, layer: str, wire: Wire) -> Box:
    """Joins a pin box on `layer` to `wire` where they overlap most, through a via stack."""
    best = None
    for segment in wire.segments:
        region = overlap(pin, segment)
        if region is not None and (best is None or region.width * region.height > best.width * best.height):
            best = region
    if best is None:
        raise DescriptionError(f"the {layer} pin at {pin} does not overlap the {wire.layer} track")
    if layer == wire.layer:
        return best
    lower, upper = sorted((layer, wire.layer), key=_index)
    return via_between(drawing, best, lower, upper)


def _index(layer: str) -> int:
    return METALS.index(_metal(layer))
