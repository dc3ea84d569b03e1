"""The front end: csa, shaper and bias, with the plan's ports; csa_out and vref are labelled nets."""

from eupyx.circuit import Cell, Instance, Port

from .bias import bias
from .csa import csa
from .shaper import shaper


def afe(kit) -> Cell:
    devices = (
        Instance("csa", csa(kit), ("in", "csa_out", "vdd", "vss", "ibias_csa", "rst", "rst_fine", "pd",
                                   "vbp", "vbn", "vcn", "vcp")),
        Instance("shaper", shaper(kit), ("csa_out", "out", "vref", "ibias_shaper", "rst_fine", "tau0", "tau1",
                                         "trim0", "trim1", "trim2", "vdd", "vss")),
        Instance("bias", bias(kit), ("pd", "rst", "rst_fine", "ibias_csa", "ibias_shaper", "vref",
                                     "vbp", "vbn", "vcn", "vcp", "vdd", "vss")),
    )
    return Cell(
        name="afe",
        ports=(
            Port("in", "input", "detector node, charge input"),
            Port("out", "output", "shaper output, drives 2 pF"),
            Port("pd", "input", "power-down, active high"),
            Port("tau0", "input", "integrator select, bit 0"),
            Port("tau1", "input", "integrator select, bit 1"),
            Port("trim0", "input", "time-constant trim, bit 0"),
            Port("trim1", "input", "time-constant trim, bit 1"),
            Port("trim2", "input", "time-constant trim, bit 2"),
            Port("vdd", "supply", "1.8 V"),
            Port("vss", "supply", "ground and substrate"),
        ),
        devices=devices,
        about="front-end channel: csa, shaper and bias",
    )
