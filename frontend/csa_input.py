"""The CSA input device M1 with its end dummies and guard rings."""

from eupyx.circuit import Cell, Mos, Port, Ring

# hand sizing, doc/csa.rst
FINGERS = 40
FINGER_WIDTH = 7.5e-6
LENGTH = 0.5e-6


def csa_input(kit) -> Cell:
    m1 = Mos(
        name="M1",
        device="pfet",
        drain="drain",
        gate="gate",
        source="source",
        body="vdd",
        width=FINGER_WIDTH,
        length=LENGTH,
        fingers=FINGERS,
        dummies=1,
    )
    return Cell(
        name="csa_input",
        ports=(
            Port("gate", "input", "charge input, the CSA's in"),
            Port("drain", "output", "drain current into the fold node"),
            Port("source", "inout", "source, vdd in the CSA"),
            Port("vdd", "supply", "n-well and its guard ring"),
            Port("vss", "supply", "substrate ring"),
        ),
        devices=(m1,),
        rings=(Ring("nwell", "vdd"), Ring("substrate", "vss")),
        about="PMOS input device of the CSA",
    )
