"""The bias cell's floorplan: the serpentines along the bottom, n rows, and p rows in one n-well."""

from __future__ import annotations

from ..circuit import Cell
from .floorplan import Floorplan, Rest, Serpentines, Well, draw_floorplan
from .geometry import Drawing

# No band names a device, so the floorplan follows the device list as it changes. The
# serpentines sit below the rows rather than between the n and p rows, so that the logic's many
# nets between n and p need no tracks across them, and tallest first, so that the short units of
# the vref strings share low lines.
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
