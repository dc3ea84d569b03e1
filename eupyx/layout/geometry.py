"""Rectangles on a grid, contact arrays and labels."""

from __future__ import annotations

import math
from dataclasses import dataclass

import gdstk


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Drawing:
    """A gdstk cell that snaps every rectangle to the kit's grid."""

    def __init__(self, name: str, kit):
        self.kit = kit
        self.grid = kit.RULES.grid
        self.cell = gdstk.Cell(name)
        self.extent: Box | None = None

    def snap(self, value: float) -> float:
        return round(round(value / self.grid) * self.grid, 6)

    def rect(self, layer: str, box: Box) -> Box:
        box = Box(self.snap(box.x0), self.snap(box.y0), self.snap(box.x1), self.snap(box.y1))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.cell.name}: empty {layer} rectangle {box}")
        number, datatype = self.kit.LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        self.extent = box if self.extent is None else self.extent.union(box)
        return box

    def ring(self, layer: str, outer: Box, width: float) -> list[Box]:
        inner = outer.grow(-width)
        return [
            self.rect(layer, Box(outer.x0, outer.y0, outer.x1, inner.y0)),
            self.rect(layer, Box(outer.x0, inner.y1, outer.x1, outer.y1)),
            self.rect(layer, Box(outer.x0, inner.y0, inner.x0, inner.y1)),
            self.rect(layer, Box(inner.x1, inner.y0, outer.x1, inner.y1)),
        ]

    def cuts(self, layer: str, region: Box, size: float, spacing: float) -> int:
        """Fill `region` with square cuts, centred, as many as fit."""
        pitch = size + spacing
        columns = max(0, math.floor((region.width - size) / pitch + 1e-9) + 1)
        rows = max(0, math.floor((region.height - size) / pitch + 1e-9) + 1)
        if columns == 0 or rows == 0:
            return 0
        # snap the first cut only, so the pitch stays exact
        x = self.snap(region.x0) + self._half_slack(region.width - (columns - 1) * pitch - size)
        y = self.snap(region.y0) + self._half_slack(region.height - (rows - 1) * pitch - size)
        for column in range(columns):
            for row in range(rows):
                x0 = round(x + column * pitch, 6)
                y0 = round(y + row * pitch, 6)
                self.rect(layer, Box(x0, y0, x0 + size, y0 + size))
        return columns * rows

    def cut_groups(self, layer: str, region: Box, size: float, spacing: float, count: int, pitch: float) -> int:
        """Groups of `count` cuts along the longer side of `region`, one in the middle of each of
        the fewest equal lengths no longer than `pitch`, so that no point of the region is more
        than half a pitch from a group."""
        horizontal = region.width >= region.height
        start, length = (region.x0, region.width) if horizontal else (region.y0, region.height)
        group = min(count * size + (count - 1) * spacing, length)
        groups = max(1, math.ceil(length / pitch - 1e-9))
        placed = 0
        for index in range(groups):
            low = self.snap(start + (index + 0.5) * length / groups - group / 2)
            high = self.snap(low + group)
            part = Box(low, region.y0, high, region.y1) if horizontal else Box(region.x0, low, region.x1, high)
            placed += self.cuts(layer, part, size, spacing)
        return placed

    def _half_slack(self, slack: float) -> float:
        return math.floor(slack / 2 / self.grid + 1e-6) * self.grid

    def pin(self, layer: str, name: str, box: Box) -> None:
        number, datatype = self.kit.PINS[layer]
        box = Box(self.snap(box.x0), self.snap(box.y0), self.snap(box.x1), self.snap(box.y1))
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        number, texttype = self.kit.LABELS[layer]
        x, y = box.center
        self.cell.add(gdstk.Label(name, (self.snap(x), self.snap(y)), layer=number, texttype=texttype))
