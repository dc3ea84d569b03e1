"""The shaper cell's floorplan: the MIM capacitors along the bottom, n rows, the serpentines, and
p rows in one n-well."""

from __future__ import annotations

from ..circuit import Cell
from .floorplan import Floorplan, Mims, Rest, Serpentines, Well, draw_floorplan
from .geometry import Drawing

# C2's units, then C3's, so that C2 and C3, whose top plates are both vg, sit side by side
MIMS = ("C2trim0", "C2trim1", "C2trim2", "C2", "C3", "C3trim2", "C3trim1", "C3trim0")

# Every transistor, switch and resistor goes into the rest bands, in the cell's order.
FLOORPLAN = Floorplan(
    bands=(
        Mims(MIMS),
        Rest(),
        Serpentines(legs=(20.0, 25.0, 30.0, 35.0, 40.0, 50.0, 60.0)),
        Well(()),
    ),
    # left to right; vss is pinned on the ring
    pads=("in", "vref", "ibias", "rst", "tau0", "tau1", "trim0", "trim1", "trim2", "vdd", "out"),
)


def shaper_layout(cell: Cell, kit) -> Drawing:
    return draw_floorplan(cell, kit, FLOORPLAN)
