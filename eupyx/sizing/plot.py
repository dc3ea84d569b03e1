"""ENC of a sized design against M1's current and against its width."""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np

from .model import Design, Plan, SizingError, evaluate, total_current, violations


def _sweep(plan: Plan, designs: list[Design], tables):
    tt, worst, fits = [], [], []
    for design in designs:
        try:
            evaluation = evaluate(plan, design, tables)
        except SizingError:
            tt.append(np.nan)
            worst.append(np.nan)
            fits.append(False)
            continue
        tt.append(evaluation.enc["tt"]["total"])
        worst.append(evaluation.worst()[1])
        fits.append(not violations(plan, evaluation))
    return np.array(tt), np.array(worst), np.array(fits)


def plot(plan: Plan, design: Design, tables, path: Path, currents, fingers) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2), sharey=True)
    sweeps = (
        ("M1 current (uA)", [value * 1e6 for value in currents],
         [replace(design, input_current=value) for value in currents], design.input_current * 1e6),
        ("M1 width (um)", [count * plan.input_finger_width * 1e6 for count in fingers],
         [replace(design, input_fingers=count) for count in fingers], design.input_width(plan) * 1e6),
    )
    for axis, (label, xs, designs, chosen) in zip(axes, sweeps):
        tt, worst, fits = _sweep(plan, designs, tables)
        xs = np.array(xs)
        axis.plot(xs, tt, color="C0", label="tt")
        axis.plot(xs, worst, color="C3", label="worst locked corner")
        axis.plot(xs[~fits], worst[~fits], "o", markerfacecolor="none", color="C3",
                  label="breaks a constraint")
        axis.axvline(chosen, color="grey", linestyle=":", label="sized")
        axis.set_xlabel(label)
        axis.grid(True, alpha=0.3)
    limit = plan.current_limit - total_current(plan, 0.0)
    axes[0].axvline(limit * 1e6, color="black", linestyle="--", label="current budget")
    axes[0].set_ylabel("ENC at 10 pF (e rms)")
    axes[0].legend(fontsize="x-small")
    axes[0].set_title(f"{plan.kit}: other values as sized", loc="left", fontsize="medium")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path
