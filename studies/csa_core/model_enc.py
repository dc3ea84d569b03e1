"""The sizing model's ENC for the study's noise deck: the core's devices from the sizing record at
tt, a loop of gain 1e4 whose rise matches the study's amplification crossover, an ideal CR-RC,
noisy Rf and noiseless shaper resistors."""

import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from eupyx.gmid.table import Tables  # noqa: E402
from eupyx.shaping import Noise, enc  # noqa: E402
from eupyx.sizing.agreement import design_of  # noqa: E402
from eupyx.sizing.model import channel, first_stage  # noqa: E402
from eupyx.sizing.record import read  # noqa: E402
from frontend.sizing import PLANS  # noqa: E402

crossover = float(sys.argv[1]) if len(sys.argv) > 1 else 7.9e6
plan = PLANS["sky130"]
design = design_of(read(Path(__file__).resolve().parents[2] / "frontend" / "sizing" / "sky130.toml", "sky130"))
corner = plan.corners[0]
stage, _ = first_stage(plan, design, corner, Tables("sky130"))
study = replace(plan, wiring=0.0, csa_rise=1 / (2 * math.pi * crossover), shaper_gain=1e6, shaper_unity_gain=0.0,
                shaper_amplifier=0.0)
noise = Noise(series_white=sum(stage.white.values()), series_flicker=tuple(stage.flicker.values()),
              temperature=corner.temperature)
parts = enc(channel(study, design.td, design.tf, corner, stage.m1.cgg, noise))
total = math.sqrt(sum(parts[name] ** 2 for name in ("series_white", "series_flicker", "rf")))
print(f"model at tt, 10 pF: series white {parts['series_white']:.0f} e, flicker {parts['series_flicker']:.0f} e, "
      f"Rf {parts['rf']:.0f} e, together {total:.0f} e")
