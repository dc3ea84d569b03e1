"""A met4 trunk for each net, and a met3 track from every pin to it, around the metal already drawn.
A net that no one trunk row serves gets several, joined by met3 risers."""

from __future__ import annotations

from dataclasses import dataclass, replace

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
# Pins narrower than this keep a track's width of met3 over their preferred place, which other
# nets' tracks must pass by. A track that runs over a short pin would leave it no room to land.
NARROW_PIN = 4.0
# a net that no one trunk row serves is split over at most this many trunks, each found among
# the rows that the most of its pins can reach
MAX_TRUNKS = 6
SPLIT_ROWS = 40
# how far past the rows a pin's reach estimate gives its track may yet get
REACH_MARGIN = 1.0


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
    """Each net gets a met4 trunk, or a few joined by risers, and a met3 track from every pin to one."""

    def __init__(self, drawing: Drawing, area: Box | None = None):
        self.drawing = drawing
        self.area = area
        self.shapes: dict[str, list[tuple[Box, str]]] = {layer: [] for layer in CLEARANCE}
        self.arrays: dict[str, tuple[np.ndarray, np.ndarray]] = {}
        self.pins: list[Pin] = []
        self.trunks: dict[str, Box] = {}
        # the via3s drawn on each trunk, by the trunk's net and row
        self.vias: dict[tuple[str, float], list[float]] = {}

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

    def _preferred(self, pin: Pin) -> float:
        half = TRACK / 2
        low, high = pin.box.x0 + half, pin.box.x1 - half
        return self.drawing.snap(low + (high - low) * pin.prefer)

    def _columns(self, pin: Pin) -> np.ndarray:
        """The x of every track along the pin, from its preferred place outward."""
        half = TRACK / 2
        low, high = pin.box.x0 + half, pin.box.x1 - half
        if high < low - 1e-9:
            return np.zeros(0)
        start = low + (high - low) * pin.prefer
        xs = np.unique(np.round(np.append(np.arange(low, high, STEP), high) / self.drawing.grid)) * self.drawing.grid
        return np.round(xs[np.argsort(np.abs(xs - start), kind="stable")], 6)

    def _track(self, pin: Pin, y: float) -> tuple[float, Box] | None:
        """The first x along the pin, from its preferred place outward, whose track to y is clear."""
        half = TRACK / 2
        xs = self._columns(pin)
        if not len(xs):
            return None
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
        for pin in self.pins:
            if pin.box.width < NARROW_PIN and pin.box.width >= TRACK:
                self.block("met3", self._landing(pin, self._preferred(pin)), pin.net)
        start = {layer: list(shapes) for layer, shapes in self.shapes.items()}
        order = list(order)
        for _ in range(3 * len(order)):
            self.shapes = {layer: list(shapes) for layer, shapes in start.items()}
            self.arrays = {}
            try:
                plans = [plan for net in order for plan in self.route(net, fixed.get(net))]
            except Unroutable as failed:
                order.remove(failed.net)
                order.insert(0, failed.net)
                continue
            for plan in plans:
                self._draw(*plan)
            return
        raise DescriptionError(f"no order of the {len(order)} nets routes them all")

    def route(self, net: str, trunk: Box | None = None) -> list[tuple]:
        """The net on one trunk; failing that, on several trunks joined by met3 risers."""
        pins = [pin for pin in self.pins if pin.net == net]
        if not pins:
            raise DescriptionError(f"net {net} has no pins to route")
        if trunk is not None:
            rows = [trunk.center[1]]
        else:
            target = float(np.median([pin.box.center[1] for pin in pins]))
            candidates = np.arange(self.area.y0 + 1.0, self.area.y1 - 1.0, ROW_STEP)
            # only rows that every pin might reach are tried, which saves a long search in vain
            reach = np.array([self._reach(pin) for pin in pins])
            low, high = reach[:, 0].max() - REACH_MARGIN, reach[:, 1].min() + REACH_MARGIN
            rows = sorted((y for y in candidates if low <= y <= high), key=lambda y: abs(y - target))
        for y in rows:
            tracks = self._tracks(pins, y)
            if len(tracks) < len(pins):
                continue
            span = self._span(tracks, y)
            if trunk is None and not self.clear("met4", span, net):
                continue
            return [self._plan(net, pins, list(tracks.values()), span if trunk is None else trunk.union(span))]
        if trunk is not None or len(pins) < 2:
            raise Unroutable(net, len(pins))
        return self._split(net, pins)

    def _tracks(self, pins: list[Pin], y: float, all_or_none: bool = True) -> dict[int, tuple[float, Box]]:
        """Tracks from the pins to row y, each clear of those found before it, by the pin's index."""
        y = self.drawing.snap(y)
        tracks, taken = {}, []
        for index, pin in enumerate(pins):
            found = self._track(pin, y)
            if found is None:
                if all_or_none:
                    break
                continue
            tracks[index] = found
            taken.append(found[1])
            self.block("met3", found[1], pin.net)
        for box, pin in zip(taken, (pins[index] for index in tracks)):
            self.shapes["met3"].remove((box, pin.net))
        self.arrays.pop("met3", None)
        return tracks

    def _span(self, tracks: dict[int, tuple[float, Box]], y: float) -> Box:
        half = TRACK / 2
        y = self.drawing.snap(y)
        xs = [x for x, _ in tracks.values()]
        return Box(min(xs) - half, y - half, max(max(xs) + half, min(xs) + 0.6), y + half)

    def _reach(self, pin: Pin) -> tuple[float, float]:
        """The lowest and highest trunk rows that some track from the pin could reach, with only
        other nets' metal in the way."""
        half, gap = TRACK / 2, CLEARANCE["met3"]
        xs = self._columns(pin)
        low, high = pin.box.center[1], pin.box.center[1]
        if not len(xs):
            return low, high
        boxes, owners = self._array("met3")
        if len(boxes):
            beside = (boxes[:, 0] - gap < pin.box.x1) & (pin.box.x0 < boxes[:, 2] + gap)
            boxes = boxes[beside & (owners != pin.net)]
        usable = np.ones(len(xs), dtype=bool)
        if pin.layer == "met1":
            usable &= self.free("met2", xs, pin.box.y0, pin.box.y1, pin.net)
        if not len(boxes):
            return (self.area.y0, self.area.y1) if usable.any() else (low, high)
        near = (boxes[None, :, 0] - gap < xs[:, None] + half) & (xs[:, None] - half < boxes[None, :, 2] + gap)
        above = near & (boxes[None, :, 3] + gap > pin.box.y0)
        below = near & (boxes[None, :, 1] - gap < pin.box.y1)
        ceiling = np.where(above, boxes[None, :, 1] - gap - half, np.inf).min(axis=1)
        floor = np.where(below, boxes[None, :, 3] + gap + half, -np.inf).max(axis=1)
        up = usable & (ceiling >= pin.box.y1)
        down = usable & (floor <= pin.box.y0)
        if up.any():
            high = min(float(ceiling[up].max()), self.area.y1)
        if down.any():
            low = max(float(floor[down].min()), self.area.y0)
        return low, high

    def _split(self, net: str, pins: list[Pin]) -> list[tuple]:
        """Trunk by trunk, each on the row that the most pins left can reach, and each after the
        first joined by a riser to one that went before, which is lengthened to meet it."""
        plans: list[tuple] = []
        left = list(pins)
        candidates = np.arange(self.area.y0 + 1.0, self.area.y1 - 1.0, ROW_STEP)
        for _ in range(MAX_TRUNKS):
            links = [self._link(plan) for plan in plans]
            reach = np.array([self._reach(pin) for pin in left + links]).reshape(-1, 2)
            inside = (reach[:, :1] <= candidates[None, :]) & (candidates[None, :] <= reach[:, 1:])
            counts = inside[:len(left)].sum(axis=0)
            if links:
                counts = np.where(inside[len(left):].any(axis=0), counts, 0)
            target = float(np.median([pin.box.center[1] for pin in left]))
            rows = sorted(np.flatnonzero(counts), key=lambda row: (-counts[row], abs(candidates[row] - target)))
            plan = None
            for row in rows[:SPLIT_ROWS]:
                y = candidates[row]
                joined = [index for index, reached in enumerate(inside[len(left):, row]) if reached][:1]
                group = [links[index] for index in joined]
                group += [pin for pin, reached in zip(left, inside[:len(left), row]) if reached]
                tracks = self._tracks(group, y, all_or_none=False)
                if joined and 0 not in tracks or len(tracks) < 1 + len(joined):
                    continue
                span = self._span(tracks, y)
                if not self.clear("met4", span, net):
                    continue
                if joined:
                    plans[joined[0]] = self._lengthen(plans[joined[0]], tracks[0][0])
                    group[0] = replace(group[0], box=plans[joined[0]][3])
                placed = [group[index] for index in tracks]
                plan = self._plan(net, placed, list(tracks.values()), span)
                break
            if plan is None:
                break
            plans.append(plan)
            placed = {id(pin) for pin in plan[1]}
            left = [pin for pin in left if id(pin) not in placed]
            if not left:
                return plans
        # take back what the net held, so that the next order starts clean
        for net_plan in plans:
            self._release(*net_plan)
        raise Unroutable(net, len(pins))

    def _link(self, plan: tuple) -> Pin:
        """A trunk as a pin for a riser: its row, as far along as other met4 leaves room."""
        net, trunk = plan[0], plan[3]
        gap = CLEARANCE["met4"]
        boxes, _ = self._array("met4")
        left, right = self.area.x0, self.area.x1
        if len(boxes):
            row = (boxes[:, 1] - gap < trunk.y1) & (trunk.y0 < boxes[:, 3] + gap)
            row &= ~((boxes[:, 0] == trunk.x0) & (boxes[:, 1] == trunk.y0)
                     & (boxes[:, 2] == trunk.x1) & (boxes[:, 3] == trunk.y1))
            before = row & (boxes[:, 2] <= trunk.x0)
            after = row & (boxes[:, 0] >= trunk.x1)
            if before.any():
                left = max(left, float(boxes[before, 2].max()) + gap)
            if after.any():
                right = min(right, float(boxes[after, 0].min()) - gap)
        left = self.drawing.snap(min(left, trunk.x0) + 0.005 if left < trunk.x0 else trunk.x0)
        right = self.drawing.snap(max(right, trunk.x1) - 0.005 if right > trunk.x1 else trunk.x1)
        room = Box(left, trunk.y0, right, trunk.y1)
        middle = trunk.center[0] - TRACK / 2
        prefer = (middle - room.x0) / max(room.width - TRACK, 1e-9)
        return Pin(net, "met4", room, min(max(prefer, 0.0), 1.0))

    def _lengthen(self, plan: tuple, x: float) -> tuple:
        """The plan with its trunk reaching a riser at x."""
        net, pins, tracks, trunk = plan
        half = TRACK / 2
        longer = trunk.union(Box(x - half, trunk.y0, x + half, trunk.y1))
        if longer == trunk:
            return plan
        self.shapes["met4"].remove((trunk, net))
        self.block("met4", longer, net)
        if self.trunks.get(net) == trunk:
            self.trunks[net] = longer
        return net, pins, tracks, longer

    def _release(self, net: str, pins: list[Pin], tracks, trunk: Box) -> None:
        self.shapes["met4"].remove((trunk, net))
        for pin, (x, track) in zip(pins, tracks):
            self.shapes["met3"].remove((track, net))
            if pin.layer == "met1":
                self.shapes["met2"].remove((self._landing(pin, x), net))
        self.arrays = {}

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
        crossings = self.vias.setdefault((net, round(trunk.y0, 6)), [])
        for pin, (x, track) in zip(pins, tracks):
            drawing.rect("met3", track)
            landing = self._landing(pin, x)
            if pin.layer in ("met1", "met2"):
                via_between(drawing, landing, pin.layer, "met3")
            elif pin.layer == "met4":
                # a riser's met3 that overlaps a track at the other trunk shares its via3
                below = self.vias.setdefault((net, round(pin.box.y0, 6)), [])
                if not any(abs(x - other) < TRACK for other in below):
                    below.append(x)
                    via_between(drawing, landing, "met3", "met4")
            row = y if y is not None else min(max(track.center[1], trunk.y0 + half), trunk.y1 - half)
            crossing = Box(x - half, max(track.y0, trunk.y0), x + half, min(track.y1, trunk.y1))
            if crossing.height < TRACK - 1e-9:
                crossing = Box(x - half, row - half, x + half, row + half)
            # tracks that overlap share one via3, as two would be too close
            if any(abs(x - other) < TRACK for other in crossings):
                continue
            crossings.append(x)
            via_between(drawing, crossing, "met3", "met4")
