"""Our channel at tt as the sizing record sizes it: the record's M1, sink and time constants, the
sizing plan's passives, and amplifiers of the plan's gain and bandwidth."""

from __future__ import annotations

import math
from dataclasses import replace
from functools import lru_cache

from eupyx.gmid.table import Tables
from eupyx.shaping import Channel
from eupyx.sizing.agreement import design_of
from eupyx.sizing.model import channel as sized_channel
from eupyx.sizing.model import first_stage, noise_of

from .sizing import PLANS, record

# integrator time constant per shaping code
CODES = {0: 120e-9, 1: 450e-9, 2: 870e-9, 3: 1200e-9}

# the architecture's own figures for this channel at tt, for the comparison tables
NOMINAL_GAIN = {"sky130": 4.3e-3 / 1e-15, "sg13g2": 3.8e-3 / 1e-15}
NOMINAL_FWHM = 380e-9
# ENC budget parts at tt in electrons; Rf's is the architecture's figure for 2.5 MOhm
BUDGET = {"series_white": 590, "rf": 210, "shaper_resistors": 150, "shaper_amplifier": 100, "total": 650}


def _check(kit: str, code: int = 1) -> None:
    if kit not in PLANS:
        raise KeyError(f"no sizing plan for kit {kit!r}; the kits are: {', '.join(PLANS)}")
    if code not in CODES:
        raise KeyError(f"no shaping code {code!r}; the codes are 0 to 3")


@lru_cache(maxsize=None)
def _sized(kit: str):
    plan = PLANS[kit]
    sized = record(kit)
    design = design_of(sized)
    corner = plan.corners[0]
    stage, _ = first_stage(plan, design, corner, Tables(kit))
    return plan, sized, design, corner, stage


def channel(kit: str, code: int = 1, cd: float = 10e-12) -> Channel:
    _check(kit, code)
    plan, _, design, corner, stage = _sized(kit)
    return sized_channel(replace(plan, ti=CODES[code]), design.td, design.tf, corner, stage.m1.cgg,
                         noise_of(plan, corner, stage), cd)


def describe(kit: str) -> str:
    _check(kit)
    plan, sized, design, _, stage = _sized(kit)
    size, sink, shaping = sized["input"], sized["sink"], sized["shaping"]
    white = math.sqrt(stage.m1.white) * 1e9
    return (f"{size['device']} {design.input_width(plan) * 1e6:g}/{size['length_um']:g} um at "
            f"{size['current_ua']:g} uA (gm {stage.m1.gm * 1e3:.3g} mS, Cgg {stage.m1.cgg * 1e12:.3g} pF, "
            f"white {white:.3g} nV/rtHz), sink {sink['width_um']:g}/{sink['length_um']:g} um over "
            f"{sink['drop_v']:g} V, td {shaping['td_ns']:g} ns, tf {shaping['tf_us']:g} us, "
            f"C2 {shaping['c2_pf']:g} pF, C3 {shaping['c3_pf']:g} pF")
