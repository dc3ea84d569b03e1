"""The afe cell's floorplan: csa, bias and shaper side by side as placed sub-cells, with the
channel above them for the nets between them."""

from __future__ import annotations

from ..circuit import Cell
from .bias_layout import bias_layout
from .csa_layout import csa_layout
from .floorplan import Floorplan, Subcells, draw_floorplan
from .geometry import Drawing
from .shaper_layout import shaper_layout

# The bias sits between csa and shaper, as it has eight nets to the csa and three to the shaper,
# and csa_out is the only net from the csa to the shaper. The pads start over the csa's in bar,
# so the detector node runs straight up from it to its pad.
FLOORPLAN = Floorplan(
    bands=(Subcells(("csa", "bias", "shaper"), channel=14.0, pads_over=("csa", "in")),),
    # left to right; vss is pinned on the ring
    pads=("in", "pd", "vdd", "out", "tau0", "tau1", "trim0", "trim1", "trim2"),
    subcells={"csa": csa_layout, "bias": bias_layout, "shaper": shaper_layout},
    labels=("csa_out", "vref"),
    ring="vss",
)


def afe_layout(cell: Cell, kit) -> Drawing:
    return draw_floorplan(cell, kit, FLOORPLAN)
