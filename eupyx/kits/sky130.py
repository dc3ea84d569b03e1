"""sky130A: device names, units, supply, layers and the drawing rules our primitives use."""

import math
from dataclasses import dataclass

NAME = "sky130"
PDK = "sky130A"
SUPPLY = 1.8
SUPPLY_RANGE = (1.62, 1.98)

# models take micrometres
SPICE_SCALE = 1e6

DEVICES = {
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "poly_resistor": "sky130_fd_pr__res_xhigh_po_0p35",
    # high_po, whose positive temperature coefficient the bias cell's reference resistor needs
    "tc_resistor": "sky130_fd_pr__res_high_po_0p35",
}

# resistor models whose width the kit fixes; their instances take L alone, and a W= is a
# property error in netgen
FIXED_WIDTH_RESISTORS = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35e-6, "sky130_fd_pr__res_high_po_0p35": 0.35e-6}

MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# locked corners: process and temperature
CORNERS = {"tt": ("tt", 27.0), "ss_hot": ("ss", 85.0), "ff_cold": ("ff", -40.0)}
# gm/ID tables also at the crossing where the input sits lowest, for the headroom of the sizing
GMID_CORNERS = {**CORNERS, "ss_cold": ("ss", -40.0)}


def model_lines(pdk_root, process: str) -> list[str]:
    return [f".lib {pdk_root}/{PDK}/{MODEL_LIBRARY} {process}"]


def spice_init(pdk_root) -> list[str]:
    return []


def model_files(pdk_root) -> list[str]:
    return [f"{pdk_root}/{PDK}/{MODEL_LIBRARY}"]


# gm/ID sweeps: 5 um fingers sit in the kit's 5 to 7 um width bin
GMID_DEVICES = {
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p"),
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n"),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n"),
}
GMID_WIDTH = 5e-6
# dense below 0.3 um, where the short-channel roll-off bends, and on the model bins' edges
# (0.15, 0.18, 0.25, 0.5, 1, 2 and 4 um), so that log-L interpolation holds between neighbours
GMID_LENGTHS = (
    0.15e-6, 0.16e-6, 0.17e-6, 0.18e-6, 0.19e-6, 0.2e-6, 0.22e-6, 0.25e-6, 0.27e-6, 0.3e-6,
    0.35e-6, 0.42e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.85e-6, 1e-6, 1.4e-6, 2e-6, 2.8e-6, 4e-6,
)
# the lengths that the charts draw
GMID_CHART_LENGTHS = (0.15e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 2e-6, 4e-6)
GMID_VGS_STEP = 0.02
GMID_VDS = (0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)
# up to 1.2 V for the CSA's follower, whose source rides on csa_out
GMID_VSB = (0.0, 0.3, 0.6, 0.9, 1.2)
GMID_NOISE_GM_ID = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0)
# midpoint check VDS values, each between grid values: the length check's at two points in
# saturation, because some length misses grow with VDS, and the edge check's where the devices
# leave saturation, because gds moves fastest there
GMID_CHECK_VDS = (0.75, 1.65)
GMID_EDGE_VDS = (0.2, 0.45)


def mos_line(name: str, nets: str, model: str, width: float, length: float) -> str:
    return f"{name} {nets} {model} w={width * SPICE_SCALE:.6g} l={length * SPICE_SCALE:.6g}"


# degeneration resistor: high_po, whose plain r models give thermal noise; its head and body
# from the kit's model, R = 345.8 / (w + 0.156) + 325 (l + 0.247) / w with w and l in um
DEGENERATION_WIDTH = 1.41


def resistor_line(name: str, nets: str, resistance: float) -> str:
    """A degeneration resistor of about `resistance` between the first two of `nets` (third: body)."""
    width = DEGENERATION_WIDTH - 0.001
    length = (resistance - 345.8312 / (width + 0.1558)) * width / 325.0 - 0.247
    if length < 0.5:
        raise ValueError(f"{resistance:g} ohm is too small for a {DEGENERATION_WIDTH} um high_po resistor")
    return f"{name} {nets} sky130_fd_pr__res_high_po w={DEGENERATION_WIDTH} l={length:.4g}"


def resistor_lines(pdk_root, corner: str) -> list[str]:
    """Resistor models beyond the transistors' library: none, the combined library holds them."""
    return []


