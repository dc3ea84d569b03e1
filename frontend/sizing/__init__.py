"""What the sizing of each kit takes as given, its search grid, and the records it writes."""

from pathlib import Path

from eupyx.sizing.model import Branch, Corner, Plan
from eupyx.sizing.optimise import Grid
from eupyx.sizing.record import read

RECORDS = Path(__file__).resolve().parent


def record(kit_name: str) -> dict:
    """The kit's sizing record, as `eupyx size` wrote it."""
    return read(RECORDS / f"{kit_name}.toml", kit_name)

# branches of the architecture's current table besides M1 and the fold or mirror branch
OTHER_CURRENTS = {"output_stage": 20e-6, "shaper_amplifier": 40e-6, "bias": 15e-6}

# a 40 uA shaper amplifier: two input devices at gm/ID 20 and their loads, about 10 nV/rtHz, and
# a unity-gain frequency of 30 MHz from 0.4 mS into 2 pF
SHAPER_AMPLIFIER = (10e-9) ** 2

COMMON = dict(
    branch_current=20e-6,
    other_currents=OTHER_CURRENTS,
    budget=300e-6,
    cf=0.8e-12,
    ti=450e-9,
    cinj=1e-12,
    wiring=0.08e-12,
    csa_gain=1e4,
    csa_rise=30e-9,
    shaper_gain=1e4,
    shaper_unity_gain=30e6,
    shaper_amplifier=SHAPER_AMPLIFIER,
    bias_headroom=0.25,
    saturation_margin=0.1,
    cascode_vdsat=0.15,
    fwhm_window=(250e-9, 450e-9),
    fwhm_spare=15e-9,
)

PLANS = {
    "sky130": Plan(
        kit="sky130",
        topology="folded",
        input_device="pfet_01v8",
        sink_device="nfet_01v8",
        input_finger_width=7.5e-6,
        input_vds=1.4,
        sink_vds=0.3,
        # a Vgs/R reference on xhigh_po in series with a positive-coefficient resistor
        reference_ratio=1.2,
        load=Branch("pfet_01v8", 4e-6, 12.0, 20e-6, vds=0.6),
        mirror=None,
        follower=Branch("nfet_01v8_lvt", 0.5e-6, 20.0, 20e-6, vds=0.6),
        c2=3.8e-12,
        c3=0.8e-12,
        corners=(
            Corner("tt", 1.8, 27.0),
            Corner("ss_hot", 1.62, 85.0, 1.10, 1.13),
            Corner("ff_cold", 1.98, -40.0, 0.88, 0.87),
        ),
        headroom_corners=(Corner("ss_cold", 1.62, -40.0),),
        **COMMON,
    ),
    "sg13g2": Plan(
        kit="sg13g2",
        topology="mirror",
        input_device="sg13_lv_pmos",
        sink_device="sg13_lv_nmos",
        input_finger_width=5e-6,
        input_vds=0.8,
        sink_vds=0.2,
        # an rppd reference: 285 uA at the worst crossing for 245 uA nominal
        reference_ratio=285 / 245,
        load=Branch("sg13_lv_pmos", 4e-6, 8.0, 20e-6, vds=0.4),
        mirror=Branch("sg13_lv_nmos", 4e-6, 8.0, 20e-6, vds=0.4, count=2),
        follower=None,
        c2=3.8e-12,
        c3=0.8e-12,
        corners=(
            Corner("tt", 1.2, 27.0),
            Corner("ss_hot", 1.08, 85.0, 1.20, 1.10),
            Corner("ff_cold", 1.32, -40.0, 0.79, 0.90),
        ),
        headroom_corners=(Corner("ss_cold", 1.08, -40.0),),
        **COMMON,
    ),
}

# td starts at the CSA's 30 ns rise, so that the shaper and not the CSA's loop sets the pulse;
# sinks wider than 640 um gain less than 1 % of ENC for twice the gate area
GRIDS = {
    "sky130": Grid(
        input_lengths=(0.35e-6, 0.5e-6, 0.7e-6, 1e-6),
        input_fingers=tuple(range(16, 81, 8)),
        input_currents=tuple(value * 1e-6 for value in range(120, 156, 5)),
        sink_drops=(0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65),
        sink_lengths=(1e-6, 2e-6, 4e-6),
        sink_widths=(40e-6, 80e-6, 160e-6, 320e-6, 640e-6),
        tds=tuple(value * 1e-9 for value in range(30, 101, 5)),
        tfs=(0.7e-6, 1e-6, 1.2e-6, 1.5e-6, 2e-6, 3e-6, 4e-6),
    ),
    "sg13g2": Grid(
        input_lengths=(0.25e-6, 0.35e-6, 0.5e-6),
        input_fingers=tuple(range(80, 321, 20)),
        input_currents=tuple(value * 1e-6 for value in range(120, 161, 5)),
        sink_drops=(0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4),
        sink_lengths=(1e-6, 2e-6, 4e-6),
        sink_widths=(20e-6, 40e-6, 80e-6, 160e-6, 320e-6, 640e-6),
        tds=tuple(value * 1e-9 for value in range(30, 101, 5)),
        tfs=(0.7e-6, 1e-6, 1.2e-6, 1.5e-6, 2e-6, 3e-6, 4e-6),
    ),
}
