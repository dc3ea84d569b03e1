"""The csa cell: transistor rows, degeneration strips and reset switches around the placed input and feedback cells."""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import gdstk
import numpy as np

from ..circuit import Cell, DescriptionError, Instance, Mos, Resistor, Switch
from .geometry import Box, Drawing
from .primitives import CONTACTED_DIFFUSION, guarded_mos, parallel_rc, tap_ring
from .resistors import join_heads, placed_serpentine, resistor_array
from .transistors import EDGE, MosBlock, mos_block
from .wiring import overlap, via_between

SUBCELLS = {"csa_input": guarded_mos, "csa_feedback": parallel_rc}

SINK_ROWS = 4
# met3 and met4 tracks, and the least distance kept to other nets' metal
TRACK = 0.4
CLEARANCE = {"met1": 0.3, "met2": 0.3, "met3": 0.32, "met4": 0.32}
# the feedback's plates are wide metal (met3.3d, met4.5b), and other met3 keeps off its capm (capm.11)
WIDE_MARGIN = 0.1
CAPM_KEEPOUT = 1.4
# met2 beyond a one-finger block's drain and source buses, and a gap after it, so passing tracks fit
JOG = 1.3
SPACER = 0.6
# the track search's steps along a pin and between trunk rows
STEP = 0.1
ROW_STEP = 0.4
# gaps between bands; p rows keep more from n rows for the n-well's spacing
BAND_GAP = 1.2
WELL_GAP = 1.6
RING_GAP = 1.2
# resistor legs, and met1 pads beside resistor heads for via stacks
SERPENTINE_LEG = 7.0
FINE_LEG = 10.0
# the filter resistors' legs, the shortest that puts them all on one line
FILTER_LEGS = (20.0, 25.0, 30.0, 35.0, 40.0, 50.0, 60.0)
# room left at the end of the last n row for Rcn
CN_ROOM = 8.0
HEAD_PAD = 2.0
# port pads along the top, left to right; in is labelled on its met4 bar and vss on the ring
PORT_PAD = 1.0
PAD_ORDER = ("ibias", "pd", "vdd", "rst", "rst_fine", "out")
INNER_LABEL = "hiz"

# rows by device name; the top band's reset switches; anything not named here is drawn in the
# extra n row, p row or row of serpentines
N_ROW = ("Mbias", "Mbp", "Mcp", "Mreplica", "Mcndiode", "Spdbias", "Spdbn", "Spdcn", "Mcomp", "Mcascode",
         "Mfollower", "SbypassN", "Sfollower", "Mfsink", "IrstN", "IfineN", "IpdN")
P_LOW = ("Mpcascode", "SbypassP", "Spullup", "SresetP")
P_HIGH = ("Mbpdiode", "Mbnsource", "Mcnsource", "Mcpdiode", "Spdbp", "IrstP", "IfineP", "IpdP")
RESET = ("SresetN", "Sfine", "Sdummy")
SINGLES = ("Msink", "Mload", "Rreplica", "Rcn", "Rfine")
DEGENERATION = "Rdeg"


def _as_mos(device) -> Mos:
    if isinstance(device, Switch):
        return Mos(device.name, device.device, device.a, device.control, device.b, device.body,
                   device.width, device.length)
    return device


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


@dataclass
class Row:
    """Blocks butted left to right on one baseline; a block with a jog leaves room for its bus ends."""

    blocks: list[tuple[Mos, MosBlock]] = field(default_factory=list)
    extent: Box | None = None
    metal_right: float = 0.0


def _jogs(mos: Mos) -> tuple[float, float, float]:
    """Room left of a block, right of it and after it; a one-finger block's buses reach past it,
    so its tracks clear the gate's."""
    if mos.fingers > 1:
        return 0.0, 0.0, 0.0
    left = JOG if mos.source not in (mos.body, mos.drain) else 0.0
    right = JOG if mos.drain != mos.body else 0.0
    return left, right, SPACER


def _footprint(mos: Mos) -> float:
    pitch = round(mos.length * 1e6, 6) + CONTACTED_DIFFUSION
    return CONTACTED_DIFFUSION + (mos.fingers + 2 * mos.dummies) * pitch + 2 * EDGE + sum(_jogs(mos))