def op_vector(instance: str, model: str, parameter: str) -> str:
    return f"@m.{instance.lower()}.m{model}[{parameter}]"


# operating-point figures as sums of model parameters, with signs; the model's cgs and cgd are
# derivatives of the gate charge and carry a minus sign, and its overlap parts are separate
OP_FIGURES = {
    "id": (("id", 1),),
    "gm": (("gm", 1),),
    "gds": (("gds", 1),),
    "gmb": (("gmbs", 1),),
    "vth": (("vth", 1),),
    "vdsat": (("vdsat", 1),),
    "cgg": (("cgg", 1), ("cgso", 1), ("cgdo", 1), ("cgbo", 1)),
    "cgs": (("cgs", -1), ("cgso", 1)),
    "cgd": (("cgd", -1), ("cgdo", 1)),
}

# (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "rpm": (86, 20),
    "boundary": (235, 4),
    "lvtn": (125, 44),
}

# poly resistors the layout draws, and the implant that sets each one's sheet resistance; Magic
# takes poly under polyres, psdm and npc as high_po under rpm and as xhigh_po under urpm
POLY_RESISTORS = {"poly_resistor": "urpm", "tc_resistor": "rpm"}

# transistors the layout draws: the diffusion's type and the threshold implant over the gate
MOS_KINDS = {"nfet": ("n", None), "nfet_lvt": ("n", "lvtn"), "pfet": ("p", None), "pfet_lvt": ("p", "lvtn")}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}


@dataclass(frozen=True)
class Rules:
    grid: float = 0.005
    diff_width: float = 0.15
    diff_spacing: float = 0.27
    tap_width: float = 0.41
    poly_width: float = 0.15
    poly_spacing: float = 0.21
    poly_endcap: float = 0.15
    poly_to_diff: float = 0.075
    licon: float = 0.17
    licon_spacing: float = 0.17
    licon_to_gate: float = 0.055
    diff_enclosure_licon: float = 0.06
    poly_enclosure_licon: float = 0.08
    npc_enclosure_licon: float = 0.1
    poly_licon_to_diff: float = 0.19
    implant_enclosure: float = 0.125
    implant_width: float = 0.38
    nwell_enclosure_diff: float = 0.18
    nwell_to_ptap: float = 0.13
    li_width: float = 0.17
    li_spacing: float = 0.17
    li_enclosure_licon: float = 0.08
    mcon: float = 0.17
    mcon_spacing: float = 0.19
    met1_width: float = 0.14
    met1_spacing: float = 0.14
    met1_wide_spacing: float = 0.28
    met1_enclosure_mcon: float = 0.03
    met1_end_enclosure_mcon: float = 0.06
    via: float = 0.15
    via_spacing: float = 0.17
    met_enclosure_via: float = 0.055
    met_end_enclosure_via: float = 0.085
    met2_width: float = 0.14
    met2_spacing: float = 0.14
    met2_wide_spacing: float = 0.28
    via2: float = 0.2
    via2_spacing: float = 0.2
    met2_enclosure_via2: float = 0.04
    met2_end_enclosure_via2: float = 0.085
    met3_enclosure_via2: float = 0.065
    met3_width: float = 0.3
    met3_spacing: float = 0.3
    via3: float = 0.2
    via3_spacing: float = 0.2
    met3_enclosure_via3: float = 0.06
    met3_end_enclosure_via3: float = 0.09
    met4_enclosure_via3: float = 0.065
    met4_width: float = 0.3
    met4_spacing: float = 0.3
    # MIM: capm.1, capm.3, capm.4, and capm.2b_a for other met3 from the plate grown by 0.14
    capm_width: float = 1.0
    met3_enclosure_capm: float = 0.14
    capm_enclosure_via3: float = 0.14
    bottom_plate_spacing: float = 1.2
    # xhigh_po: poly past the body to hold the 0.19 x 2.0 um head slot, legs as the kit's snake,
    # implants around the poly as the kit draws them
    resistor_head: float = 2.08
    head_slot: float = 0.19
    head_slot_length: float = 2.0
    resistor_leg_spacing: float = 0.48
    urpm_enclosure: float = 0.2
    urpm_width: float = 1.27
    # Magic's resistor body ends 0.08 um inside each end of the marker, where its contact layer
    # takes over, and must still be 0.35 um long (P+ poly.1a), so a marker under 0.51 um fails DRC
    resistor_min_length: float = 0.51
    # high_po: rpm around the poly as Magic grows it, and rpm.1a
    rpm_enclosure: float = 0.2
    rpm_width: float = 1.27
    resistor_psdm_enclosure: float = 0.11
    resistor_npc_enclosure: float = 0.095
    # transistor blocks: difftap.2, licon.7, difftap.10, poly.1b and lvtn.4b, npc.2
    gate_width: float = 0.42
    tap_enclosure_licon: float = 0.12
    nwell_enclosure_tap: float = 0.18
    lvtn_gate_length: float = 0.35
    lvtn_enclosure_gate: float = 0.18
    npc_spacing: float = 0.27
    # minimum metal areas (met1.6, met2.6, met3.6, met4.4a), and the spacing of met3 and met4
    # next to a shape wider than wide_metal (met3.3d, met4.5b)
    met1_area: float = 0.083
    met2_area: float = 0.0676
    met3_area: float = 0.24
    met4_area: float = 0.24
    met3_wide_spacing: float = 0.4
    met4_wide_spacing: float = 0.4
    wide_metal: float = 3.0


