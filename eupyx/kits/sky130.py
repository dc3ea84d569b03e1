"""sky130A: device names, units, supply, layers and the drawing rules our primitives use."""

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
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "poly_resistor": "sky130_fd_pr__res_xhigh_po_0p35",
}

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
GMID_LENGTHS = (0.15e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 2e-6, 4e-6)
GMID_VGS_STEP = 0.02
GMID_VDS = (0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8)
# up to 1.2 V for the CSA's follower, whose source rides on csa_out
GMID_VSB = (0.0, 0.3, 0.6, 0.9, 1.2)
GMID_NOISE_GM_ID = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0)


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
    "boundary": (235, 4),
}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}

PINS = {
    "met1": (68, 16),
    "met2": (69, 16),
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


RULES = Rules()