def _pack(devices, width: float) -> list[list[Mos]]:
    """Devices in rows no wider than `width`; a block wider than a row is split evenly by fingers."""
    rows, row, used = [], [], 0.0
    for device in devices:
        mos = _as_mos(device)
        parts = [mos]
        count = 1
        while not mos.dummies and count < mos.fingers and max(_footprint(part) for part in parts) > width:
            count += 1
            parts = [replace(mos, fingers=mos.fingers // count + (index < mos.fingers % count))
                     for index in range(count)]
        for part in parts:
            if row and used + _footprint(part) > width:
                rows.append(row)
                row, used = [], 0.0
            row.append(part)
            used += _footprint(part)
    return [*rows, row] if row else rows


def _row(drawing: Drawing, router: Router, devices, x: float, y: float) -> Row:
    row = Row()
    for device in devices:
        mos = _as_mos(device)
        left, right, spacer = _jogs(mos)
        x += left
        block = mos_block(drawing, mos, x, y)
        _terminals(drawing, router, mos, block, left, right)
        row.blocks.append((mos, block))
        row.extent = block.outline if row.extent is None else row.extent.union(block.outline)
        row.metal_right = max(row.metal_right, block.drain.x1 + right)
        x = block.outline.x1 + right + spacer
    return row


def _terminals(drawing: Drawing, router: Router, mos: Mos, block: MosBlock, left: float, right: float) -> None:
    drain, source, gate = block.drain, block.source, block.gate
    if right:
        drain = drawing.rect("met2", Box(drain.x0, drain.y0, drain.x1 + right, drain.y1))
    if left:
        source = drawing.rect("met2", Box(source.x0 - left, source.y0, source.x1, source.y1))
    if gate.width < 1.0 and mos.gate != mos.drain:
        # a narrow gate's met2 runs over the bus ends too, for room to land a via2
        gate = drawing.rect("met2", Box(source.x0, gate.y0, drain.x1, gate.y1))
    router.block("met2", drain, mos.drain)
    router.block("met2", source, mos.source)
    router.block("met2", gate, mos.gate)

    if mos.drain == mos.source:
        drawing.rect("met2", Box(source.x0, source.y0, source.x0 + 0.4, drain.y1))
    if mos.drain != mos.body:
        router.pin(mos.drain, "met2", drain, 1.0 if right else 0.5)
    if mos.source not in (mos.body, mos.drain):
        router.pin(mos.source, "met2", source, 0.0 if left else 0.5)
    if mos.gate != mos.drain:
        router.pin(mos.gate, "met2", gate)


def _body_bar(drawing: Drawing, row: Row, x0: float, x1: float) -> Box:
    body = row.blocks[0][1].body
    return drawing.rect("met1", Box(x0, body.y0, x1, body.y1))


def _body_pad(drawing: Drawing, router: Router, row: Row, net: str) -> None:
    """A met1 pad past the row's last bus, on the body bar, for a via stack."""
    body = row.blocks[0][1].body
    x0 = drawing.snap(row.metal_right + 0.5)
    pad = Box(x0, body.y0, x0 + 0.8, body.y0 + 0.8)
    _body_bar(drawing, row, row.extent.x0 + 0.18, pad.x1)
    drawing.rect("met1", pad)
    router.pin(net, "met1", pad)


def _head_pad(drawing: Drawing, head: Box, side: int) -> Box:
    """A met1 pad beside a resistor head, on its outer end, wide enough for a via stack."""
    if side > 0:
        pad = Box(head.x0, head.y0, head.x1 + HEAD_PAD, head.y0 + 0.8)
    else:
        pad = Box(head.x0 - HEAD_PAD, head.y0, head.x1, head.y0 + 0.8)
    return drawing.rect("met1", pad)


def _serpentines(drawing: Drawing, router: Router, resistors, x0: float, y: float, right: float) -> float:
    """Serpentines side by side from (x0, y), on a new line past `right`; returns their top."""
    for leg in FILTER_LEGS:
        probes = [placed_serpentine(Drawing("probe", drawing.kit), resistor, leg) for resistor in resistors]
        if sum(probe.extent.width + 2 * HEAD_PAD + BAND_GAP for probe in probes) <= right - x0:
            break
    x, top = x0, y
    for resistor, probe in zip(resistors, probes):
        if x > x0 and x + probe.extent.width + 2 * HEAD_PAD > right:
            x, y = x0, top + BAND_GAP
        snake = placed_serpentine(drawing, resistor, leg, x + HEAD_PAD, y + 0.2)
        heads = sorted(snake.heads, key=lambda head: head.x0)
        router.pin(resistor.plus, "met1", _head_pad(drawing, heads[0], -1))
        router.pin(resistor.minus, "met1", _head_pad(drawing, heads[-1], 1))
        x = snake.extent.x1 + HEAD_PAD + BAND_GAP
        top = max(top, snake.extent.y1)
    return top


def _p_well(drawing: Drawing, rows: list[Row]) -> None:
    for row in rows:
        drawing.rect("nwell", row.extent)


@dataclass
class Placed:
    """A sub-cell mirrored in y, so the pins along its bottom face up; its boxes and labels where placed."""

    extent: Box
    shapes: dict[str, list[Box]]
    labels: dict[str, tuple[float, float]]

    def pin(self, layer: str, name: str) -> Box:
        x, y = self.labels[name]
        for box in self.shapes[f"{layer}.pin"]:
            if box.x0 - 1e-6 <= x <= box.x1 + 1e-6 and box.y0 - 1e-6 <= y <= box.y1 + 1e-6:
                return box
        raise DescriptionError(f"no {layer} pin under the label {name}")


def _place(drawing: Drawing, cell: gdstk.Cell, x0: float, top: float) -> Placed:
    """The sub-cell, mirrored, with its bounding box's upper-left at (x0, top)."""
    kit = drawing.kit
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    dx, dy = drawing.snap(x0 - bx0), drawing.snap(top + by0)
    drawing.cell.add(gdstk.Reference(cell, (dx, dy), x_reflection=True))

    def moved(x0, y0, x1, y1):
        return Box(round(x0 + dx, 6), round(dy - y1, 6), round(x1 + dx, 6), round(dy - y0, 6))

    names = {value: name for name, value in kit.LAYERS.items()}
    pins = {value: f"{name}.pin" for name, value in kit.PINS.items()}
    shapes: dict[str, list[Box]] = {}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if key in names or key in pins:
            shapes.setdefault(names.get(key) or pins[key], []).append(moved(x0, y0, x1, y1))
    labels = {label.text: (round(label.origin[0] + dx, 6), round(dy - label.origin[1], 6)) for label in cell.labels}
    extent = moved(bx0, by0, bx1, by1)
    drawing.extent = drawing.extent.union(extent)
    return Placed(extent, shapes, labels)


def _depth(cell: gdstk.Cell, layer: str, name: str, kit) -> float:
    """How far below the mirrored cell's top edge the pin under label `name` lies, to its centre."""
    (_, bottom), _ = cell.bounding_box()
    number, texttype = kit.LABELS[layer]
    for label in cell.labels:
        if label.text == name and (label.layer, label.texttype) == (number, texttype):
            return label.origin[1] - bottom
    raise DescriptionError(f"{cell.name} has no {layer} label {name}")


def csa_layout(cell: Cell, kit) -> Drawing:
    devices = {device.name: device for device in cell.devices}
    instances = {device.cell.name: device for device in cell.devices if isinstance(device, Instance)}
    for name in SUBCELLS:
        if name not in instances:
            raise DescriptionError(f"cell {cell.name}: no instance of {name}")
    rings = [ring for ring in cell.rings if ring.kind == "substrate"]
    if len(rings) != 1:
        raise DescriptionError(f"cell {cell.name}: the CSA's layout needs exactly one substrate ring")
    ground = rings[0].net
    drawing = Drawing(cell.name, kit)
    router = Router(drawing)

    def group(*names):
        return [devices[name] for name in names]

    # sink rows
    sink = devices["Msink"]
    if sink.fingers % SINK_ROWS:
        raise DescriptionError(f"Msink: {sink.fingers} fingers do not split into {SINK_ROWS} rows")
    sink_rows = []
    y = 0.0
    for _ in range(SINK_ROWS):
        row = _row(drawing, router, [replace(sink, fingers=sink.fingers // SINK_ROWS)], 0.0, y)
        sink_rows.append(row)
        y = row.extent.y1

    # degeneration strips and the replica's strip
    strips = [device for device in cell.devices
              if isinstance(device, Resistor) and device.name.startswith(DEGENERATION)]
    replica = devices["Rreplica"]
    cn = devices["Rcn"]
    for resistor in (*strips, replica, cn):
        if resistor.minus != ground:
            raise DescriptionError(f"{resistor.name}: its lower end is drawn on {ground}, not {resistor.minus}")
    if len({strip.plus for strip in strips}) != 1:
        raise DescriptionError("the degeneration strips are drawn in parallel, so they share their upper net")
    left = drawing.snap(max(row.extent.x1 for row in sink_rows) + BAND_GAP)
    array = resistor_array(drawing, [*strips, replica], left, 0.0)
    bottom, top = join_heads(drawing, array.strips[:len(strips)])
    replica_strip = array.strips[-1]
    top = drawing.rect("met1", Box(top.x0, top.y0, replica_strip.top.x1, top.y1))
    router.pin(strips[0].plus, "met1", bottom)
    router.pin(replica.plus, "met1", _head_pad(drawing, replica_strip.bottom, 1))
    band = max(sink_rows[-1].extent.y1, array.implant.y1) + BAND_GAP

    # n rows: bias mirror and power-down, compensation, cascode and follower, inverters; Rcn at the end
    n_rows = []
    for line in _pack(group(*N_ROW), array.implant.x1 - CN_ROOM):
        n_rows.append(_row(drawing, router, line, 0.0, band))
        band = n_rows[-1].extent.y1
    n_row = n_rows[-1]
    band = n_row.extent.y0
    snake = placed_serpentine(drawing, cn, SERPENTINE_LEG, drawing.snap(n_row.metal_right + 1.5), band + 1.0)
    heads = sorted(snake.heads, key=lambda head: head.x0)
    router.pin(cn.plus, "met1", _head_pad(drawing, heads[0], -1))
    # the strip's ground end straight down onto the row's body bar
    body = n_row.blocks[0][1].body
    n_tie = drawing.rect("met1", Box(heads[1].x0, body.y0, heads[1].x1 + 0.6, heads[1].y0 + 0.8))
    band = max(n_row.extent.y1, snake.extent.y1) + BAND_GAP

    # the rest: n devices in a second row, and resistors as serpentines over it
    named = {*N_ROW, *P_LOW, *P_HIGH, *RESET, *SINGLES}
    rest = [device for device in cell.devices if not isinstance(device, Instance) and device.name not in named
            and not device.name.startswith(DEGENERATION)]
    kinds = {device.name: kit.MOS_KINDS[device.device][0] for device in rest if not isinstance(device, Resistor)}
    extra = [device for device in rest if kinds.get(device.name) == "n"]
    for line in _pack(extra, array.implant.x1):
        n_rows.append(_row(drawing, router, line, 0.0, band))
        band = n_rows[-1].extent.y1
    band += BAND_GAP
    extra = [device for device in rest if isinstance(device, Resistor)]
    if extra:
        band = _serpentines(drawing, router, extra, 0.0, band, array.implant.x1) + BAND_GAP
    band += WELL_GAP - BAND_GAP

    # p rows in one n-well: load and cascode, then the bias diodes and sources, switches and inverters
    load = devices["Mload"]
    extra = [device for device in rest if kinds.get(device.name) == "p"]
    half = load.fingers // 2
    p_rows = [_row(drawing, router, [replace(load, fingers=half), *group(*P_LOW),
                                     replace(load, fingers=load.fingers - half)], 0.0, band)]
    p_rows.append(_row(drawing, router, group(*P_HIGH), 0.0, p_rows[-1].extent.y1))
    for line in _pack(extra, array.implant.x1):
        p_rows.append(_row(drawing, router, line, 0.0, p_rows[-1].extent.y1))
    _p_well(drawing, p_rows)
    for row in p_rows:
        _body_pad(drawing, router, row, "vdd")
    band = p_rows[-1].extent.y1 + WELL_GAP

    # input device, reset switches and feedback network along the in trunk
    input_cell = SUBCELLS["csa_input"](instances["csa_input"].cell, kit).cell
    feedback_cell = SUBCELLS["csa_feedback"](instances["csa_feedback"].cell, kit).cell
    input_nets = dict(zip(instances["csa_input"].cell.port_names, instances["csa_input"].nets))
    feedback_nets = dict(zip(instances["csa_feedback"].cell.port_names, instances["csa_feedback"].nets))

    # the input's gate bar and the feedback's in bar on one row along the top
    gate_depth = _depth(input_cell, "met2", "gate", kit)
    in_depth = _depth(feedback_cell, "met4", "in", kit)
    heights = [sub.bounding_box()[1][1] - sub.bounding_box()[0][1] for sub in (input_cell, feedback_cell)]
    line = drawing.snap(band + max(heights[0] - gate_depth, heights[1] - in_depth))
    placed_input = _place(drawing, input_cell, 0.0, line + gate_depth)
    input_box = placed_input.extent
    gate = placed_input.pin("met2", "gate")

    # reset switches under the in bar, and the fine reset's resistor under them
    reset_x = drawing.snap(input_box.x1 + BAND_GAP)
    reset_devices = group(*RESET)
    probe = _row(Drawing("probe", kit), Router(drawing), reset_devices, 0.0, 0.0)
    reset_y = drawing.snap(line - 2 * BAND_GAP - probe.extent.height)
    reset_row = _row(drawing, router, reset_devices, reset_x, reset_y)
    _body_pad(drawing, router, reset_row, ground)
    fine = devices["Rfine"]
    fine_probe = placed_serpentine(Drawing("probe", kit), fine, FINE_LEG)
    fine_snake = placed_serpentine(drawing, fine, FINE_LEG, reset_x + HEAD_PAD,
                                   reset_y - BAND_GAP - fine_probe.extent.height + 0.2)
    fine_heads = sorted(fine_snake.heads, key=lambda head: head.x0)
    router.pin(fine.minus, "met1", _head_pad(drawing, fine_heads[0], -1))
    router.pin(fine.plus, "met1", _head_pad(drawing, fine_heads[1], 1))
    feedback_x = drawing.snap(max(reset_row.metal_right + 1.0, fine_snake.extent.x1 + HEAD_PAD) + BAND_GAP)
    placed_feedback = _place(drawing, feedback_cell, feedback_x, line + in_depth)

    # the in bar: met4 from the input's gate to the feedback's in pin
    feedback_in = placed_feedback.pin("met4", "in")
    trunk = drawing.rect("met4", Box(gate.x1 - 3.0, feedback_in.y0, feedback_in.x0 + 1.0, feedback_in.y1))
    stack = via_between(drawing, Box(gate.x1 - 3.0, gate.y0, gate.x1, gate.y1), "met2", "met4")
    router.block("met3", stack, input_nets["gate"])
    router.block("met4", trunk.union(feedback_in), input_nets["gate"])

    # the sub-cells' own metal, as obstacles with their nets
    for layer in ("met3", "met4"):
        for box in placed_feedback.shapes.get(layer, []):
            joined = layer == "met4" or overlap(box, feedback_in) is not None
            router.block(layer, box.grow(WIDE_MARGIN), feedback_nets["in" if joined else "out"])
    # no met3 of any net, the bottom plate's own included, near the capm (capm.11)
    for box in placed_feedback.shapes["capm"]:
        router.block("met3", box.grow(CAPM_KEEPOUT), None)
    for name in ("gate", "drain", "source"):
        router.block("met2", placed_input.pin("met2", name), input_nets[name])
    router.pin(input_nets["drain"], "met2", placed_input.pin("met2", "drain"))
    router.pin(input_nets["source"], "met2", placed_input.pin("met2", "source"), 0.02)
    router.pin(feedback_nets["out"], "met3", placed_feedback.pin("met3", "out"))

    # the input's n-well ring to vdd: one via on its left side under a met2 pad
    vdd_ring = placed_input.pin("met1", "vdd")
    side = Box(vdd_ring.x0, input_box.y0 + 2.0, vdd_ring.x0 + vdd_ring.height, input_box.y1 - 2.0)
    middle = drawing.snap(side.center[0]), drawing.snap((side.y0 + side.y1) / 2)
    r = kit.RULES
    drawing.rect("via", Box(middle[0] - r.via / 2, middle[1] - r.via / 2, middle[0] + r.via / 2, middle[1] + r.via / 2))
    ring_pad = drawing.rect("met2", Box(middle[0] - 0.4, middle[1] - 0.4, middle[0] + 0.4, middle[1] + 0.4))
    router.pin(input_nets["vdd"], "met2", ring_pad)

    # substrate ring, and the rows' and sub-cells' own rings joined to it
    content = drawing.extent.grow(RING_GAP)
    top_pads = content.y1 + PORT_PAD
    inner = Box(content.x0, content.y0, content.x1, top_pads + PORT_PAD + RING_GAP)
    _, ring_side = tap_ring(drawing, rings[0], inner)
    metal_x0 = inner.x0 - 0.25
    metal_x1 = inner.x1 + 0.25
    for row in sink_rows:
        _body_bar(drawing, row, metal_x0, row.extent.x1 - 0.18)
    for row in n_rows:
        _body_bar(drawing, row, metal_x0, n_tie.x1 if row is n_row else row.extent.x1 - 0.18)
    drawing.rect("met1", Box(top.x0, top.y0, metal_x1, top.y1))
    input_vss = placed_input.pin("met1", "vss")
    drawing.rect("met1", Box(metal_x0, input_vss.y0, input_vss.x0 + input_vss.height, input_vss.y1))
    feedback_vss = placed_feedback.pin("met1", "vss")
    drawing.rect("met1", Box(feedback_vss.x1 - feedback_vss.height, feedback_vss.y0, metal_x1, feedback_vss.y1))
    corner = drawing.rect("met1", Box(reset_x, inner.y1 - 0.5, reset_x + 0.8, inner.y1 + 0.3))
    router.pin(ground, "met1", corner)

    # port pads along the top, over the input device
    ports = [port for port in PAD_ORDER if port in cell.port_names]
    if set(ports) | {"in", ground} != set(cell.port_names):
        raise DescriptionError(f"cell {cell.name}: ports {cell.port_names} differ from the pads' {PAD_ORDER}")
    pads = {}
    for index, port in enumerate(ports):
        x = drawing.snap(input_box.x0 + 4.0 + index * 6.0)
        pad = Box(x, top_pads, x + PORT_PAD, top_pads + PORT_PAD)
        drawing.rect("met3", pad)
        router.block("met3", pad, port)
        router.pin(port, "met3", pad)
        pads[port] = pad

    router.area = Box(inner.x0 + 0.5, inner.y0 + 0.5, inner.x1 - 0.5, inner.y1 - 0.5)
    # nets with the narrowest pins first, as they leave a track the fewest places
    nets = sorted({pin.net for pin in router.pins},
                  key=lambda net: (min(pin.box.width for pin in router.pins if pin.net == net), net))
    router.route_all(nets, {input_nets["gate"]: trunk})

    for port, pad in pads.items():
        drawing.pin("met3", port, pad)
    drawing.pin("met4", input_nets["gate"], trunk)
    # the high-impedance node gets a label only, for probes in the extracted netlist
    number, texttype = kit.LABELS["met4"]
    x, y = router.trunks[INNER_LABEL].center
    drawing.cell.add(gdstk.Label(INNER_LABEL, (drawing.snap(x), drawing.snap(y)), layer=number, texttype=texttype))
    drawing.pin("met1", ground, ring_side)
    drawing.rect("boundary", drawing.extent)
    return drawing
