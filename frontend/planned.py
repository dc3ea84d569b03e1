"""Our channel at the architecture's planned values, with ideal amplifiers, until the sizing
record replaces them. M1's figures come from the gm/ID tables at 150 uA and tt."""

from __future__ import annotations

import math

from eupyx.gmid.table import lookup
from eupyx.shaping import BOLTZMANN, KELVIN, Channel, Csa, Noise, Shaper

CURRENT = 150e-6
# M1 per kit: device, width, length and |VDS| with the drain near the fold node (0.4 V)
INPUT_DEVICE = {
    "sky130": ("pfet_01v8", 300e-6, 0.5e-6, 1.4),
    "sg13g2": ("sg13_lv_pmos", 800e-6, 0.3e-6, 0.8),
}
CF = 0.8e-12
RF = 2.5e6
C2 = 1.9e-12
C3 = 0.4e-12
TD = 70e-9
CINJ = 1e-12
# integrator time constant per shaping code
CODES = {0: 120e-9, 1: 450e-9, 2: 870e-9, 3: 1200e-9}
# the devices that carry M1's current, as a factor on its white noise power
SERIES_FACTOR = 1.35
# wiring at the input: the rest of the architecture's 12.6 pF at Cd = 10 pF after the sky130 M1's Cgg
WIRING = 0.08e-12
TEMPERATURE = 27.0

# the architecture's own figures for this channel at tt, for the comparison tables
NOMINAL_GAIN = {"sky130": 4.3e-3 / 1e-15, "sg13g2": 3.8e-3 / 1e-15}
NOMINAL_FWHM = 380e-9
# ENC budget parts at tt in electrons; Rf's is the architecture's figure for 2.5 MOhm
BUDGET = {"series_white": 590, "rf": 210, "shaper_resistors": 150, "total": 650}


def input_device(kit: str) -> dict[str, float]:
    """M1's gm, Cgg, white and flicker gate noise at 150 uA and tt."""
    if kit not in INPUT_DEVICE:
        raise KeyError(f"no planned input device for kit {kit!r}; the kits are: {', '.join(INPUT_DEVICE)}")
    device, width, length, vds = INPUT_DEVICE[kit]
    point = lookup(kit, device, "tt", length, vds, id_w=CURRENT / width)
    scaled = point.scaled(width)
    white = 4 * BOLTZMANN * (TEMPERATURE + KELVIN) * point.gamma / scaled["gm"]
    return {
        "device": device, "width": width, "length": length, "gm": scaled["gm"], "cgg": scaled["cgg"],
        "gamma": point.gamma, "white": white, "flicker_1k": scaled["svg_1k"], "flicker_slope": point.flicker_slope,
    }


def channel(kit: str, code: int = 1, cd: float = 10e-12) -> Channel:
    if code not in CODES:
        raise KeyError(f"no shaping code {code!r}; the codes are 0 to 3")
    device = input_device(kit)
    return Channel(
        csa=Csa(cf=CF, rf=RF),
        shaper=Shaper(c2=C2, r2=TD / C2, c3=C3, r_int=CODES[code] / C3),
        noise=Noise(series_white=device["white"] * SERIES_FACTOR, series_flicker_1k=device["flicker_1k"],
                    flicker_slope=device["flicker_slope"], temperature=TEMPERATURE),
        cd=cd,
        cinj=CINJ,
        cextra=device["cgg"] + WIRING,
    )


def describe(kit: str) -> str:
    device = input_device(kit)
    return (f"{device['device']} {device['width'] * 1e6:g}/{device['length'] * 1e6:g} um at 150 uA: "
            f"gm {device['gm'] * 1e3:.3g} mS, Cgg {device['cgg'] * 1e12:.3g} pF, "
            f"white {math.sqrt(device['white']) * 1e9:.3g} nV/rtHz, "
            f"flicker {math.sqrt(device['flicker_1k']) * 1e9:.3g} nV/rtHz at 1 kHz")
