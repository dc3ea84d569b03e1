"""One met4 trunk for each net, and a met3 track from every pin to it, around the metal already drawn."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..circuit import DescriptionError
from .geometry import Box, Drawing
from .wiring import via_between

# met3 and met4 tracks, and the least distance kept to other nets' metal
TRACK = 0.4
CLEARANCE = {"met1": 0.3, "met2": 0.3, "met3": 0.32, "met4": 0.32}
# the track search's steps along a pin and between trunk rows
STEP = 0.1
ROW_STEP = 0.4


class Unroutable(DescriptionError):
    def __init__(self, net: str, pins: int):
        super().__init__(f"no trunk row for net {net} lets all its {pins} pins reach it")
        self.net = net


@dataclass
class Pin:
    net: str
    layer: str
    box: Box
    # where the track search starts along the pin, as a fraction of its width
    prefer: float = 0.5


class Router:
    """Each net gets one met4 trunk, and a met3 track from every pin to it."""

    def __init__(self, drawing: Drawing, area: Box | None = None):
        self.drawing = drawing
        self.area = area
        self.shapes: dict[str, list[tuple[Box, str]]] = {layer: [] for layer in CLEARANCE}
        self.arrays: dict[str, tuple[np.ndarray, np.ndarray]] = {}
        self.pins: list[Pin] = []
        self.trunks: dict[str, Box] = {}

    def block(self, layer: str, box: Box, net: str | None) -> None:
        self.shapes[layer].append((box, net or ""))
        self.arrays.pop(layer, None)

    def pin(self, net: str, layer: str, box: Box, prefer: float = 0.5) -> None:
        self.pins.append(Pin(net, layer, box, prefer))

    def _array(self, layer: str) -> tuple[np.ndarray, np.ndarray]:
        if layer not in self.arrays:
            shapes = self.shapes[layer]
            boxes = np.array([[b.x0, b.y0, b.x1, b.y1] for b, _ in shapes]) if shapes else np.zeros((0, 4))
            self.arrays[layer] = (boxes, np.array([owner for _, owner in shapes], dtype=object))
        return self.arrays[layer]

    def free(self, layer: str, xs: np.ndarray, y0: float, y1: float, net: str) -> np.ndarray:
        """For each x, whether a track's width of metal centred there from y0 to y1 is clear."""
        boxes, owners = self._array(layer)
        gap = CLEARANCE[layer]
        rows = (boxes[:, 1] - gap < y1) & (y0 < boxes[:, 3] + gap)
        boxes, owners = boxes[rows], owners[rows]
        if not len(boxes):
            return np.ones(len(xs), dtype=bool)
        half = TRACK / 2
        left, right = xs[:, None] - half, xs[:, None] + half
        near = (boxes[None, :, 0] - gap < right) & (left < boxes[None, :, 2] + gap)
        # metal of the same net either overlaps or keeps the spacing too, so no notch is left
        touching = ((boxes[None, :, 0] <= right) & (left <= boxes[None, :, 2])
                    & (boxes[None, :, 1] <= y1) & (y0 <= boxes[None, :, 3]))
        return ~np.any(near & ((owners != net)[None, :] | ~touching), axis=1)

    def clear(self, layer: str, box: Box, net: str) -> bool:
        boxes, owners = self._array(layer)
        if not len(boxes):
            return True
        gap = CLEARANCE[layer]
        near = ((boxes[:, 0] - gap < box.x1) & (box.x0 < boxes[:, 2] + gap)
                & (boxes[:, 1] - gap < box.y1) & (box.y0 < boxes[:, 3] + gap))
        touching = ((boxes[:, 0] <= box.x1) & (box.x0 <= boxes[:, 2])
                    & (boxes[:, 1] <= box.y1) & (box.y0 <= boxes[:, 3]))
        return not np.any(near & ((owners != net) | ~touching))

    def _landing(self, pin: Pin, x: float) -> Box:
        half = TRACK / 2
        return Box(x - half, pin.box.y0, x + half, pin.box.y1)

    def _track(self, pin: Pin, y: float) -> tuple[float, Box] | None:
        """The first x along the pin, from its preferred place outward, whose track to y is clear."""
        half = TRACK / 2
        low, high = pin.box.x0 + half, pin.box.x1 - half
        if high < low - 1e-9:
            return None
        start = low + (high - low) * pin.prefer
        xs = np.unique(np.round(np.append(np.arange(low, high, STEP), high) / self.drawing.grid)) * self.drawing.grid
        xs = np.round(xs[np.argsort(np.abs(xs - start), kind="stable")], 6)
        y0, y1 = min(pin.box.y0, y - half), max(pin.box.y1, y + half)
        y1 = max(y1, y0 + 0.6)
        free = self.free("met3", xs, y0, y1, pin.net)
        if pin.layer == "met1":
            free &= self.free("met2", xs, pin.box.y0, pin.box.y1, pin.net)
        if not free.any():
            return None
        x = float(xs[np.argmax(free)])
        return x, Box(x - half, y0, x + half, y1)

    def route_all(self, order: list[str], fixed: dict[str, Box]) -> None:
        """Every net, in the order given; a net that finds no trunk goes first and all start again."""
        start = {layer: list(shapes) for layer, shapes in self.shapes.items()}
        order = list(order)
        for _ in range(3 * len(order)):
            self.shapes = {layer: list(shapes) for layer, shapes in start.items()}
            self.arrays = {}
            try:
                plans = [self.route(net, fixed.get(net)) for net in order]
            except Unroutable as failed:
                order.remove(failed.net)
                order.insert(0, failed.net)
                continue
            for plan in plans:
                self._draw(*plan)
            return
        raise DescriptionError(f"no order of the {len(order)} nets routes them all")

    def route(self, net: str, trunk: Box | None = None):
        pins = [pin for pin in self.pins if pin.net == net]
        if not pins:
            raise DescriptionError(f"net {net} has no pins to route")
        half = TRACK / 2
        if trunk is not None:
            rows = [trunk.center[1]]
        else:
            target = float(np.median([pin.box.center[1] for pin in pins]))
            candidates = np.arange(self.area.y0 + 1.0, self.area.y1 - 1.0, ROW_STEP)
            rows = sorted(candidates, key=lambda y: abs(y - target))
        for y in rows:
            y = self.drawing.snap(y)
            tracks, taken = [], []
            for pin in pins:
                found = self._track(pin, y)
                if found is None:
                    break
                tracks.append(found)
                taken.append(found[1])
                self.block("met3", found[1], net)
            for box in taken:
                self.shapes["met3"].remove((box, net))
            self.arrays.pop("met3", None)
            if len(tracks) < len(pins):
                continue
            xs = [x for x, _ in tracks]
            span = Box(min(xs) - half, y - half, max(max(xs) + half, min(xs) + 0.6), y + half)
            if trunk is None and not self.clear("met4", span, net):
                continue
            return self._plan(net, pins, tracks, span if trunk is None else trunk.union(span))
        raise Unroutable(net, len(pins))

    def _plan(self, net: str, pins: list[Pin], tracks, trunk: Box):
        """Holds the net's metal as taken, to be drawn once every net has found its place."""
        self.block("met4", trunk, net)
        for pin, (x, track) in zip(pins, tracks):
            self.block("met3", track, net)
            if pin.layer == "met1":
                self.block("met2", self._landing(pin, x), net)
        self.trunks[net] = trunk
        return net, pins, tracks, trunk

    def _draw(self, net: str, pins: list[Pin], tracks, trunk: Box) -> None:
        drawing = self.drawing
        half = TRACK / 2
        y = trunk.center[1] if trunk.height <= TRACK + 1e-9 else None
        drawing.rect("met4", trunk)
        crossings = []
        for pin, (x, track) in zip(pins, tracks):
            drawing.rect("met3", track)
            landing = self._landing(pin, x)
            if pin.layer in ("met1", "met2"):
                via_between(drawing, landing, pin.layer, "met3")
            row = y if y is not None else min(max(track.center[1], trunk.y0 + half), trunk.y1 - half)
            crossing = Box(x - half, max(track.y0, trunk.y0), x + half, min(track.y1, trunk.y1))
            if crossing.height < TRACK - 1e-9:
                crossing = Box(x - half, row - half, x + half, row + half)
            # tracks that overlap share one via3, as two would be too close
            if any(abs(x - other) < TRACK for other in crossings):
                continue
            crossings.append(x)
            via_between(drawing, crossing, "met3", "met4")
