"""A channel's pulse and ENC from our equations and from an ngspice model with ideal amplifiers."""

from __future__ import annotations

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import MeasureError, measure, read_waveform
from .shaping import ELECTRON, Channel, enc, flicker, shape

STEPS = 20000
# steps of baseline before the test charge's one-step ramp
DELAY_STEPS = 100
NOISE_POINTS_PER_DECADE = 100
# allowed deviation of ngspice from the equations, as a fraction
TOLERANCE = {"fwhm_ns": 0.01, "gain_mv_fc": 0.01, "enc_e": 0.02}
# per-source noise totals, by the resistor that carries the source in the deck
SOURCES = {"series_white": "rn", "rf": "rf", "r2": "r2", "r_int": "rint", "shaper_amplifier": "ramplifier"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    channel: Channel
    charge: float = -20e-15


def predict(case: Case) -> dict[str, float]:
    """FWHM, gain, peak time and ENC with its parts, from the equations."""
    _, _, pulse = shape(case.channel, case.charge)
    figures = {
        "fwhm_ns": pulse.fwhm * 1e9,
        "gain_mv_fc": pulse.peak / abs(case.charge) * 1e-12,
        "peak_ns": pulse.peak_time * 1e9,
        "trailing_ns": pulse.trailing_half * 1e9,
    }
    for name, value in enc(case.channel).items():
        figures["enc_e" if name == "total" else f"enc_{name}_e"] = value
    return figures


def _value(number: float) -> str:
    return f"{number:.6g}"


def injection_time(stop: float, steps: int = STEPS) -> float:
    """Middle of the test charge's ramp in a deck of `stop` seconds, where the equations' step sits."""
    return (DELAY_STEPS + 0.5) * stop / steps


def deck(channel: Channel, charge: float, stop: float, steps: int = STEPS) -> str:
    """The channel as an ngspice deck: voltage-controlled sources for the amplifiers, the
    series noise as the thermal noise of a resistor in front of the CSA's input."""
    csa, shaper, noise = channel.csa, channel.shaper, channel.noise
    step = stop / steps
    delay = DELAY_STEPS * step
    quiet = "" if noise.resistors else " noisy=0"
    lines = [
        "* ideal-amplifier model of a CSA and CR-RC shaper, written by eupyx study",
        f".temp {_value(noise.temperature)}",
        f"vstep src 0 dc 0 pwl(0 0 {_value(delay)} 0 {_value(delay + step)} {_value(charge / channel.cinj)}) ac 1",
        f"cinj src in {_value(channel.cinj)}",
        f"cd in 0 {_value(channel.cd)}",
    ]
    if channel.cextra:
        lines.append(f"cextra in 0 {_value(channel.cextra)}")
    lines.append(f"rn in gate {_value(noise.series_white / noise.kt4)}")
    if csa.output_resistance:
        lines += [f"ecsa drive 0 gate 0 {_value(-csa.gain)}", f"rcsa drive x {_value(csa.output_resistance)} noisy=0"]
    else:
        lines.append(f"ecsa x 0 gate 0 {_value(-csa.gain)}")
    lines += [
        f"cf x in {_value(csa.cf)}",
        f"edivider xd 0 x 0 {_value(csa.divider)}",
        f"rf xd in {_value(csa.rf)}{quiet}",
        f"ebuffer w 0 x 0 {_value(csa.buffer)}",
        f"c2 w m {_value(shaper.c2)}",
        f"r2 m g {_value(shaper.r2)}{quiet}",
    ]
    reference = "0"
    if noise.shaper_amplifier:
        reference = "va"
        lines.append(f"ramplifier va 0 {_value(noise.shaper_amplifier / noise.kt4)}")
    if shaper.unity_gain:
        # the single pole as an RC behind the gain, buffered
        pole = shaper.gain / (2 * math.pi * shaper.unity_gain)
        lines += [f"eshaper ua 0 {reference} g {_value(shaper.gain)}", "rpole ua ub 1k noisy=0",
                  f"cpole ub 0 {_value(pole / 1e3)}", "epole u 0 ub 0 1"]
    else:
        lines.append(f"eshaper u 0 {reference} g {_value(shaper.gain)}")
    if shaper.output_resistance:
        lines += [f"rshaper u y {_value(shaper.output_resistance)} noisy=0", f"c3 y g {_value(shaper.c3)}"]
    else:
        lines.append(f"c3 u g {_value(shaper.c3)}")
    lines += [
        f"eintegrator ud 0 u 0 {_value(shaper.divider)}",
        f"rint ud g {_value(shaper.r_int)}{quiet}",
        f"eout out 0 u 0 {_value(shaper.buffer)}",
        ".control",
        f"tran {_value(step)} {_value(stop)} 0 {_value(step)}",
        "linearize v(out)",
        "wrdata pulse.txt v(out)",
        f"noise v(out) vstep dec {NOISE_POINTS_PER_DECADE} 1k 100meg 1",
        "print onoise_total " + " ".join(f"onoise_total_{source}" for source in _sources(channel).values()),
        "setplot previous",
        "wrdata series.txt onoise_rn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _sources(channel: Channel) -> dict[str, str]:
    wanted = {"series_white"}
    if channel.noise.resistors:
        wanted |= {"rf", "r2", "r_int"}
    if channel.noise.shaper_amplifier:
        wanted.add("shaper_amplifier")
    return {part: source for part, source in SOURCES.items() if part in wanted}


def simulate(case: Case, folder: Path, stop: float) -> dict[str, float]:
    """FWHM, gain, peak time and ENC with its parts, from ngspice."""
    sources = _sources(case.channel)
    names = ["onoise_total"] + [f"onoise_total_{source}" for source in sources.values()]
    totals = ngspice.run(deck(case.channel, case.charge, stop), folder, names)
    times, values = read_waveform(folder / "pulse.txt")
    start = injection_time(stop)
    pulse = measure(times, values, start=start, polarity=-1 if case.charge < 0 else 1)
    gain = pulse.peak / abs(case.charge) * ELECTRON
    figures = {
        "fwhm_ns": pulse.fwhm * 1e9,
        "gain_mv_fc": pulse.peak / abs(case.charge) * 1e-12,
        "peak_ns": (pulse.peak_time - start) * 1e9,
    }
    white = 0.0
    for part, source in sources.items():
        figures[f"enc_{part}_e"] = totals[f"onoise_total_{source}"] / gain
        white += totals[f"onoise_total_{source}"] ** 2
    if not math.isclose(white, totals["onoise_total"] ** 2, rel_tol=1e-3):
        raise StudyError(f"{case.name}: the sources' noise does not add up to ngspice's total")
    noise = case.channel.noise
    total = white
    if noise.series_flicker:
        frequency, density = read_waveform(folder / "series.txt")
        gain_squared = density ** 2 / noise.series_white
        power = float(np.trapezoid(gain_squared * flicker(noise, frequency), frequency))
        figures["enc_series_flicker_e"] = math.sqrt(power) / gain
        total += power
    figures["enc_e"] = math.sqrt(total) / gain
    return figures


def compare(predicted: dict[str, float], simulated: dict[str, float],
            tolerance: dict[str, float] = TOLERANCE) -> list[str]:
    """The figures where ngspice strays from the equations by more than the tolerance."""
    faults = []
    for name, allowed in tolerance.items():
        if name not in predicted or name not in simulated:
            faults.append(f"{name}: missing from the {'equations' if name not in predicted else 'ngspice run'}")
            continue
        expected, found = predicted[name], simulated[name]
        if not (math.isfinite(expected) and math.isfinite(found)) or expected == 0:
            faults.append(f"{name}: {found!r} against {expected!r} cannot be compared")
            continue
        deviation = found / expected - 1
        if abs(deviation) > allowed:
            faults.append(f"{name}: ngspice {found:.4g} against {expected:.4g} from the equations "
                          f"({deviation * 100:+.2f} %, allowed {allowed * 100:g} %)")
    return faults


def run_case(case: Case, out: Path) -> tuple[dict[str, float], dict[str, float]]:
    predicted = predict(case)
    folder = out / case.name.replace("/", "_")
    try:
        simulated = simulate(case, folder, stop=2.5 * predicted["trailing_ns"] * 1e-9)
    except (ngspice.SimulationError, MeasureError) as error:
        raise StudyError(f"{case.name}: {error}") from None
    return predicted, simulated


def run_cases(cases: list[Case], out: Path, jobs: int) -> dict[str, tuple[dict[str, float], dict[str, float]]]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda case: run_case(case, out), cases))
    return {case.name: result for case, result in zip(cases, results)}


def ngspice_version() -> str:
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise StudyError("ngspice is not installed") from None
    for word in output.split():
        if word.startswith("ngspice-"):
            return word
    raise StudyError("ngspice --version printed no version")
