"""Transfer functions, pulse shapes and ENC of a CSA followed by a CR-RC shaper."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import Polynomial
from scipy import signal

from .measure import MeasureError, Pulse, measure

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15

# The polynomials are in p = s * TIME_UNIT, so that every coefficient stays near 1.
TIME_UNIT = 1e-6

BAND = (1e3, 100e6)
POINTS_PER_DECADE = 400
SAMPLES = 4000


class ShapingError(ValueError):
    pass


def _s(constant: float) -> Polynomial:
    return Polynomial([0.0, constant / TIME_UNIT])


def _one(constant: float = 1.0) -> Polynomial:
    return Polynomial([constant])


@dataclass(frozen=True)
class Transfer:
    """A ratio of polynomials in p = s * TIME_UNIT."""

    numerator: Polynomial
    denominator: Polynomial

    def __mul__(self, other: "Transfer | float") -> "Transfer":
        if isinstance(other, Transfer):
            return Transfer(self.numerator * other.numerator, self.denominator * other.denominator)
        return Transfer(self.numerator * float(other), self.denominator)

    __rmul__ = __mul__

    def at(self, frequency) -> np.ndarray:
        p = 2j * np.pi * np.asarray(frequency, dtype=float) * TIME_UNIT
        return self.numerator(p) / self.denominator(p)

    def step(self, times) -> np.ndarray:
        """Response to a unit step at t = 0, at `times` (seconds, from 0 and increasing)."""
        times = np.asarray(times, dtype=float)
        numerator = self.numerator.trim().coef[::-1]
        denominator = self.denominator.trim().coef[::-1]
        if len(numerator) > len(denominator):
            raise ShapingError("transfer has more zeros than poles")
        scaled = times / TIME_UNIT
        poles = np.roots(denominator)
        spread = np.abs(poles[:, None] - poles[None, :])
        np.fill_diagonal(spread, np.inf)
        if len(poles) and np.all(spread > 1e-4 * np.abs(poles)[:, None]) and np.all(np.abs(poles) > 1e-9):
            # distinct poles: H(0) plus one exponential per pole, residue over pole
            derivative = np.polyder(denominator)
            weights = np.polyval(numerator, poles) / np.polyval(derivative, poles) / poles
            start = np.polyval(numerator, 0.0) / np.polyval(denominator, 0.0)
            return np.real(start + np.exp(np.outer(scaled, poles)) @ weights)
        _, response = signal.step(signal.lti(numerator, denominator), T=scaled)
        return response


@dataclass(frozen=True)
class Csa:
    """Amplifier of open-loop gain `gain` whose output, through `output_resistance`, drives Cf;
    Rf is driven from `divider` times that output and the channel sees `buffer` times it."""

    cf: float
    rf: float
    gain: float = 1e5
    output_resistance: float = 0.0
    divider: float = 1.0
    buffer: float = 1.0

    @property
    def tf(self) -> float:
        return self.rf * self.cf / self.divider


@dataclass(frozen=True)
class Shaper:
    """Inverting amplifier with C2 and R2 in series at its input and C3 parallel to R_int in its
    feedback; C3 hangs from the amplifier through `output_resistance`, R_int from `divider` times
    the amplifier's output, and the output is `buffer` times that output."""

    c2: float
    r2: float
    c3: float
    r_int: float
    gain: float = 1e5
    output_resistance: float = 0.0
    divider: float = 1.0
    buffer: float = 1.0
    # unity-gain frequency of the amplifier's single pole; 0 for none
    unity_gain: float = 0.0

    @property
    def td(self) -> float:
        return self.r2 * self.c2

    @property
    def ti(self) -> float:
        return self.r_int * self.c3 / self.divider


@dataclass(frozen=True)
class Noise:
    """Noise sources; the series ones sit at the input device's gate (V^2/Hz), the parallel one
    at the input node (A^2/Hz)."""

    series_white: float
    # flicker terms at the gate: (density at 1 kHz, slope), the density going as 1/f^slope
    series_flicker: tuple[tuple[float, float], ...] = ()
    parallel: float = 0.0
    # at the shaper amplifier's non-inverting input
    shaper_amplifier: float = 0.0
    resistors: bool = True
    temperature: float = 27.0

    @property
    def kt4(self) -> float:
        return 4 * BOLTZMANN * (self.temperature + KELVIN)


