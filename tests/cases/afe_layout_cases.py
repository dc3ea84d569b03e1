"""Floorplans of the afe that the floorplan must refuse, with the error each gives."""

from __future__ import annotations

from dataclasses import replace

from eupyx.layout.afe_layout import FLOORPLAN
from eupyx.layout.floorplan import Subcells


def _row(cells: tuple[str, ...]):
    (band,) = FLOORPLAN.bands
    return replace(FLOORPLAN, bands=(replace(band, cells=cells),))


REFUSED = {
    "unknown sub-cell": (_row(("csa", "bias", "nowhere")),
                         "places sub-cell nowhere, which the cell does not have"),
    "sub-cell placed twice": (_row(("csa", "bias", "shaper", "csa")), "places sub-cell csa twice"),
    "sub-cell without a drawing": (replace(FLOORPLAN, subcells={name: draw for name, draw in FLOORPLAN.subcells.items()
                                                                if name != "bias"}),
                                   "does not place sub-cell bias"),
    "ring on an inner net": (replace(FLOORPLAN, ring="vref"), "ring net vref is not a port"),
    "no ring": (replace(FLOORPLAN, ring=""), "needs exactly one substrate ring"),
    "no channel": (replace(FLOORPLAN, bands=(Subcells(("csa", "bias", "shaper"), channel=-1.0),)),
                   "channel of -1 um"),
}
