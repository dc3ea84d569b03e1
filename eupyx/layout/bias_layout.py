"""The bias cell's floorplan: n rows, the serpentines, and p rows in one n-well."""

from __future__ import annotations

from ..circuit import Cell
from .floorplan import Floorplan, Rest, Serpentines, Well, draw_floorplan
from .geometry import Drawing

# No band names a device: the transistors, switches and resistors all go into the rest bands, in
# the cell's order, so the floorplan follows the device list as it changes.
FLOORPLAN = Floorplan(
    bands=(
        Serpentines(legs=(20.0,), tallest_first=True),
        Rest(),
        Well(()),
    ),
    # left to right; vss is pinned on the ring
    pads=("pd", "rst", "rst_fine", "ibias_csa", "ibias_shaper", "vref", "vbp", "vbn", "vcn", "vcp", "vdd"),
    width=160.0,
)


def bias_layout(cell: Cell, kit) -> Drawing:
    return draw_floorplan(cell, kit, FLOORPLAN)