RULES = Rules()


# MIM, nominal: C = MIM_AREA_CAP (W + MIM_DW)(L + MIM_DW), in fF/um2 and um
MIM_AREA_CAP = 2.0
MIM_DW = 0.15
# xhigh_po at 0.35 um, nominal: each head, and the body per um of its length less XHIGH_PO_DL
XHIGH_PO_HEAD = 111.9
XHIGH_PO_BODY = 7376.0
XHIGH_PO_DL = 0.0592
# the kit's generator stops at 0.5 um
XHIGH_PO_MIN_LENGTH = 0.5


def _on_grid(micrometres: float) -> float:
    return round(round(micrometres / RULES.grid) * RULES.grid, 6)


def mim_side(capacitance: float) -> float:
    """The side in metres of a square MIM of `capacitance` farads, on the grid."""
    if not capacitance > 0:
        raise ValueError(f"a MIM of {capacitance:g} F is not a capacitor")
    side = _on_grid(math.sqrt(capacitance * 1e15 / MIM_AREA_CAP) - MIM_DW)
    if side < RULES.capm_width:
        raise ValueError(
            f"{capacitance * 1e15:g} fF needs a MIM {side:g} um wide, under capm's minimum of {RULES.capm_width} um"
        )
    return side * 1e-6


def mim_capacitance(width: float, length: float) -> float:
    """Nominal capacitance in farads of a MIM of `width` by `length` metres."""
    return MIM_AREA_CAP * (width * 1e6 + MIM_DW) * (length * 1e6 + MIM_DW) * 1e-15


def xhigh_po_length(resistance: float) -> float:
    """Body length in metres of a 0.35 um xhigh_po resistor of `resistance` ohms, on the grid."""
    body = resistance - 2 * XHIGH_PO_HEAD
    length = _on_grid(body / XHIGH_PO_BODY + XHIGH_PO_DL)
    if length < XHIGH_PO_MIN_LENGTH:
        raise ValueError(
            f"{resistance:g} ohm is too small for a 0.35 um xhigh_po resistor: its two heads take "
            f"{2 * XHIGH_PO_HEAD:g} ohm and its body must be at least {XHIGH_PO_MIN_LENGTH} um long"
        )
    return length * 1e-6


# 0.35 um high_po at tt and 27 C, from two lengths of the kit's model (100 and 500 um: 100.46 and
# 498.43 kOhm): ohms per um of body, and what the heads and the model's length offset add
HIGH_PO_BODY = 994.9
HIGH_PO_OFFSET = 963.0


def high_po_length(resistance: float) -> float:
    """Body length in metres of a 0.35 um high_po resistor of `resistance` ohms, on the grid."""
    length = _on_grid((resistance - HIGH_PO_OFFSET) / HIGH_PO_BODY)
    if length < XHIGH_PO_MIN_LENGTH:
        raise ValueError(f"{resistance:g} ohm is too small for a 0.35 um high_po resistor")
    return length * 1e-6


def xhigh_po_resistance(length: float) -> float:
    """Nominal resistance in ohms of a 0.35 um xhigh_po resistor `length` metres long."""
    return 2 * XHIGH_PO_HEAD + XHIGH_PO_BODY * (length * 1e6 - XHIGH_PO_DL)