@dataclass(frozen=True)
class Channel:
    csa: Csa
    shaper: Shaper
    noise: Noise
    cd: float = 10e-12
    cinj: float = 1e-12
    # input device gate and wiring
    cextra: float = 0.0

    def __post_init__(self):
        for name in ("cd", "cinj"):
            if not getattr(self, name) > 0:
                raise ShapingError(f"{name} must be positive, not {getattr(self, name)!r}")
        for part, names in ((self.csa, ("cf", "rf", "gain", "divider", "buffer")),
                            (self.shaper, ("c2", "r2", "c3", "r_int", "gain", "divider", "buffer"))):
            for name in names:
                if not getattr(part, name) > 0:
                    raise ShapingError(f"{type(part).__name__}.{name} must be positive, not {getattr(part, name)!r}")
        if (self.cextra < 0 or self.csa.output_resistance < 0 or self.shaper.output_resistance < 0
                or self.shaper.unity_gain < 0):
            raise ShapingError("capacitance and output resistances must not be negative")

    def at(self, **changes) -> "Channel":
        return replace(self, **changes)

    @property
    def cin(self) -> float:
        """Capacitance at the input node besides Cf."""
        return self.cd + self.cinj + self.cextra


# CSA, nodes: input vi, amplifier output x behind its output resistance.
#   vi (s Cin + s Cf + 1/Rf) - x (s Cf + k/Rf) = J
#   x (1 + s Cf Ro) = u + s Cf Ro vi,  u = -A (vi + vn)
# Both sides are multiplied by Rf to keep the polynomials free of 1/Rf.
def _csa(channel: Channel) -> tuple[Polynomial, Polynomial, Polynomial]:
    csa = channel.csa
    at_input = _s(csa.rf * (channel.cin + csa.cf)) + 1.0
    feedback = _s(csa.rf * csa.cf) + csa.divider
    output = _s(csa.cf * csa.output_resistance)
    denominator = (output + 1.0) * at_input + (_one(csa.gain) - output) * feedback
    per_current = (output - csa.gain) * csa.rf
    per_series = -csa.gain * at_input
    return per_current, per_series, denominator


# Shaper, nodes: virtual ground g, amplifier output u behind which C3 hangs through Ro.
#   (w + v2) / Zsi + i3 = g (1/Zsi + 1/R + Yc) - u (k/R + Yc),  Yc = s C3 / (1 + s C3 Ro),
#   g = va - u / A with va the amplifier's own noise at its other input and 1/A = 1/A0 + s / wu,
# multiplied by R (1 + s C2 R2)(1 + s C3 Ro).
def _shaper(channel: Channel) -> tuple[Polynomial, Polynomial, Polynomial, Polynomial]:
    shaper = channel.shaper
    series = _s(shaper.c2 * shaper.r2) + 1.0
    output = _s(shaper.c3 * shaper.output_resistance) + 1.0
    through_c2 = _s(shaper.c2 * shaper.r_int) * output
    through_c3 = _s(shaper.c3 * shaper.r_int) * series
    at_ground = through_c2 + series * output + through_c3
    inverse_gain = _one(1 / shaper.gain)
    if shaper.unity_gain:
        inverse_gain = inverse_gain + _s(1 / (2 * math.pi * shaper.unity_gain))
    denominator = at_ground * inverse_gain + shaper.divider * series * output + through_c3
    per_input = -through_c2
    per_current = -shaper.r_int * series * output
    return per_input, per_current, at_ground, denominator


def transfers(channel: Channel) -> dict[str, Transfer]:
    """Output voltage per source: `signal` per volt of step on Cinj, `series` per volt at the gate,
    `input` per ampere into the input node, `r2` per volt in series with R2, `r_int` per ampere
    into the shaper's virtual ground, `shaper_amplifier` per volt at the shaper amplifier's input."""
    csa_current, csa_series, csa_denominator = _csa(channel)
    shaper_input, shaper_current, shaper_amplifier, shaper_denominator = _shaper(channel)
    shaper = Transfer(shaper_input * channel.shaper.buffer, shaper_denominator)
    csa_gain = channel.csa.buffer
    input_current = Transfer(csa_current * csa_gain, csa_denominator) * shaper
    return {
        "signal": input_current * Transfer(_s(channel.cinj), _one()),
        "series": Transfer(csa_series * csa_gain, csa_denominator) * shaper,
        "input": input_current,
        "r2": shaper,
        "r_int": Transfer(shaper_current * channel.shaper.buffer, shaper_denominator),
        "shaper_amplifier": Transfer(shaper_amplifier * channel.shaper.buffer, shaper_denominator),
    }


def _window(channel: Channel) -> float:
    return 6 * (channel.shaper.td + channel.shaper.ti) + 2 * channel.shaper.output_resistance * channel.shaper.c3


def pulse(channel: Channel, charge: float, times) -> np.ndarray:
    """Output for `charge` (C, negative for electrons) injected through Cinj at t = 0."""
    return transfers(channel)["signal"].step(times) * (charge / channel.cinj)


def _sampled(step_response: Transfer, charge: float, cinj: float, window: float, samples: int, lead: int):
    step = window / samples
    after = np.arange(samples + 1) * step
    values = np.concatenate([np.zeros(lead), step_response.step(after) * (charge / cinj)])
    times = np.concatenate([(np.arange(lead) - lead) * step, after])
    return times, values


