"""The charge-sensitive amplifier around csa_input: folded cascode, lvt follower, bias, reset and power-down."""

from eupyx.circuit import Cell, Instance, Mos, Port, Resistor, Ring, Switch

from .csa_feedback import csa_feedback
from .csa_input import csa_input
from .sizing import record

# sink and replica fingers
SINK_FINGER_WIDTH = 5e-6
REPLICA_FINGERS = 2

# PMOS load: 22 fingers of 5/4 um carry the 20 uA fold branch, so one finger is 0.909 uA
LOAD_FINGERS = 22
LOAD_WIDTH = 5e-6
LOAD_LENGTH = 4e-6
BRANCH_CURRENT = 20e-6

# the bias current into ibias, two load fingers' worth
BIAS_CURRENT = 2 * BRANCH_CURRENT / LOAD_FINGERS

# small NMOS mirror from ibias; the follower's sink is 11 of its fingers
MIRROR_WIDTH = 2e-6
MIRROR_LENGTH = 2e-6
FOLLOWER_SINK_FINGERS = 11

# the xhigh_po resistor in series with the fine reset switch
FINE_RESET_RESISTANCE = 300e3

# the bias lines' filter resistors, bypassed until the fine reset ends. The sink's line keeps its
# capacitance, which the wake charges last, and takes a longer resistor instead; the load's and
# the PMOS cascode's lines have twice the resistance and twice the capacitance of the first
# version (5 MOhm each), which took 109 e at tt with the bias cell's noise (doc/bias.rst)
FILTER_RESISTANCE = {"p": 10e6, "n": 20e6, "cn": 10e6, "f": 10e6, "cp": 10e6}

SWITCH_LENGTH = 0.15e-6
LOGIC_WIDTH = 0.42e-6


def units(kit_name: str) -> tuple[int, float]:
    """Sink fingers and the resistance of one degeneration strip, one strip per replica's worth of fingers."""
    sink = record(kit_name)["sink"]
    fingers = round(sink["width_um"] * 1e-6 / SINK_FINGER_WIDTH)
    if fingers % REPLICA_FINGERS:
        raise ValueError(f"a sink of {fingers} fingers does not split into replicas of {REPLICA_FINGERS}")
    strips = fingers // REPLICA_FINGERS
    return fingers, sink["resistance_ohm"] * strips


def replica_sources(kit_name: str) -> int:
    """Load fingers whose current, fed to the sink's replica, sets the sink at its sized current."""
    sink = record(kit_name)["sink"]
    fingers, _ = units(kit_name)
    per_finger = BRANCH_CURRENT / LOAD_FINGERS
    wanted = sink["current_ua"] * 1e-6 * REPLICA_FINGERS / fingers / per_finger
    count = round(wanted)
    if abs(count - wanted) > 0.05 * wanted:
        raise ValueError(f"the sink's replica needs {wanted:.2f} load fingers of current, not a whole number")
    return count


def _pair(name: str, a: str, b: str, control: str, inverse: str) -> tuple[Switch, Switch]:
    """A transmission gate; the PMOS side takes the inverse control."""
    return (
        Switch(f"{name}N", "nfet", a, b, control, "vss", 2e-6, SWITCH_LENGTH),
        Switch(f"{name}P", "pfet", a, b, inverse, "vdd", 2e-6, SWITCH_LENGTH),
    )


def _filter(kit, name: str, source: str, filtered: str, capacitor: Mos):
    return (
        Resistor(f"Rfilter{name}", "poly_resistor", source, filtered, 0.35e-6, kit.xhigh_po_length(FILTER_RESISTANCE[name]),
                 "vss"),
        capacitor,
        *_pair(f"Sfilter{name}", source, filtered, "rst_fine", "rst_fineb"),
    )


