"""The reference's channel in our symbols: the 64-channel ASD of "A Low Noise ASIC for Two
Dimensional Neutron Gas Detector with Performance of High Spatial Resolution" (JAEA, 2012),
element values of Section 3.2."""

from __future__ import annotations

import math

import numpy as np

from eupyx.shaping import Channel, Csa, Noise, Shaper, frequencies, gain_per_electron, integrate, transfers

# Section 3.2, element values
CQ = 1e-12
C1 = 0.6e-12
Z1 = 760e3
ZC = 110e3
AC = 436
BC = 0.93
BCR = 0.89
C2 = 0.5e-12
Z2 = 93e3
C3 = 0.1e-12
Z3 = 4.5e6
ZS = 82.3e3
AS = 178
BS = 0.93
# Section 3.2.1, the MOSFET's gate-referred noise
VN2 = 7.4e-18
# Section 3.2.1, the amplifier's bandwidth at Cd of 10 and 100 pF
BANDWIDTH = {10e-12: 1.68e6, 100e-12: 1.58e6}
PEAK_FREQUENCY = {10e-12: 700e3, 100e-12: 600e3}

# Table 3.1 and Section 3.2.1: integrator time constant and FWHM, both in seconds
FWHM = {16e-9: 83e-9, 120e-9: 196e-9, 450e-9: 336e-9, 1200e-9: 461e-9, 15000e-9: 698e-9}
SETTINGS = (120e-9, 450e-9, 1200e-9)
# Section 3.2.2: the slope of the linearity fit, and 66 mV per 1e5 electrons
GAIN_FIT = 4.5e-3 / 1e-15
GAIN_ELECTRONS = 66e-3 / (1e5 * 1.602176634e-19)


def enc_fit(cd: float) -> float:
    """Equation 3.4, with Cd in pF."""
    picofarads = cd * 1e12
    return 33 * picofarads / (1 + 0.0048 * picofarads)


def channel(ti: float = 450e-9, cd: float = 10e-12, bsr: float = 1.0, zs: float = ZS) -> Channel:
    """The reference channel with the register setting Z3 = ti / C3. Bsr has no value in the
    text; 1 keeps the integrator at C3 Z3 as Section 3.2.1 defines it, 0.89 (Bcr's value)
    stretches it to C3 Z3 / 0.89."""
    return Channel(
        csa=Csa(cf=C1, rf=Z1, gain=AC, output_resistance=ZC, divider=BCR, buffer=BC),
        shaper=Shaper(c2=C2, r2=Z2, c3=C3, r_int=ti / C3, gain=AS, output_resistance=zs, divider=bsr,
                      buffer=BS),
        noise=Noise(series_white=VN2, resistors=False),
        cd=cd,
        cinj=CQ,
    )


def printed_csa_noise(cd: float, frequency: np.ndarray, reading: str) -> np.ndarray:
    """The CSA factor of equation 3.2 with Cd alone at the input. The scan prints its
    denominator as a root of a sum of squares; 'sum' reads it as the plain sum that the same
    circuit gives (equation 3.3 divided by s Cd), 'squares' takes the print literally."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a = AC * (BCR / Z1 + s * C1) / (s * cd)
    b = 1 + s * C1 * ZC
    if reading == "sum":
        return -AC * BC / (a + b)
    if reading == "squares":
        return -AC * BC / np.sqrt(a ** 2 + b ** 2)
    raise ValueError(f"unknown reading {reading!r}; the readings are 'sum' and 'squares'")


def enc_readings(cd: float) -> dict[str, float]:
    """ENC at `cd` (ti 450 ns) under each reading of the noise method, in electrons rms.
    'circuit' integrates the whole channel's series gain; 'printed_sum' and 'printed_squares'
    use equation 3.2's CSA factor with Cd alone; 'flat_band' takes the noise power as vn^2 times
    the reference's bandwidth B at the peak gain, as Section 3.2.1 writes it."""
    model = channel(cd=cd)
    frequency = frequencies()
    gain = gain_per_electron(model)
    parts = transfers(model)
    series = np.abs(parts["series"].at(frequency))
    shaper = parts["r2"].at(frequency)
    readings = {"circuit": math.sqrt(integrate(series ** 2 * VN2, frequency)) / gain}
    for reading in ("sum", "squares"):
        printed = np.abs(printed_csa_noise(cd, frequency, reading) * shaper)
        readings[f"printed_{reading}"] = math.sqrt(integrate(printed ** 2 * VN2, frequency)) / gain
    if cd in BANDWIDTH:
        readings["flat_band"] = math.sqrt(VN2 * BANDWIDTH[cd]) * float(series.max()) / gain
    return readings
