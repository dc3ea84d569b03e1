"""Charts of the shaper study: pulses at each code and the loop gain at code 0, from build/studies/shaper."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import numpy as np
from matplotlib import pyplot

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "shaper"
METADATA = {"Software": None, "Description": "written by make shaper-plots from make shaper-study"}


def columns(path: Path, count: int) -> np.ndarray:
    if not path.is_file():
        sys.exit(f"plot.py: {path} is missing; run make shaper-study first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        sys.exit(f"plot.py: {path} does not hold {count} wrdata columns")
    return data


def pulses(out: Path) -> Path:
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    for code in range(4):
        data = columns(BUILD / f"code{code}" / "pulse.txt", 1)
        time, value = data[:, 0], data[:, 1]
        base = np.interp(0.99e-6, time, value)
        axes.plot((time - 1e-6) * 1e9, (value - base) * 1e3, label=f"code {code}")
    axes.set_xlim(-100, 2500)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("out from its baseline (mV)")
    axes.set_title("shaper at tt, 25 mV step decaying with 2 us, trim 3", loc="left", fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    path = out / "shaper_pulses.png"
    figure.savefig(path, dpi=90, metadata=METADATA)
    pyplot.close(figure)
    return path


def loop(out: Path) -> Path:
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"):
        data = columns(BUILD / f"loop_{corner}_code0_trim0" / "loop.txt", 2)
        magnitude.semilogx(data[:, 0], data[:, 1], label=corner)
        phase.semilogx(data[:, 0], data[:, 3], label=corner)
    magnitude.axhline(0, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase margin at f (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("shaper loop gain at code 0, trim 0", loc="left", fontsize="medium")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize="small")
    figure.tight_layout()
    path = out / "shaper_loop.png"
    figure.savefig(path, dpi=90, metadata=METADATA)
    pyplot.close(figure)
    return path


if __name__ == "__main__":
    folder = ROOT / "doc" / "figures"
    for written in (pulses(folder), loop(folder)):
        print(f"wrote {written}")
