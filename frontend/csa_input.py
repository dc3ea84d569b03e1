"""The CSA input device M1 with its end dummies and guard rings, as the kit's sizing record sizes it."""

from eupyx.circuit import Cell, Mos, Port, Ring

from .sizing import record


def sized(kit_name: str) -> dict:
    """M1's fingers, finger width, length and current from `eupyx size`."""
    return record(kit_name)["input"]


def csa_input(kit) -> Cell:
    size = sized(kit.NAME)
    m1 = Mos(
        name="M1",
        device="pfet",
        drain="drain",
        gate="gate",
        source="source",
        body="vdd",
        width=size["finger_width_um"] / 1e6,
        length=size["length_um"] / 1e6,
        fingers=size["fingers"],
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
