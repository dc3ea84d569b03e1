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
