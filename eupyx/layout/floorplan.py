"""A cell drawn from its floorplan: bands of rows, strips, serpentines and MIM capacitors from the
bottom up, sub-cells at the top or in a row of their own, a substrate ring around them, port pads
along the top, and every net routed.

A floorplan is data. Each band names the devices it draws; the transistors, switches and
resistors that no band names go into the bands that take the rest (`Rest`, `Serpentines` and
`Well`). `draw_floorplan` refuses a floorplan that names a device the cell does not have, places
one twice or leaves one out."""

from __future__ import annotations

import functools
from dataclasses import dataclass, field, replace
from typing import Callable, Mapping

import gdstk
import numpy as np

from ..circuit import Capacitor, Cell, DescriptionError, Instance, Mos, Resistor, Ring, Switch
from .geometry import Box, Drawing
from .primitives import PLATE_MARGIN, TAP_GROUP, TAP_PITCH, mim_capacitor, tap_ring
from .resistors import join_heads, placed_serpentine, resistor_array
from .router import Router
from .rows import Row, body_bar, body_pad, n_well, pack, place_row
from .wiring import overlap, via_between

# the feedback's plates are wide metal (met3.3d, met4.5b), and other met3 keeps off its capm (capm.11)
WIDE_MARGIN = 0.1
CAPM_KEEPOUT = 1.4
# gaps between bands; p rows keep more from n rows for the n-well's spacing
BAND_GAP = 1.2
WELL_GAP = 1.6
RING_GAP = 1.2
# met1 pads beside resistor heads for via stacks
HEAD_PAD = 2.0
# port pads along the top: their size, the first's distance past the input device's left end
# (or the ring's), and their pitch
PORT_PAD = 1.0
PAD_START = 4.0
PAD_PITCH = 6.0
# MIM capacitors: capm to capm, each plate's met3 pin and how far above its capm it starts (past
# the keep-out and the router's clearance to it), and the least gap between a capacitor's two pins
MIM_SPACING = 2.0
MIM_PIN = 1.0
MIM_PIN_RISE = 2.0
MIM_PIN_GAP = 1.0

TRANSISTOR = (Mos, Switch)


