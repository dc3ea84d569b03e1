"""The CR-RC shaper: folded-cascode amplifier, C2 and R2 in, C3 and the R_int string in its feedback."""

from eupyx.circuit import Capacitor, Cell, Mos, Port, Resistor, Ring

from .csa import inverter
from .sizing import record

# R_int segments as fractions of its value at code 1 (120, 450, 870 and 1200 ns at codes 0 to 3)
SEGMENTS = {"R120": 150 / 562.5, "R330": 412.5 / 562.5, "R750": 937.5 / 562.5}

# trim of C2 and C3 together: 0.72 of nominal plus binary units of 0.0933, so code 3 is nominal
TRIM_BASE = 0.72
TRIM_UNIT = 0.28 / 3
TRIM_BITS = 3

BIAS_CURRENT = 2e-6
SWITCH_LENGTH = 0.15e-6
SWITCH_WIDTH = 6e-6

# The mirror's degeneration, 0.05 V at the branch current, and three times it under the NMOS
# cascode's gate diode. More limits what the mirror sinks while the output slews down: with
# 40 kOhm and one-finger NMOS cascodes the peak per charge at ff, -40 C rose by up to 14 % from
# 10 to 70 fC.
MIRROR_DEGENERATION = 10e3

# the bias lines' filter resistors, bypassed while rst is high
FILTER_RESISTANCE = 5e6


def capacitor_units(nominal: float) -> list[float]:
    """Base, then the three trim units, whose sum at code 3 is `nominal`."""
    return [TRIM_BASE * nominal] + [TRIM_UNIT * nominal * 2 ** bit for bit in range(TRIM_BITS)]


def trim_factor(code: int) -> float:
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is not 0 to {2 ** TRIM_BITS - 1}")
    return TRIM_BASE + TRIM_UNIT * code


def r_int(code: int, nominal: float) -> float:
    """R_int at shaping code 0 to 3, from its value at code 1."""
    if not 0 <= code < 4:
        raise ValueError(f"shaping code {code} is not 0 to 3")
    tau0, tau1 = code & 1, code >> 1
    return nominal * (SEGMENTS["R120"] + tau0 * SEGMENTS["R330"] + tau1 * SEGMENTS["R750"])


def _mim(kit, name: str, top: str, bottom: str, capacitance: float) -> Capacitor:
    side = kit.mim_side(capacitance)
    return Capacitor(name, "mim", top, bottom, side, side)


def _poly(kit, name: str, plus: str, minus: str, resistance: float) -> Resistor:
    return Resistor(name, "poly_resistor", plus, minus, 0.35e-6, kit.xhigh_po_length(resistance), "vss")


def _filter(kit, name: str, source: str, filtered: str, capacitor: Mos, bypass: Mos) -> tuple:
    return (_poly(kit, f"Rfilter{name}", source, filtered, FILTER_RESISTANCE), capacitor, bypass)