def shape(channel: Channel, charge: float = -20e-15, samples: int = SAMPLES, lead: int = 50,
          extensions: int = 6) -> tuple[np.ndarray, np.ndarray, Pulse]:
    """The sampled pulse and its measurement. The window starts `lead` samples before the
    injection and is doubled until the pulse has fallen below half, at most `extensions` times;
    then it is sampled again over three times its trailing half-maximum time."""
    window = _window(channel)
    step_response = transfers(channel)["signal"]
    polarity = -1 if charge < 0 else 1
    for _ in range(extensions + 1):
        times, values = _sampled(step_response, charge, channel.cinj, window, samples, lead)
        try:
            pulse = measure(times, values, start=0.0, polarity=polarity)
        except MeasureError as error:
            if "never returns" not in str(error):
                raise
            window *= 2
            continue
        times, values = _sampled(step_response, charge, channel.cinj, 3 * pulse.trailing_half, samples, lead)
        return times, values, measure(times, values, start=0.0, polarity=polarity)
    raise ShapingError(f"the pulse does not fall below half within {window / 2 * 1e6:.3g} us")


def gain_per_electron(channel: Channel) -> float:
    """Peak output per electron, in volts."""
    _, _, measured = shape(channel, charge=-20e-15)
    return measured.peak / 20e-15 * ELECTRON


def frequencies(band: tuple[float, float] = BAND, per_decade: int = POINTS_PER_DECADE) -> np.ndarray:
    low, high = band
    if not 0 < low < high:
        raise ShapingError(f"band {band} must be two increasing positive frequencies")
    count = max(2, int(round(math.log10(high / low) * per_decade)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(density, frequency: np.ndarray) -> float:
    """Integral of a sampled one-sided density over the sampled band."""
    return float(np.trapezoid(density, frequency))


def flicker(noise: Noise, frequency: np.ndarray) -> np.ndarray:
    """The series flicker density at the gate (V^2/Hz)."""
    return sum(density * (1e3 / frequency) ** slope for density, slope in noise.series_flicker)


def noise_densities(channel: Channel, frequency: np.ndarray) -> dict[str, np.ndarray]:
    """Output noise density (V^2/Hz) of each source."""
    noise = channel.noise
    gains = {name: np.abs(transfer.at(frequency)) ** 2 for name, transfer in transfers(channel).items()}
    parts = {"series_white": gains["series"] * noise.series_white}
    if noise.series_flicker:
        parts["series_flicker"] = gains["series"] * flicker(noise, frequency)
    if noise.parallel:
        parts["parallel"] = gains["input"] * noise.parallel
    if noise.shaper_amplifier:
        parts["shaper_amplifier"] = gains["shaper_amplifier"] * noise.shaper_amplifier
    if noise.resistors:
        parts["rf"] = gains["input"] * noise.kt4 / channel.csa.rf
        parts["r2"] = gains["r2"] * noise.kt4 * channel.shaper.r2
        parts["r_int"] = gains["r_int"] * noise.kt4 / channel.shaper.r_int
    return parts


def enc(channel: Channel, band: tuple[float, float] = BAND) -> dict[str, float]:
    """ENC in electrons rms per source and in total, over `band`, against the peak gain at the same Cd."""
    frequency = frequencies(band)
    gain = gain_per_electron(channel)
    parts = {name: math.sqrt(integrate(density, frequency)) / gain
             for name, density in noise_densities(channel, frequency).items()}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def peak_frequency(channel: Channel, band: tuple[float, float] = BAND) -> tuple[float, float]:
    """Frequency of the largest series-noise gain, and the noise bandwidth (integral of the
    squared gain over its peak)."""
    frequency = frequencies(band)
    gain = np.abs(transfers(channel)["series"].at(frequency)) ** 2
    return float(frequency[np.argmax(gain)]), integrate(gain, frequency) / float(gain.max())


def noise_indices(channel: Channel, slopes=(1.0,), band: tuple[float, float] = BAND) -> dict:
    """ENC squared in electrons squared per unit density: `series_white` per V^2/Hz at the gate,
    `series_flicker` per V^2/Hz at 1 kHz for each slope, and `fixed` for the channel's own
    resistors, parallel source and shaper amplifier, with the pulse's FWHM."""
    frequency = frequencies(band)
    _, _, pulse = shape(channel)
    gain = pulse.peak / 20e-15 * ELECTRON
    series = np.abs(transfers(channel)["series"].at(frequency)) ** 2
    fixed = {name: density for name, density in noise_densities(channel, frequency).items()
             if name not in ("series_white", "series_flicker")}
    return {
        "series_white": integrate(series, frequency) / gain ** 2,
        "series_flicker": [integrate(series * (1e3 / frequency) ** slope, frequency) / gain ** 2 for slope in slopes],
        "fixed": sum(integrate(density, frequency) for density in fixed.values()) / gain ** 2,
        "fwhm": pulse.fwhm,
    }