@dataclass(frozen=True)
class Degenerated:
    """The bottom band: a transistor split evenly into `rows` stacked rows, and beside them one row
    of strips, its degeneration (every resistor whose name starts with `strips`, in parallel) and
    `replica`. The strips' lower ends are on the substrate ring's net, and their row's right end
    is the width of every row above."""

    device: str
    rows: int
    strips: str
    replica: str

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        strips = [device.name for device in cell.devices
                  if isinstance(device, Resistor) and device.name.startswith(self.strips)]
        if not strips:
            raise DescriptionError(f"cell {cell.name}: no resistor's name starts with {self.strips}")
        return [(self.device, TRANSISTOR), *((name, (Resistor,)) for name in strips), (self.replica, (Resistor,))]

    def draw(self, sheet: _Sheet) -> None:
        drawing, router, ground = sheet.drawing, sheet.router, sheet.ground
        device = sheet.devices[self.device]
        if device.fingers % self.rows:
            raise DescriptionError(f"{device.name}: {device.fingers} fingers do not split into {self.rows} rows")
        rows = []
        y = sheet.y
        for _ in range(self.rows):
            row = place_row(drawing, router, [replace(device, fingers=device.fingers // self.rows)], 0.0, y)
            rows.append(row)
            y = row.extent.y1

        strips = [sheet.devices[name] for name, _ in self.names(sheet.cell)[1:-1]]
        replica = sheet.devices[self.replica]
        for resistor in (*strips, replica):
            _grounded_end(resistor, ground)
        if len({strip.plus for strip in strips}) != 1:
            raise DescriptionError("the degeneration strips are drawn in parallel, so they share their upper net")
        left = drawing.snap(max(row.extent.x1 for row in rows) + BAND_GAP)
        array = resistor_array(drawing, [*strips, replica], left, sheet.y)
        bottom, top = join_heads(drawing, array.strips[:len(strips)])
        replica_strip = array.strips[-1]
        top = drawing.rect("met1", Box(top.x0, top.y0, replica_strip.top.x1, top.y1))
        router.pin(strips[0].plus, "met1", bottom)
        router.pin(replica.plus, "met1", head_pad(drawing, replica_strip.bottom, 1))
        sheet.width = array.implant.x1
        for row in rows:
            sheet.ground_bar(row, row.extent.x1 - 0.18)
        # the strips' ground ends run right to the ring
        sheet.joins.append((1, top))
        sheet.y = max(rows[-1].extent.y1, array.implant.y1) + BAND_GAP


@dataclass(frozen=True)
class Rows:
    """n transistors and switches, in this order, packed into rows of the cell's width less `room`;
    in that room after the last row, `tail` as a serpentine with legs of `leg` um, its lower end
    tied to the row's body."""

    devices: tuple[str, ...]
    tail: str = ""
    leg: float = 0.0
    room: float = 0.0

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        if not self.devices:
            raise DescriptionError(f"cell {cell.name}: a band of rows names no device")
        return [*((name, TRANSISTOR) for name in self.devices), *([(self.tail, (Resistor,))] if self.tail else [])]

    def draw(self, sheet: _Sheet) -> None:
        drawing, router = sheet.drawing, sheet.router
        rows = []
        for line in pack([sheet.devices[name] for name in self.devices], sheet.row_width() - self.room,
                         sheet.kit.RULES.grid):
            rows.append(place_row(drawing, router, line, 0.0, sheet.y))
            sheet.y = rows[-1].extent.y1
        last = rows[-1]
        top = last.extent.y1
        end = last.extent.x1 - 0.18
        if self.tail:
            tail = sheet.devices[self.tail]
            _grounded_end(tail, sheet.ground)
            snake = placed_serpentine(drawing, tail, self.leg, drawing.snap(last.metal_right + 1.5),
                                      last.extent.y0 + 1.0)
            heads = sorted(snake.heads, key=lambda head: head.x0)
            router.pin(tail.plus, "met1", head_pad(drawing, heads[0], -1))
            # the strip's ground end straight down onto the row's body bar
            body = last.body
            tie = drawing.rect("met1", Box(heads[1].x0, body.y0, heads[1].x1 + 0.6, heads[1].y0 + 0.8))
            top = max(top, snake.extent.y1)
            end = tie.x1
        for row in rows:
            sheet.ground_bar(row, end if row is last else row.extent.x1 - 0.18)
        sheet.y = top + BAND_GAP


@dataclass(frozen=True)
class Rest:
    """Every n transistor and switch that no band names, in the cell's order, in rows of the
    cell's width."""

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        return []

    def draw(self, sheet: _Sheet) -> None:
        for line in pack(sheet.rest("n"), sheet.row_width(), sheet.kit.RULES.grid):
            row = place_row(sheet.drawing, sheet.router, line, 0.0, sheet.y)
            sheet.ground_bar(row, row.extent.x1 - 0.18)
            sheet.y = row.extent.y1
        sheet.y += BAND_GAP


@dataclass(frozen=True)
class Serpentines:
    """Every resistor that no band names, as serpentines side by side with the shortest of `legs`
    (um) that puts them all on one line of the cell's width, or else the longest on several lines.
    With `tallest_first` they are placed from the tallest down, so that each line holds
    serpentines of like height."""

    legs: tuple[float, ...]
    tallest_first: bool = False

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        return []

    def draw(self, sheet: _Sheet) -> None:
        resistors = sheet.rest("resistor")
        if resistors:
            top = serpentines(sheet.drawing, sheet.router, resistors, self.legs, 0.0, sheet.y, sheet.row_width(),
                              self.tallest_first)
            sheet.y = top + BAND_GAP


@dataclass(frozen=True)
class Well:
    """p rows in one n-well: each of `rows` as given, the first between the two halves of `around`,
    then every p transistor and switch that no band names, packed to the cell's width. Each row's
    body bar ends in a pad that the router joins to the body's net."""

    rows: tuple[tuple[str, ...], ...]
    around: str = ""

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        names = [name for row in self.rows for name in row]
        return [(name, TRANSISTOR) for name in (*names, *([self.around] if self.around else []))]

    def draw(self, sheet: _Sheet) -> None:
        drawing, router = sheet.drawing, sheet.router
        y = sheet.y + WELL_GAP - BAND_GAP
        lines = [[sheet.devices[name] for name in row] for row in self.rows]
        if self.around:
            around = sheet.devices[self.around]
            half = around.fingers // 2
            first = lines[0] if lines else []
            lines[:1] = [[replace(around, fingers=half), *first, replace(around, fingers=around.fingers - half)]]
        lines = [line for line in [*lines, *pack(sheet.rest("p"), sheet.row_width(), sheet.kit.RULES.grid)] if line]
        if not lines:
            return
        rows = []
        for line in lines:
            rows.append(place_row(drawing, router, line, 0.0, rows[-1].extent.y1 if rows else y))
        n_well(drawing, rows)
        for row in rows:
            body_pad(drawing, router, row, row.body_net)
        sheet.y = rows[-1].extent.y1 + WELL_GAP


@dataclass(frozen=True)
class InputAndFeedback:
    """The top band: the input device (a `guarded_mos` sub-cell) at the left and the feedback
    network (a `parallel_rc` sub-cell) at the right, mirrored so that their pins face down, with
    the input's gate and the feedback's in plate on one met4 bar, which is the net's pin. Between
    them, under the bar, `switches` in one row, and under it `resistor` as a serpentine with legs
    of `leg` um. The port pads start over the input device, and the ring's ground pin for the
    router is above the switches."""

    input: str
    feedback: str
    switches: tuple[str, ...]
    resistor: str
    leg: float

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        return [*((name, TRANSISTOR) for name in self.switches), (self.resistor, (Resistor,))]

    def draw(self, sheet: _Sheet) -> None:
        drawing, router, kit = sheet.drawing, sheet.router, sheet.kit
        instances = {}
        for name in (self.input, self.feedback):
            if name not in sheet.instances:
                raise DescriptionError(f"cell {sheet.cell.name}: no instance of {name}")
            instances[name] = sheet.instances[name]
        input_cell = sheet.subcell(self.input)
        feedback_cell = sheet.subcell(self.feedback)
        input_nets = dict(zip(instances[self.input].cell.port_names, instances[self.input].nets))
        feedback_nets = dict(zip(instances[self.feedback].cell.port_names, instances[self.feedback].nets))

        # the input's gate bar and the feedback's in bar on one row along the top
        gate_depth = pin_depth(input_cell, "met2", "gate", kit)
        in_depth = pin_depth(feedback_cell, "met4", "in", kit)
        heights = [sub.bounding_box()[1][1] - sub.bounding_box()[0][1] for sub in (input_cell, feedback_cell)]
        line = drawing.snap(sheet.y + max(heights[0] - gate_depth, heights[1] - in_depth))
        placed_input = place_subcell(drawing, input_cell, 0.0, line + gate_depth)
        input_box = placed_input.extent
        gate = placed_input.pin("met2", "gate")

        # the switches under the in bar, and the resistor under them
        switch_x = drawing.snap(input_box.x1 + BAND_GAP)
        switches = [sheet.devices[name] for name in self.switches]
        probe = place_row(Drawing("probe", kit), Router(drawing), switches, 0.0, 0.0)
        switch_y = drawing.snap(line - 2 * BAND_GAP - probe.extent.height)
        switch_row = place_row(drawing, router, switches, switch_x, switch_y)
        body_pad(drawing, router, switch_row, switch_row.body_net)
        resistor = sheet.devices[self.resistor]
        resistor_probe = placed_serpentine(Drawing("probe", kit), resistor, self.leg)
        snake = placed_serpentine(drawing, resistor, self.leg, switch_x + HEAD_PAD,
                                  switch_y - BAND_GAP - resistor_probe.extent.height + 0.2)
        heads = sorted(snake.heads, key=lambda head: head.x0)
        router.pin(resistor.minus, "met1", head_pad(drawing, heads[0], -1))
        router.pin(resistor.plus, "met1", head_pad(drawing, heads[1], 1))
        feedback_x = drawing.snap(max(switch_row.metal_right + 1.0, snake.extent.x1 + HEAD_PAD) + BAND_GAP)
        placed_feedback = place_subcell(drawing, feedback_cell, feedback_x, line + in_depth)

        # the in bar: met4 from the input's gate to the feedback's in pin
        feedback_in = placed_feedback.pin("met4", "in")
        trunk = drawing.rect("met4", Box(gate.x1 - 3.0, feedback_in.y0, feedback_in.x0 + 1.0, feedback_in.y1))
        stack = via_between(drawing, Box(gate.x1 - 3.0, gate.y0, gate.x1, gate.y1), "met2", "met4")
        router.block("met3", stack, input_nets["gate"])
        router.block("met4", trunk.union(feedback_in), input_nets["gate"])
        sheet.trunks[input_nets["gate"]] = trunk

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
        half = r.via / 2
        drawing.rect("via", Box(middle[0] - half, middle[1] - half, middle[0] + half, middle[1] + half))
        ring_pad = drawing.rect("met2", Box(middle[0] - 0.4, middle[1] - 0.4, middle[0] + 0.4, middle[1] + 0.4))
        router.pin(input_nets["vdd"], "met2", ring_pad)

        # both sub-cells' substrate rings run out to the cell's ring
        input_vss = placed_input.pin("met1", "vss")
        sheet.joins.append((-1, Box(input_vss.x0, input_vss.y0, input_vss.x0 + input_vss.height, input_vss.y1)))
        feedback_vss = placed_feedback.pin("met1", "vss")
        sheet.joins.append((1, Box(feedback_vss.x1 - feedback_vss.height, feedback_vss.y0,
                                   feedback_vss.x1, feedback_vss.y1)))
        sheet.pad_x = input_box.x0
        sheet.corner_x = switch_x
        sheet.y = drawing.extent.y1 + BAND_GAP


@dataclass(frozen=True)
class Mims:
    """MIM capacitors side by side from the left, in this order, their lower edges level. Each has
    its two met3 pins above it, clear of its capm's keep-out: its bottom plate's own metal run up
    at the left, and at the right a pad under a met4 run up from its top plate. The band sets the
    rows' width when no band below has, and must not be wider than rows set below."""

    devices: tuple[str, ...]

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        if not self.devices:
            raise DescriptionError(f"cell {cell.name}: a band of MIM capacitors names none")
        return [(name, (Capacitor,)) for name in self.devices]

    def draw(self, sheet: _Sheet) -> None:
        drawing, router = sheet.drawing, sheet.router
        least = 2 * MIM_PIN + MIM_PIN_GAP + 2 * PLATE_MARGIN
        x, top = 0.0, sheet.y
        for name in self.devices:
            capacitor = sheet.devices[name]
            width = round(capacitor.width * 1e6, 6)
            if width < least - 1e-9:
                raise DescriptionError(f"{name}: a capm {width:g} um wide leaves no room for its two pins "
                                       f"side by side, which take {least:g} um")
            corner = drawing.snap(x + PLATE_MARGIN), drawing.snap(sheet.y + PLATE_MARGIN)
            mim = mim_capacitor(drawing, capacitor, *corner)
            capm, bottom, plate = mim.capm, mim.bottom, mim.top
            pin_y = capm.y1 + MIM_PIN_RISE
            tab = drawing.rect("met3", Box(bottom.x0, capm.y1, bottom.x0 + MIM_PIN, pin_y + MIM_PIN))
            run = drawing.rect("met4", Box(plate.x1 - MIM_PIN, plate.y1 - MIM_PIN, plate.x1, pin_y + MIM_PIN))
            pad = via_between(drawing, Box(run.x0, pin_y, run.x1, run.y1), "met3", "met4")

            # the plates are wide metal, and no other met3 comes near the capm (capm.11, capm.2b_a)
            router.block("met3", bottom.grow(WIDE_MARGIN), capacitor.bottom)
            router.block("met3", tab.grow(WIDE_MARGIN), capacitor.bottom)
            router.block("met3", capm.grow(CAPM_KEEPOUT), None)
            router.block("met3", pad, capacitor.top)
            router.block("met4", plate.grow(WIDE_MARGIN), capacitor.top)
            router.block("met4", run.grow(WIDE_MARGIN), capacitor.top)
            router.pin(capacitor.bottom, "met3", Box(tab.x0, pin_y, tab.x1, tab.y1))
            router.pin(capacitor.top, "met3", pad)
            x = capm.x1 + MIM_SPACING - PLATE_MARGIN
            top = max(top, pad.y1)

        right = drawing.snap(x - MIM_SPACING + 2 * PLATE_MARGIN)
        if sheet.width is None:
            sheet.width = right
        elif right > sheet.width + 1e-9:
            raise DescriptionError(f"cell {sheet.cell.name}: MIM capacitors {', '.join(self.devices)} take "
                                   f"{right:g} um, more than the rows' {sheet.width:g} um")
        sheet.y = top + BAND_GAP


@dataclass(frozen=True)
class Subcells:
    """Sub-cells side by side from the left, in this order, unmirrored so that their port pads stay
    along their top, and with their lower edges level. Their port pins are the router's, and their
    own metal its obstacles. One met1 strap along their substrate rings' lower sides joins the
    rings to the cell's ring, so each ring must be on that ring's net. `channel` um are left above
    the tallest for trunks, and the cell's pads start over the pin of `pads_over` (sub-cell, port)."""

    cells: tuple[str, ...]
    channel: float
    pads_over: tuple[str, str] | None = None

    def names(self, cell: Cell) -> list[tuple[str, tuple]]:
        instances = {device.cell.name for device in cell.devices if isinstance(device, Instance)}
        unknown = [name for name in self.cells if name not in instances]
        if unknown:
            raise DescriptionError(f"cell {cell.name}: the floorplan places sub-cell {', '.join(unknown)}, "
                                   f"which the cell does not have")
        twice = sorted({name for name in self.cells if self.cells.count(name) > 1})
        if twice:
            raise DescriptionError(f"cell {cell.name}: the floorplan places sub-cell {', '.join(twice)} twice")
        if not self.channel >= 0:
            raise DescriptionError(f"cell {cell.name}: a channel of {self.channel:g} um above the sub-cells")
        return []

    def draw(self, sheet: _Sheet) -> None:
        drawing, router, ground = sheet.drawing, sheet.router, sheet.ground
        placed = {}
        x = 0.0
        for name in self.cells:
            drawn = sheet.subcell(name)
            (_, y0), (_, y1) = drawn.bounding_box()
            placed[name] = place_subcell(drawing, drawn, x, sheet.y + y1 - y0, mirrored=False)
            x = drawing.snap(placed[name].extent.x1 + BAND_GAP)

        rings = []
        for name, sub in placed.items():
            instance = sheet.instances[name]
            nets = dict(zip(instance.cell.port_names, instance.nets))
            pins = {}
            for port, net in nets.items():
                layer = sub.label_layers.get(port)
                if layer is None:
                    raise DescriptionError(f"{name}: no label for its port {port}")
                pins[port] = layer, sub.pin(layer, port)
            for port, (layer, box) in pins.items():
                if layer == "met1":
                    if nets[port] != ground:
                        raise DescriptionError(f"{name}: its ring is on {nets[port]}, which is not the "
                                               f"{ground} ring's net")
                    rings.append(box)
                else:
                    router.pin(nets[port], layer, box)

            # the sub-cell's own metal, as obstacles with the nets of the pins they reach
            for layer in ("met3", "met4"):
                boxes = sub.shapes.get(layer, [])
                owned = [(box, nets[port]) for port, (pin_layer, box) in pins.items() if pin_layer == layer]
                owners = _connected(boxes, owned)
                for box, owner in zip(boxes, owners):
                    if owner is None:
                        router.block(layer, box.grow(WIDE_MARGIN), None)
                        continue
                    # A box inside another of its net is left out, as the router would keep a
                    # track that misses it at the spacing from it.
                    if not any(other != box and net == owner and _inside(box, other)
                               for other, net in zip(boxes, owners)):
                        router.block(layer, box, owner)
            for box in sub.shapes.get("capm", []):
                router.block("met3", box.grow(CAPM_KEEPOUT), None)
            # No trunk runs over a sub-cell, so the nets between them keep off its nodes, and its
            # pins are reached from above.
            router.block("met4", sub.extent, None)

        # the rings' lower sides are level, so one strap joins them all and runs out to both sides
        if not rings:
            raise DescriptionError(f"cell {sheet.cell.name}: no sub-cell has a ring on {ground}")
        if len({(box.y0, box.y1) for box in rings}) != 1:
            raise DescriptionError(f"cell {sheet.cell.name}: the sub-cells' rings are not level at the bottom")
        strap = Box(min(box.x0 for box in rings), rings[0].y0, max(box.x1 for box in rings), rings[0].y1)
        sheet.joins += [(-1, strap), (1, strap)]

        top = drawing.snap(drawing.extent.y1 + self.channel)
        drawing.extent = drawing.extent.union(Box(drawing.extent.x0, drawing.extent.y0, drawing.extent.x1, top))
        if self.pads_over is not None:
            name, port = self.pads_over
            if name not in placed:
                raise DescriptionError(f"cell {sheet.cell.name}: the pads start over {name}, which the band "
                                       f"does not place")
            if port not in placed[name].label_layers:
                raise DescriptionError(f"{name}: no label for its port {port}, over which the pads start")
            pin = placed[name].pin(placed[name].label_layers[port], port)
            sheet.pad_x = drawing.snap(pin.center[0] - PAD_START - PORT_PAD / 2)
        sheet.y = top + BAND_GAP


Band = Degenerated | Rows | Rest | Serpentines | Well | InputAndFeedback | Mims | Subcells


@dataclass(frozen=True)
class Floorplan:
    """A cell's layout as data: its bands from the bottom up, its port pads along the top from left
    to right, the function that draws each sub-cell, and the nets that get a label only (on their
    met4 trunk, for probes in the extracted netlist). The substrate ring's net and the nets whose
    trunk a band draws are pinned on the ring and the trunk instead of a pad. `width` (um) sets the
    rows' width where no band at the bottom does, and `ring` names the substrate ring's net for a
    cell whose description has no ring."""

    bands: tuple[Band, ...]
    pads: tuple[str, ...]
    subcells: Mapping[str, Callable] = field(default_factory=dict)
    labels: tuple[str, ...] = ()
    width: float | None = None
    ring: str = ""


@dataclass
class _Sheet:
    """What the bands have drawn so far, and what the ring, the pads and the router take from them."""

    cell: Cell
    kit: object
    floorplan: Floorplan
    drawing: Drawing
    router: Router
    ground: str
    devices: dict
    instances: dict
    named: set[str]
    # the next band's lower edge, and the rows' width once the bottom band has set it
    y: float = 0.0
    width: float | None = None
    # rows whose body bars run left to the ring, each to its right end, and met1 run out to the
    # ring's left (-1) or right (1) side
    bars: list[tuple[Row, float]] = field(default_factory=list)
    joins: list[tuple[int, Box]] = field(default_factory=list)
    # where the pads start and where the ring's ground pin is; by default at the ring's left end
    pad_x: float | None = None
    corner_x: float | None = None
    # nets whose met4 trunk a band has drawn
    trunks: dict[str, Box] = field(default_factory=dict)

    def row_width(self) -> float:
        if self.width is None:
            raise DescriptionError(f"cell {self.cell.name}: no band below the rows sets their width")
        return self.width

    def rest(self, kind: str) -> list:
        """The devices of `kind` ("n", "p" or "resistor") that no band names, in the cell's order."""
        return [device for device in self.cell.devices if device.name not in self.named
                and _kind(device, self.kit) == kind]

    def ground_bar(self, row: Row, end: float) -> None:
        if row.body_net != self.ground:
            raise DescriptionError(f"{row.blocks[0][0].name}: its body bar runs to the {self.ground} ring, "
                                   f"not to {row.body_net}")
        self.bars.append((row, end))

    def subcell(self, name: str) -> gdstk.Cell:
        if name not in self.floorplan.subcells:
            raise DescriptionError(f"cell {self.cell.name}: the floorplan has no drawing for sub-cell {name}")
        return drawn(self.floorplan.subcells[name], self.instances[name].cell, self.kit)


def _kind(device, kit) -> str:
    if isinstance(device, Resistor):
        return "resistor"
    if isinstance(device, TRANSISTOR):
        return kit.MOS_KINDS[device.device][0]
    return type(device).__name__.lower()


def _grounded_end(resistor: Resistor, ground: str) -> None:
    if resistor.minus != ground:
        raise DescriptionError(f"{resistor.name}: its lower end is drawn on {ground}, not {resistor.minus}")


def _sheet(cell: Cell, kit, floorplan: Floorplan) -> _Sheet:
    """The empty sheet, once the floorplan places every device of the cell exactly once."""
    devices = {device.name: device for device in cell.devices if not isinstance(device, Instance)}
    instances = {device.cell.name: device for device in cell.devices if isinstance(device, Instance)}
    for name in floorplan.subcells:
        if name not in instances:
            raise DescriptionError(f"cell {cell.name}: no instance of {name}")
    for name in instances:
        if name not in floorplan.subcells:
            raise DescriptionError(f"cell {cell.name}: the floorplan does not place sub-cell {name}")
    rings = [ring for ring in cell.rings if ring.kind == "substrate"]
    if floorplan.ring:
        if rings:
            raise DescriptionError(f"cell {cell.name}: the cell has its own substrate ring, and the floorplan "
                                   f"adds one on {floorplan.ring}")
        if floorplan.ring not in cell.port_names:
            raise DescriptionError(f"cell {cell.name}: the floorplan's ring net {floorplan.ring} is not a port")
        rings = [Ring("substrate", floorplan.ring)]
    if len(rings) != 1:
        raise DescriptionError(f"cell {cell.name}: a floorplan's layout needs exactly one substrate ring")

    named = [entry for band in floorplan.bands for entry in band.names(cell)]
    names = [name for name, _ in named]
    unknown = [name for name in names if name not in devices]
    if unknown:
        raise DescriptionError(f"cell {cell.name}: the floorplan names {', '.join(unknown)}, "
                               f"which the cell does not have")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DescriptionError(f"cell {cell.name}: the floorplan places {', '.join(twice)} twice")
    for name, kinds in named:
        if not isinstance(devices[name], kinds):
            what = {(Resistor,): "resistor", (Capacitor,): "MIM capacitor"}.get(kinds, "transistor or switch")
            raise DescriptionError(f"cell {cell.name}: the floorplan draws {name} as a {what}")
    takes = {kind for band in floorplan.bands
             for kind in {Rest: ("n",), Well: ("p",), Serpentines: ("resistor",)}.get(type(band), ())}
    left_out = [name for name, device in devices.items() if name not in names and _kind(device, kit) not in takes]
    if left_out:
        raise DescriptionError(f"cell {cell.name}: the floorplan leaves out {', '.join(left_out)}")

    width = floorplan.width
    if width is not None and not width > 0:
        raise DescriptionError(f"cell {cell.name}: the floorplan's rows are {width:g} um wide")

    drawing = Drawing(cell.name, kit)
    return _Sheet(cell, kit, floorplan, drawing, Router(drawing), rings[0].net, devices, instances, set(names),
                  width=width)


def draw_floorplan(cell: Cell, kit, floorplan: Floorplan) -> Drawing:
    """The cell drawn band by band from the bottom, inside its substrate ring, with every net routed."""
    sheet = _sheet(cell, kit, floorplan)
    for band in floorplan.bands:
        band.draw(sheet)
    drawing, router, ground = sheet.drawing, sheet.router, sheet.ground

    # substrate ring, and the rows' and sub-cells' own rings joined to it
    content = drawing.extent.grow(RING_GAP)
    top_pads = content.y1 + PORT_PAD
    inner = Box(content.x0, content.y0, content.x1, top_pads + PORT_PAD + RING_GAP)
    _, ring_side = tap_ring(drawing, Ring("substrate", ground), inner, TAP_PITCH, TAP_GROUP)
    metal_x0 = inner.x0 - 0.25
    metal_x1 = inner.x1 + 0.25
    for row, end in sheet.bars:
        body_bar(drawing, row, metal_x0, end)
    for side, box in sheet.joins:
        if side < 0:
            drawing.rect("met1", Box(metal_x0, box.y0, box.x1, box.y1))
        else:
            drawing.rect("met1", Box(box.x0, box.y0, metal_x1, box.y1))
    corner_x = inner.x0 + 1.0 if sheet.corner_x is None else sheet.corner_x
    corner = drawing.rect("met1", Box(corner_x, inner.y1 - 0.5, corner_x + 0.8, inner.y1 + 0.3))
    router.pin(ground, "met1", corner)

    # port pads along the top
    ports = [port for port in floorplan.pads if port in cell.port_names]
    if set(ports) | set(sheet.trunks) | {ground} != set(cell.port_names):
        raise DescriptionError(f"cell {cell.name}: ports {cell.port_names} differ from the pads' {floorplan.pads}")
    pad_x = inner.x0 if sheet.pad_x is None else sheet.pad_x
    end = drawing.snap(pad_x + PAD_START + (len(ports) - 1) * PAD_PITCH + PORT_PAD)
    if ports and end > inner.x1 - RING_GAP + 1e-9:
        raise DescriptionError(f"cell {cell.name}: its {len(ports)} pads end at x = {end:g} um, but the ring "
                               f"leaves room up to x = {inner.x1 - RING_GAP:g} um")
    pads = {}
    for index, port in enumerate(ports):
        x = drawing.snap(pad_x + PAD_START + index * PAD_PITCH)
        pad = Box(x, top_pads, x + PORT_PAD, top_pads + PORT_PAD)
        drawing.rect("met3", pad)
        router.block("met3", pad, port)
        router.pin(port, "met3", pad)
        pads[port] = pad

    router.area = Box(inner.x0 + 0.5, inner.y0 + 0.5, inner.x1 - 0.5, inner.y1 - 0.5)
    # nets with the narrowest pins first, as they leave a track the fewest places
    nets = sorted({pin.net for pin in router.pins},
                  key=lambda net: (min(pin.box.width for pin in router.pins if pin.net == net), net))
    router.route_all(nets, sheet.trunks)

    for port, pad in pads.items():
        drawing.pin("met3", port, pad)
    for net, trunk in sheet.trunks.items():
        drawing.pin("met4", net, trunk)
    number, texttype = kit.LABELS["met4"]
    for name in floorplan.labels:
        if name not in router.trunks:
            raise DescriptionError(f"cell {cell.name}: no routed net {name} to label")
        x, y = router.trunks[name].center
        drawing.cell.add(gdstk.Label(name, (drawing.snap(x), drawing.snap(y)), layer=number, texttype=texttype))
    drawing.pin("met1", ground, ring_side)
    drawing.rect("boundary", drawing.extent)
    return drawing


def head_pad(drawing: Drawing, head: Box, side: int) -> Box:
    """A met1 pad beside a resistor head, on its outer end, wide enough for a via stack."""
    if side > 0:
        pad = Box(head.x0, head.y0, head.x1 + HEAD_PAD, head.y0 + 0.8)
    else:
        pad = Box(head.x0 - HEAD_PAD, head.y0, head.x1, head.y0 + 0.8)
    return drawing.rect("met1", pad)


def serpentines(drawing: Drawing, router: Router, resistors, legs, x0: float, y: float, right: float,
                tallest_first: bool = False) -> float:
    """Serpentines side by side from (x0, y), with the shortest of `legs` that keeps them left of
    `right`, on a new line past it; returns their top."""
    for leg in legs:
        probes = [placed_serpentine(Drawing("probe", drawing.kit), resistor, leg) for resistor in resistors]
        if sum(probe.extent.width + 2 * HEAD_PAD + BAND_GAP for probe in probes) <= right - x0:
            break
    if tallest_first:
        # a stable sort keeps the cell's order among serpentines of one height
        pairs = sorted(zip(resistors, probes), key=lambda pair: -round(pair[1].extent.height, 6))
        resistors, probes = [resistor for resistor, _ in pairs], [probe for _, probe in pairs]
    x, top = x0, y
    for resistor, probe in zip(resistors, probes):
        if x > x0 and x + probe.extent.width + 2 * HEAD_PAD > right:
            x, y = x0, top + BAND_GAP
        snake = placed_serpentine(drawing, resistor, leg, x + HEAD_PAD, y + 0.2)
        heads = sorted(snake.heads, key=lambda head: head.x0)
        router.pin(resistor.plus, "met1", head_pad(drawing, heads[0], -1))
        router.pin(resistor.minus, "met1", head_pad(drawing, heads[-1], 1))
        x = snake.extent.x1 + HEAD_PAD + BAND_GAP
        top = max(top, snake.extent.y1)
    return top


@dataclass
class Placed:
    """A sub-cell as placed: its boxes (its own sub-cells' included) and labels where they landed,
    and the metal that each label is on."""

    extent: Box
    shapes: dict[str, list[Box]]
    labels: dict[str, tuple[float, float]]
    label_layers: dict[str, str] = field(default_factory=dict)

    def pin(self, layer: str, name: str) -> Box:
        x, y = self.labels[name]
        for box in self.shapes[f"{layer}.pin"]:
            if box.x0 - 1e-6 <= x <= box.x1 + 1e-6 and box.y0 - 1e-6 <= y <= box.y1 + 1e-6:
                return box
        raise DescriptionError(f"no {layer} pin under the label {name}")


@functools.cache
def drawn(draw: Callable, cell: Cell, kit) -> gdstk.Cell:
    """The drawing of a cell, made once in a process: a sub-cell is placed as the same drawing
    that its own build writes, and the afe's three sub-cells take a minute and a half to draw."""
    return draw(cell, kit).cell


def place_subcell(drawing: Drawing, cell: gdstk.Cell, x0: float, top: float, mirrored: bool = True) -> Placed:
    """The sub-cell with its bounding box's upper-left at (x0, top). Mirrored in y, the pins along
    its bottom face up and its port pads along the top face down; unmirrored, they stay where the
    cell has them."""
    kit = drawing.kit
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    dx = drawing.snap(x0 - bx0)
    dy = drawing.snap(top + by0) if mirrored else drawing.snap(top - by1)
    drawing.cell.add(gdstk.Reference(cell, (dx, dy), x_reflection=mirrored))

    def moved(x0, y0, x1, y1):
        if mirrored:
            return Box(round(x0 + dx, 6), round(dy - y1, 6), round(x1 + dx, 6), round(dy - y0, 6))
        return Box(round(x0 + dx, 6), round(y0 + dy, 6), round(x1 + dx, 6), round(y1 + dy, 6))

    names = {value: name for name, value in kit.LAYERS.items()}
    pins = {value: f"{name}.pin" for name, value in kit.PINS.items()}
    shapes: dict[str, list[Box]] = {}
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if key in names or key in pins:
            shapes.setdefault(names.get(key) or pins[key], []).append(moved(x0, y0, x1, y1))
    sign = -1 if mirrored else 1
    labels = {label.text: (round(label.origin[0] + dx, 6), round(dy + sign * label.origin[1], 6))
              for label in cell.labels}
    texts = {value: name for name, value in kit.LABELS.items()}
    layers = {label.text: texts[(label.layer, label.texttype)] for label in cell.labels
              if (label.layer, label.texttype) in texts}
    extent = moved(bx0, by0, bx1, by1)
    drawing.extent = extent if drawing.extent is None else drawing.extent.union(extent)
    return Placed(extent, shapes, labels, layers)


def _connected(boxes: list[Box], pins: list[tuple[Box, str]]) -> list[str | None]:
    """The net of each box that touches a pin, directly or through other boxes of its layer."""
    corners = np.array([[box.x0, box.y0, box.x1, box.y1] for box in boxes]).reshape(-1, 4)
    nets: list[str | None] = [None] * len(boxes)
    for pin, net in pins:
        found = [pin]
        while found:
            box = found.pop()
            touching = ((corners[:, 0] <= box.x1) & (box.x0 <= corners[:, 2])
                        & (corners[:, 1] <= box.y1) & (box.y0 <= corners[:, 3]))
            for index in np.flatnonzero(touching):
                if nets[index] is None:
                    nets[index] = net
                    found.append(boxes[index])
    return nets


def _inside(box: Box, other: Box) -> bool:
    return other.x0 <= box.x0 and box.x1 <= other.x1 and other.y0 <= box.y0 and box.y1 <= other.y1


def pin_depth(cell: gdstk.Cell, layer: str, name: str, kit) -> float:
    """How far below the mirrored cell's top edge the pin under label `name` lies, to its centre."""
    (_, bottom), _ = cell.bounding_box()
    number, texttype = kit.LABELS[layer]
    for label in cell.labels:
        if label.text == name and (label.layer, label.texttype) == (number, texttype):
            return label.origin[1] - bottom
    raise DescriptionError(f"{cell.name} has no {layer} label {name}")
