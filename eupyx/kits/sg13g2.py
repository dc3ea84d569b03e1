"""IHP SG13G2: device names, supply and model set-up."""

NAME = "sg13g2"
PDK = "ihp-sg13g2"
SUPPLY = 1.2
SUPPLY_RANGE = (1.08, 1.32)

# models take metres
SPICE_SCALE = 1

DEVICES = {
    "pfet": "sg13_lv_pmos",
    "nfet": "sg13_lv_nmos",
    "mim": "cap_cmim",
    "poly_resistor": "rhigh",
}

# resistor models whose width the kit fixes: none here
FIXED_WIDTH_RESISTORS: dict[str, float] = {}

MODEL_LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"

# the PSP transistor models are compiled Verilog-A, loaded by ngspice before the deck is read;
# the kit's cornerMOSlv.lib names both the quasi-static and the NQS (RF) model
OSDI = ("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi",
        "libs.tech/ngspice/osdi/r3_cmc.osdi")
RESISTOR_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
# resistor sections by locked corner: typical, and worst and best case with the MOS corners
RESISTOR_CORNERS = {"tt": "res_typ", "ss_hot": "res_wcs", "ff_cold": "res_bcs"}

# locked corners: process and temperature
CORNERS = {"tt": ("tt", 27.0), "ss_hot": ("ss", 85.0), "ff_cold": ("ff", -40.0)}
# gm/ID tables also at the crossing where the input sits lowest, for the headroom of the sizing
GMID_CORNERS = {**CORNERS, "ss_cold": ("ss", -40.0)}


def model_lines(pdk_root, process: str) -> list[str]:
    return [f".lib {pdk_root}/{PDK}/{MODEL_LIBRARY} mos_{process}"]


def spice_init(pdk_root) -> list[str]:
    return [f"osdi {pdk_root}/{PDK}/{path}" for path in OSDI]


def model_files(pdk_root) -> list[str]:
    return [f"{pdk_root}/{PDK}/{path}" for path in (MODEL_LIBRARY, RESISTOR_LIBRARY, *OSDI)]


def resistor_lines(pdk_root, corner: str) -> list[str]:
    return [f".lib {pdk_root}/{PDK}/{RESISTOR_LIBRARY} {RESISTOR_CORNERS[corner]}"]


# degeneration resistor: rppd, an r3_cmc device with its own noise; 260 ohm per square and
# 35 ohm um at each head, for a 1 um wide strip
DEGENERATION_WIDTH = 1.0


def resistor_line(name: str, nets: str, resistance: float) -> str:
    """A degeneration resistor of about `resistance` between the first two of `nets` (third: body)."""
    length = (resistance - 2 * 35.0 / DEGENERATION_WIDTH) * DEGENERATION_WIDTH / 260.0
    if length < 0.5:
        raise ValueError(f"{resistance:g} ohm is too small for a {DEGENERATION_WIDTH} um rppd resistor")
    return f"{name} {nets} rppd w={DEGENERATION_WIDTH:g}u l={length:.4g}u"


# gm/ID sweeps: the model is valid from 0.13 to 10 um in length and 0.15 to 10 um in width
GMID_DEVICES = {
    "sg13_lv_pmos": ("sg13_lv_pmos", "p"),
    "sg13_lv_nmos": ("sg13_lv_nmos", "n"),
}
GMID_WIDTH = 5e-6
# dense below 0.3 um, where the short-channel roll-off bends, so that log-L interpolation holds
# between neighbours
GMID_LENGTHS = (
    0.13e-6, 0.15e-6, 0.17e-6, 0.19e-6, 0.22e-6, 0.25e-6, 0.3e-6, 0.35e-6, 0.42e-6,
    0.5e-6, 0.6e-6, 0.7e-6, 0.85e-6, 1e-6, 1.4e-6, 2e-6, 2.8e-6, 4e-6,
)
# the lengths that the charts draw
GMID_CHART_LENGTHS = (0.13e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1e-6, 2e-6, 4e-6)
GMID_VGS_STEP = 0.015
# 0.1 V steps: in strong inversion near the edge of saturation gds changes too fast for 0.2 V
GMID_VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
GMID_VSB = (0.0, 0.2, 0.4)
GMID_NOISE_GM_ID = (4.0, 8.0, 12.0, 16.0, 20.0, 24.0)
# midpoint check VDS values, each between grid values: the length check's at two points in
# saturation, because some length misses grow with VDS, and the edge check's where the devices
# leave saturation, because gds moves fastest there
GMID_CHECK_VDS = (0.45, 1.15)
GMID_EDGE_VDS = (0.15, 0.25, 0.35)


def mos_line(name: str, nets: str, model: str, width: float, length: float) -> str:
    return f"{name} {nets} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u"


def op_vector(instance: str, model: str, parameter: str) -> str:
    return f"@n.{instance.lower()}.n{model}[{parameter}]"


# operating-point figures as sums of PSP output variables; cgg, cgs and cgd are intrinsic and
# the overlap parts come separately
OP_FIGURES = {
    "id": (("ids", 1),),
    "gm": (("gm", 1),),
    "gds": (("gds", 1),),
    "gmb": (("gmb", 1),),
    "vth": (("vth", 1),),
    "vdsat": (("vdss", 1),),
    "cgg": (("cgg", 1), ("cgsol", 1), ("cgdol", 1)),
    "cgs": (("cgs", 1), ("cgsol", 1)),
    "cgd": (("cgd", 1), ("cgdol", 1)),
}
