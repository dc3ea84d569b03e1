"""The csa cell's floorplan: the sink over its degeneration, n rows, the filter resistors, p rows in
one n-well, and the reset switches between the placed input and feedback cells."""

from __future__ import annotations

from ..circuit import Cell
from .floorplan import Degenerated, Floorplan, InputAndFeedback, Rest, Rows, Serpentines, Well, draw_floorplan
from .geometry import Drawing
from .primitives import guarded_mos, parallel_rc

# n rows: bias mirror and power-down, compensation, cascode and follower, inverters; Rcn after the last
N_ROW = ("Mbias", "Mbp", "Mcp", "Mreplica", "Mcndiode", "Spdbias", "Spdbn", "Spdcn", "Mcomp", "Mcascode",
         "Mfollower", "SbypassN", "Sfollower", "Mfsink", "IrstN", "IfineN", "IpdN")
# p rows: the load's halves around the cascode and the switches, then the bias diodes and sources
P_LOW = ("Mpcascode", "SbypassP", "Spullup", "SresetP")
P_HIGH = ("Mbpdiode", "Mbnsource", "Mcnsource", "Mcpdiode", "Spdbp", "IrstP", "IfineP", "IpdP")
# the reset switches under the in bar
RESET = ("SresetN", "Sfine", "Sdummy")

# Devices that no band names, the filters' capacitors, switches and resistors, go into the n rows
# after the first band of rows, the serpentines over them and the n-well's last rows.
FLOORPLAN = Floorplan(
    bands=(
        Degenerated("Msink", rows=4, strips="Rdeg", replica="Rreplica"),
        # room left at the end of the last n row for Rcn
        Rows(N_ROW, tail="Rcn", leg=7.0, room=8.0),
        Rest(),
        # the filter resistors' legs, the shortest that puts them all on one line
        Serpentines(legs=(20.0, 25.0, 30.0, 35.0, 40.0, 50.0, 60.0)),
        Well((P_LOW, P_HIGH), around="Mload"),
        InputAndFeedback("csa_input", "csa_feedback", switches=RESET, resistor="Rfine", leg=10.0),
    ),
    # left to right; in is pinned on its met4 bar and vss on the ring
    pads=("ibias", "pd", "vdd", "rst", "rst_fine", "out", "vbp", "vbn", "vcn", "vcp"),
    subcells={"csa_input": guarded_mos, "csa_feedback": parallel_rc},
    # the high-impedance node, for probes in the extracted netlist
    labels=("hiz",),
)


def csa_layout(cell: Cell, kit) -> Drawing:
    return draw_floorplan(cell, kit, FLOORPLAN)
