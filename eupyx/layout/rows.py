"""Transistor blocks butted in rows, packed to a width, with their buses handed to the router as pins."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from ..circuit import Mos, Switch
from .geometry import Box, Drawing
from .primitives import CONTACTED_DIFFUSION
from .router import Router
from .transistors import EDGE, MosBlock, mos_block

# met2 beyond a one-finger block's drain and source buses, and a gap after it, so passing tracks fit
JOG = 1.3
SPACER = 0.6
# A block of several fingers narrower than this gets the jogs too, because the tracks of its three
# buses do not fit side by side over it.
NARROW = 4.0
# A finger wider than this is drawn as several blocks side by side, whose widths add up to it, so
# that no diffusion lies 15 um or more from its block's tap (LU.2, LU.3).
WIDEST_FINGER = 12.0


def as_mos(device) -> Mos:
    """A switch as the one-finger transistor it is drawn as, with its end on the body net, if it
    has one, as the source so that the block ties it to its tap; a transistor as it is."""
    if isinstance(device, Switch):
        drain, source = (device.b, device.a) if device.a == device.body else (device.a, device.b)
        return Mos(device.name, device.device, drain, device.control, source, device.body,
                   device.width, device.length)
    return device


@dataclass
class Row:
    """Blocks butted left to right on one baseline; a block with a jog leaves room for its bus ends."""

    blocks: list[tuple[Mos, MosBlock]] = field(default_factory=list)
    extent: Box | None = None
    metal_right: float = 0.0

    @property
    def body(self) -> Box:
        """The first block's tap metal, on which the row's body bar runs."""
        return self.blocks[0][1].body

    @property
    def body_net(self) -> str:
        return self.blocks[0][0].body


def jogs(mos: Mos) -> tuple[float, float, float]:
    """Room left of a block, right of it and after it; a one-finger or narrow block's buses reach
    past it, so its tracks clear the gate's."""
    if mos.fingers > 1 and _outline(mos) > NARROW - 1e-9:
        return 0.0, 0.0, 0.0
    left = JOG if mos.source not in (mos.body, mos.drain) else 0.0
    right = 0.0 if mos.drain == mos.source == mos.body else JOG
    return left, right, SPACER


def _outline(mos: Mos) -> float:
    pitch = round(mos.length * 1e6, 6) + CONTACTED_DIFFUSION
    return CONTACTED_DIFFUSION + (mos.fingers + 2 * mos.dummies) * pitch + 2 * EDGE


def footprint(mos: Mos) -> float:
    """The width that the block and its jogs take in a row."""
    return _outline(mos) + sum(jogs(mos))


def folded(mos: Mos, grid: float) -> list[Mos]:
    """The transistor as blocks of fingers no wider than WIDEST_FINGER, their widths on the grid."""
    steps = round(mos.width * 1e6 / grid)
    count = math.ceil(steps * grid / WIDEST_FINGER - 1e-9)
    if count <= 1:
        return [mos]
    base, extra = divmod(steps, count)
    return [replace(mos, width=round((base + (index < extra)) * grid, 6) * 1e-6) for index in range(count)]


def pack(devices, width: float, grid: float = 0.005) -> list[list[Mos]]:
    """Devices in rows no wider than `width`; a finger too wide is folded into several blocks, and
    a block wider than a row is split evenly by fingers."""
    rows, row, used = [], [], 0.0
    for device in devices:
        parts = []
        for mos in folded(as_mos(device), grid):
            split = [mos]
            count = 1
            while not mos.dummies and count < mos.fingers and max(footprint(part) for part in split) > width:
                count += 1
                split = [replace(mos, fingers=mos.fingers // count + (index < mos.fingers % count))
                         for index in range(count)]
            parts += split
        for part in parts:
            if row and used + footprint(part) > width:
                rows.append(row)
                row, used = [], 0.0
            row.append(part)
            used += footprint(part)
    return [*rows, row] if row else rows


def place_row(drawing: Drawing, router: Router, devices, x: float, y: float) -> Row:
    """The devices as blocks from (x, y) rightward, their buses obstacles and pins of the router."""
    row = Row()
    for device in devices:
        mos = as_mos(device)
        left, right, spacer = jogs(mos)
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
    if not mos.drain == mos.source == mos.body:
        router.pin(mos.drain, "met2", drain, 1.0 if right else 0.5)
    if mos.source not in (mos.body, mos.drain):
        router.pin(mos.source, "met2", source, 0.0 if left else 0.5)
    if mos.gate != mos.drain:
        router.pin(mos.gate, "met2", gate)


def body_bar(drawing: Drawing, row: Row, x0: float, x1: float) -> Box:
    """met1 along the row's taps from x0 to x1."""
    body = row.body
    return drawing.rect("met1", Box(x0, body.y0, x1, body.y1))


def body_pad(drawing: Drawing, router: Router, row: Row, net: str) -> None:
    """A met1 pad past the row's last bus, on the body bar, for a via stack."""
    body = row.body
    x0 = drawing.snap(row.metal_right + 0.5)
    pad = Box(x0, body.y0, x0 + 0.8, body.y0 + 0.8)
    body_bar(drawing, row, row.extent.x0 + 0.18, pad.x1)
    drawing.rect("met1", pad)
    router.pin(net, "met1", pad)


def n_well(drawing: Drawing, rows: list[Row]) -> None:
    """n-well over each p row; the rows are stacked, so the pieces make one well."""
    for row in rows:
        drawing.rect("nwell", row.extent)
