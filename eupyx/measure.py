"""Baseline, peak and FWHM of a sampled pulse."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# samples at or above half the peak, fewer of which leave the width to interpolation alone
MINIMUM_SAMPLES = 5


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    """A pulse's figures; `peak` is a magnitude from the baseline and the times are seconds."""

    baseline: float
    peak: float
    peak_time: float
    leading_half: float
    trailing_half: float

    @property
    def fwhm(self) -> float:
        return self.trailing_half - self.leading_half


def _checked(times, values) -> tuple[np.ndarray, np.ndarray]:
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.ndim != 1 or len(times) != len(values):
        raise MeasureError(f"times and values must be two columns of one length, not {times.shape} and {values.shape}")
    if len(times) < 3:
        raise MeasureError(f"waveform has {len(times)} samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("waveform times do not increase")
    return times, values


def _crossing(times, level, index, other) -> float:
    """Time where the line from sample `index` to sample `other` crosses `level`."""
    t0, t1 = times[index], times[other]
    v0, v1 = level[index], level[other]
    return float(t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0))


def measure(times, values, start: float, polarity: int) -> Pulse:
    """Measure a pulse injected at `start`; `polarity` is -1 for a pulse that falls from its
    baseline and +1 for one that rises. The baseline is the mean of the samples before `start`.
    The peak is the largest sample, so a smooth pulse needs about 20 samples over its peaking
    time for 1 % (a parabola through the top samples would overshoot on a sharp peak)."""
    if polarity not in (-1, 1):
        raise MeasureError(f"polarity must be -1 (falling) or +1 (rising), not {polarity!r}")
    times, values = _checked(times, values)
    before = times < start
    if before.sum() < 2:
        raise MeasureError(f"{before.sum()} samples before the injection at {start:g} s; the baseline needs 2")
    baseline = float(values[before].mean())
    after = np.flatnonzero(~before)
    if len(after) < 3:
        raise MeasureError("too few samples after the injection")
    excursion = polarity * (values - baseline)
    peak_index = int(after[np.argmax(excursion[after])])
    peak = float(excursion[peak_index])
    if not peak > 0:
        raise MeasureError("waveform never leaves its baseline in the given polarity")
    if peak_index == len(times) - 1:
        raise MeasureError("waveform ends at its peak; the pulse never returns below half")

    peak_time = float(times[peak_index])

    level = excursion / peak
    above = level >= 0.5
    trailing = peak_index
    while trailing < len(times) and above[trailing]:
        trailing += 1
    if trailing == len(times):
        raise MeasureError("the pulse never returns below half its peak")
    # the last baseline sample may bound the leading edge of a fast pulse
    leading = peak_index
    while leading >= after[0] - 1 and above[leading]:
        leading -= 1
    if leading < after[0] - 1:
        raise MeasureError("the pulse is above half its peak at the injection; the baseline is wrong")
    if trailing - leading - 1 < MINIMUM_SAMPLES:
        raise MeasureError(f"only {trailing - leading - 1} samples lie above half the peak; "
                           f"{MINIMUM_SAMPLES} are needed, so the waveform must be sampled more finely")
    return Pulse(
        baseline=baseline,
        peak=peak,
        peak_time=peak_time,
        leading_half=_crossing(times, level, leading, leading + 1),
        trailing_half=_crossing(times, level, trailing - 1, trailing),
    )


def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Two columns of numbers, time and value, as ngspice's wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: expected two finite numbers, got {line.strip()[:60]!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"waveform {path} is empty")
    data = np.array(rows)
    return data[:, 0], data[:, 1]
