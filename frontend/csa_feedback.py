"""The CSA's feedback network, Cf in parallel with Rf, as the kit's sizing record sizes it."""

from eupyx.circuit import Capacitor, Cell, Port, Resistor, Ring

from .sizing import record


def sized(kit_name: str) -> dict:
    """Cf and Rf from `eupyx size`."""
    return record(kit_name)["shaping"]


def csa_feedback(kit) -> Cell:
    size = sized(kit.NAME)
    side = kit.mim_side(size["cf_pf"] * 1e-12)
    model = kit.DEVICES["poly_resistor"]

    # The top plate sees less substrate, so it takes the input node. Magic names the resistor's
    # head by the MIM, on the bottom plate's net, r0, and we list the ends in that order.
    cf = Capacitor(name="Cf", device="mim", top="in", bottom="out", width=side, length=side)
    rf = Resistor(
        name="Rf",
        device="poly_resistor",
        plus="out",
        minus="in",
        width=kit.FIXED_WIDTH_RESISTORS[model],
        length=kit.xhigh_po_length(size["rf_mohm"] * 1e6),
        body="vss",
    )
    return Cell(
        name="csa_feedback",
        ports=(
            Port("out", "inout", "CSA output, the bottom plate"),
            Port("in", "inout", "CSA input, the top plate"),
            Port("vss", "supply", "substrate ring"),
        ),
        devices=(cf, rf),
        rings=(Ring("substrate", "vss"),),
        about="feedback capacitor and resistor of the CSA",
    )