def inverter(name: str, source: str, inverse: str) -> tuple[Mos, Mos]:
    return (
        Mos(f"{name}N", "nfet", inverse, source, "vss", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Mos(f"{name}P", "pfet", inverse, source, "vdd", "vdd", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
    )


def csa(kit) -> Cell:
    sink = record(kit.NAME)["sink"]
    sink_fingers, strip = units(kit.NAME)
    sources = replica_sources(kit.NAME)

    def load_finger(name, drain, gate, fingers):
        return Mos(name, "pfet", drain, gate, "vdd", "vdd", LOAD_WIDTH, LOAD_LENGTH, fingers)

    def mirror(name, drain, fingers=1):
        return Mos(name, "nfet", drain, "ibias", "vss", "vss", MIRROR_WIDTH, MIRROR_LENGTH, fingers)

    def degeneration(name, top):
        return Resistor(name, "poly_resistor", top, "vss", 0.35e-6, kit.xhigh_po_length(strip), "vss")

    core = [
        Instance("input", csa_input(kit), ("in", "fold", "vdd", "vdd", "vss")),
        Mos("Msink", "nfet", "fold", "vbnf", "sink", "vss", SINK_FINGER_WIDTH, sink["length_um"] * 1e-6, sink_fingers),
        *(degeneration(f"Rdeg{index}", "sink") for index in range(sink_fingers // REPLICA_FINGERS)),
        Mos("Mcascode", "nfet_lvt", "hiz", "vcnf", "fold", "vss", 7e-6, 0.5e-6),
        load_finger("Mload", "pc", "vbpf", LOAD_FINGERS),
        Mos("Mpcascode", "pfet", "hiz", "vcpf", "pc", "vdd", 5e-6, 1e-6, 15),
        # compensation of the high-impedance node, about 3.5 pF of gate, for a closed-loop time
        # constant near the 30 ns that the sizing takes; a faster loop lets more of M1's white
        # noise through the differentiator
        Mos("Mcomp", "nfet", "vss", "hiz", "vss", "vss", 7e-6, 8e-6, 7),
        Mos("Mfollower", "nfet_lvt", "vdd", "hiz", "out", "vss", 5e-6, 0.5e-6, 4),
        Switch("Sfollower", "nfet", "out", "fsink", "rstb", "vss", 4e-6, SWITCH_LENGTH),
        Mos("Mfsink", "nfet", "fsink", "vbf", "vss", "vss", MIRROR_WIDTH, MIRROR_LENGTH, FOLLOWER_SINK_FINGERS),
        Instance("feedback", csa_feedback(kit), ("out", "in", "vss")),
    ]

    bias = [
        mirror("Mbias", "ibias"),
        mirror("Mbp", "vbp"),
        load_finger("Mbpdiode", "vbp", "vbp", 2),
        # sink replica: its fingers over one degeneration strip
        load_finger("Mbnsource", "vbn", "vbp", sources),
        Mos("Mreplica", "nfet", "vbn", "vbn", "replica", "vss", SINK_FINGER_WIDTH, sink["length_um"] * 1e-6,
            REPLICA_FINGERS),
        degeneration("Rreplica", "replica"),
        # NMOS cascode's gate: an lvt diode over 1.5 strips tracks the sink's drop and the cascode's Vgs
        load_finger("Mcnsource", "vcn", "vbp", 2),
        Mos("Mcndiode", "nfet_lvt", "vcn", "vcn", "cnlow", "vss", LOGIC_WIDTH, 4e-6),
        Resistor("Rcn", "poly_resistor", "cnlow", "vss", 0.35e-6, kit.xhigh_po_length(1.5 * strip), "vss"),
        # PMOS cascode's gate from a diode at the load's current density
        mirror("Mcp", "vcp"),
        Mos("Mcpdiode", "pfet", "vcp", "vcp", "vdd", "vdd", 2.65e-6, 1e-6),
        # RC filters take the bias branches' noise out of the shaper's band. It is mirrored
        # elevenfold into the load and 64-fold into the sink, whose degeneration bootstraps most
        # of its own gate capacitance. The cascodes' gate noise reaches the input divided only by
        # M1's intrinsic gain, or by the load's, which sits near the edge of saturation. Each
        # filter is bypassed until the fine reset ends, for the start-up, and so that the
        # replicas restore the sink's gate after the step of the fold node at the end of the
        # reset. The kit refuses a 7/8 um pfet at ff and -40 C (negative pclm), so the PMOS
        # capacitors are 5/8 um.
        *_filter(kit, "p", "vbp", "vbpf", Mos("Mfilterp", "pfet", "vdd", "vbpf", "vdd", "vdd", 5e-6, 8e-6, 24)),
        *_filter(kit, "n", "vbn", "vbnf", Mos("Mfiltern", "nfet", "vss", "vbnf", "vss", "vss", 7e-6, 8e-6, 16)),
        *_filter(kit, "cn", "vcn", "vcnf", Mos("Mfiltercn", "nfet", "vss", "vcnf", "vss", "vss", 7e-6, 8e-6, 4)),
        # the follower's sink injects its noise at csa_out, where the loop gain is small in the shaper's band
        *_filter(kit, "f", "ibias", "vbf", Mos("Mfilterf", "nfet", "vss", "vbf", "vss", "vss", 7e-6, 8e-6, 4)),
        *_filter(kit, "cp", "vcp", "vcpf", Mos("Mfiltercp", "pfet", "vdd", "vcpf", "vdd", "vdd", 5e-6, 8e-6, 24)),
    ]

    # power-down: every bias line off and the output at vdd
    down = [
        Switch("Spdbias", "nfet", "ibias", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdbn", "nfet", "vbn", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdcn", "nfet", "vcn", "vss", "pd", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spdbp", "pfet", "vbp", "vdd", "pdb", "vdd", LOGIC_WIDTH, SWITCH_LENGTH),
        Switch("Spullup", "pfet", "out", "vdd", "pdb", "vdd", 2e-6, SWITCH_LENGTH),
    ]

    # reset: Cf shorted and the follower bypassed, then the fine switch through its resistor
    reset = [
        *_pair("Sreset", "out", "in", "rst", "rstb"),
        *_pair("Sbypass", "hiz", "out", "rst", "rstb"),
        Resistor("Rfine", "poly_resistor", "out", "fine", 0.35e-6, kit.xhigh_po_length(FINE_RESET_RESISTANCE), "vss"),
        Switch("Sfine", "nfet", "fine", "in", "rst_fine", "vss", 2 * LOGIC_WIDTH, SWITCH_LENGTH),
        # half-size dummy on the input side, shorted, driven by the inverse control
        Switch("Sdummy", "nfet", "in", "in", "rst_fineb", "vss", LOGIC_WIDTH, SWITCH_LENGTH),
        *inverter("Irst", "rst", "rstb"),
        *inverter("Ifine", "rst_fine", "rst_fineb"),
        *inverter("Ipd", "pd", "pdb"),
    ]

    return Cell(
        name="csa",
        ports=(
            Port("in", "input", "charge input, the detector node"),
            Port("out", "output", "CSA output, csa_out"),
            Port("vdd", "supply", "supply"),
            Port("vss", "supply", "ground and substrate"),
            Port("ibias", "input", f"bias current into the cell, {BIAS_CURRENT * 1e6:.2f} uA"),
            Port("rst", "input", "reset, high: Cf shorted and the follower bypassed"),
            Port("rst_fine", "input", "fine reset, high: Cf shunted by the resistive switch"),
            Port("pd", "input", "power-down, high: bias lines off and out pulled to vdd"),
            # the generators' side of four filtered lines, which the bias cell's wake boost drives
            Port("vbp", "inout", "the load's gate line before its filter"),
            Port("vbn", "inout", "the sink's gate line before its filter"),
            Port("vcn", "inout", "the NMOS cascode's gate line before its filter"),
            Port("vcp", "inout", "the PMOS cascode's gate line before its filter"),
        ),
        devices=tuple(core + bias + down + reset),
        rings=(Ring("substrate", "vss"),),
        about="charge-sensitive amplifier",
    )