def shaper(kit) -> Cell:
    size = record(kit.NAME)["shaping"]

    def nfet(name, drain, gate, source, width, length, fingers=1, device="nfet"):
        return Mos(name, device, drain, gate, source, "vss", width, length, fingers)

    def pfet(name, drain, gate, source, width, length, fingers=1):
        return Mos(name, "pfet", drain, gate, source, "vdd", width, length, fingers)

    # Folded cascode with an lvt input pair. The inputs sit at vref, about 1.25 V, where a PMOS
    # switch at the virtual ground still turns on at ss, 1.62 V and -40 C; a transmission gate
    # at 1 V does not. The pair takes 12 of the bias's 2 uA units, the folds 9 units each.
    amplifier = [
        nfet("Mbias", "ibias", "ibias", "vss", 1e-6, 2e-6),
        nfet("Mtail", "tail", "vbnf", "vss", 1e-6, 2e-6, 12),
        nfet("Mplus", "fold_plus", "vref", "tail", 7.5e-6, 1e-6, 16, "nfet_lvt"),
        nfet("Mminus", "fold_minus", "vg", "tail", 7.5e-6, 1e-6, 16, "nfet_lvt"),
        nfet("Mpbsink", "vbp", "ibias", "vss", 1e-6, 2e-6),
        pfet("Mpbdiode", "vbp", "vbp", "vdd", 4e-6, 2e-6),
        pfet("Mfoldplus", "fold_plus", "vbpf", "vdd", 4e-6, 2e-6, 9),
        pfet("Mfoldminus", "fold_minus", "vbpf", "vdd", 4e-6, 2e-6, 9),
        pfet("Mpcascplus", "mirror_in", "vcpf", "fold_plus", 5e-6, 0.5e-6),
        pfet("Mpcascminus", "out", "vcpf", "fold_minus", 5e-6, 0.5e-6),
        nfet("Mncascplus", "mirror_in", "vcnf", "mirror_plus", 2e-6, 0.5e-6, 3),
        nfet("Mncascminus", "out", "vcnf", "mirror_minus", 2e-6, 0.5e-6, 3),
        nfet("Mmirrorplus", "mirror_plus", "mirror_in", "degen_plus", 4e-6, 4e-6, 2),
        nfet("Mmirrorminus", "mirror_minus", "mirror_in", "degen_minus", 4e-6, 4e-6, 2),
        _poly(kit, "Rmirrorplus", "degen_plus", "vss", MIRROR_DEGENERATION),
        _poly(kit, "Rmirrorminus", "degen_minus", "vss", MIRROR_DEGENERATION),
        # cascode gates: a fold replica under a narrow diode, and a degenerated diode
        pfet("Mcpsource", "cp_mid", "vbp", "vdd", 2e-6, 2e-6),
        pfet("Mcpdiode", "vcp", "vcp", "cp_mid", 0.42e-6, 0.8e-6),
        nfet("Mcpsink", "vcp", "ibias", "vss", 0.5e-6, 2e-6),
        pfet("Mcnsource", "vcn", "vbp", "vdd", 2e-6, 2e-6),
        nfet("Mcndiode", "vcn", "vcn", "cn_low", 1e-6, 8e-6),
        _poly(kit, "Rcn", "cn_low", "vss", 3 * MIRROR_DEGENERATION),
        # The fold sources sit near the edge of saturation at 1.62 V, so noise on the cascode
        # gates reaches the folds through their output conductance, and the tail's noise is
        # not wholly common mode at the single-ended output. Unfiltered, the bias branches gave
        # 280 uV of the bench's 335 uV at out. Each filter is about 5 MOhm and 4 pF, an 8 kHz
        # corner, bypassed in reset for the wake.
        *_filter(kit, "n", "ibias", "vbnf", nfet("Mfiltern", "vss", "vbnf", "vss", 7e-6, 8e-6, 8),
                 nfet("Sfiltern", "ibias", "rst", "vbnf", 1e-6, SWITCH_LENGTH)),
        *_filter(kit, "p", "vbp", "vbpf", pfet("Mfilterp", "vdd", "vbpf", "vdd", 5e-6, 8e-6, 12),
                 nfet("Sfilterp", "vbp", "rst", "vbpf", 1e-6, SWITCH_LENGTH)),
        *_filter(kit, "cp", "vcp", "vcpf", pfet("Mfiltercp", "vdd", "vcpf", "vdd", 5e-6, 8e-6, 12),
                 nfet("Sfiltercp", "vcp", "rst", "vcpf", 1e-6, SWITCH_LENGTH)),
        *_filter(kit, "cn", "vcn", "vcnf", nfet("Mfiltercn", "vss", "vcnf", "vss", 7e-6, 8e-6, 8),
                 pfet("Sfiltercn", "vcn", "rstb", "vcnf", 1e-6, SWITCH_LENGTH)),
    ]

    # R2 on the CSA's side and C2 on the virtual ground's, so the trim switches of C2 sit at vg
    network = [_poly(kit, "R2", "in", "c2_top", size["r2_kohm"] * 1e3)]
    c2 = capacitor_units(size["c2_pf"] * 1e-12)
    c3 = capacitor_units(size["c3_pf"] * 1e-12)
    network += [_mim(kit, "C2", "vg", "c2_top", c2[0]), _mim(kit, "C3", "vg", "out", c3[0])]
    for bit in range(TRIM_BITS):
        network += [
            _mim(kit, f"C2trim{bit}", f"c2_unit{bit}", "c2_top", c2[bit + 1]),
            # sized for an R C of 1 % of td at ss, 1.62 V and -40 C
            pfet(f"S2trim{bit}", f"c2_unit{bit}", f"trim{bit}b", "vg", SWITCH_WIDTH, SWITCH_LENGTH, 2 ** (bit + 1)),
            _mim(kit, f"C3trim{bit}", f"c3_unit{bit}", "out", c3[bit + 1]),
            pfet(f"S3trim{bit}", f"c3_unit{bit}", f"trim{bit}b", "vg", 2e-6, SWITCH_LENGTH),
            # A unit that is off is shorted, so its free plate never drifts to a rail through
            # the switch's junction leakage and clamps on the next pulse.
            nfet(f"S2hold{bit}", f"c2_unit{bit}", f"trim{bit}b", "c2_top", 1e-6, 0.35e-6, device="nfet_lvt"),
            pfet(f"S3hold{bit}", f"c3_unit{bit}", f"trim{bit}", "out", 1e-6, SWITCH_LENGTH),
            *inverter(f"Itrim{bit}", f"trim{bit}", f"trim{bit}b"),
        ]

    # R_int from the virtual ground: R750, R330, R120 to out; a low code closes a PMOS switch
    nominal = size["r_int_kohm"] * 1e3
    network += [
        _poly(kit, "R750", "vg", "rint_mid", nominal * SEGMENTS["R750"]),
        _poly(kit, "R330", "rint_mid", "rint_low", nominal * SEGMENTS["R330"]),
        _poly(kit, "R120", "rint_low", "out", nominal * SEGMENTS["R120"]),
        pfet("S750", "rint_mid", "tau1", "vg", SWITCH_WIDTH, SWITCH_LENGTH),
        pfet("S330", "rint_low", "tau0", "rint_mid", SWITCH_WIDTH, SWITCH_LENGTH),
    ]

    # reset: out held at the virtual ground, so at vref
    reset = [
        pfet("Sreset", "out", "rstb", "vg", 4e-6, SWITCH_LENGTH),
        *inverter("Irst", "rst", "rstb"),
    ]

    return Cell(
        name="shaper",
        ports=(
            Port("in", "input", "from csa_out"),
            Port("out", "output", "shaper output, baseline at vref"),
            Port("vref", "input", "baseline and the amplifier's non-inverting input, about 1.25 V"),
            Port("ibias", "input", f"bias current into the cell, {BIAS_CURRENT * 1e6:g} uA"),
            Port("rst", "input", "reset, high: out held at vref"),
            Port("tau0", "input", "integrator select, bit 0"),
            Port("tau1", "input", "integrator select, bit 1"),
            Port("trim0", "input", "time-constant trim, bit 0"),
            Port("trim1", "input", "time-constant trim, bit 1"),
            Port("trim2", "input", "time-constant trim, bit 2"),
            Port("vdd", "supply", "supply"),
            Port("vss", "supply", "ground and substrate"),
        ),
        devices=tuple(amplifier + network + reset),
        rings=(Ring("substrate", "vss"),),
        about="CR-RC shaper with integrator select and trim",
    )
