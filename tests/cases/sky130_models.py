"""The sky130 models as signoff reads them, for tests that run the kit's devices in ngspice."""

import os
from pathlib import Path

CONTINUOUS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/continuous"


def header(process: str, temp: float, vdd: float, passives: str) -> list[str]:
    """Include lines for a process, passives (typical, low or high), temperature and vdd."""
    resistor = "nom" if passives == "typical" else passives
    rescap = f"res_{passives}__cap_{passives}"
    combined = CONTINUOUS.parent
    head = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    head += [f".include {CONTINUOUS}/parameters_fet_{process}.spice",
             f".include {CONTINUOUS}/parameters_res_{resistor}.spice",
             f".include {CONTINUOUS}/parameters_cap_{resistor}.spice"]
    head += [f".include {CONTINUOUS}/models_{part}.spice"
             for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    head += [f".include {combined}/corners/{process}.spice", f".include {combined}/corners/{process}/specialized_cells.spice",
             f".include {combined}/rescap/{rescap}.spice", f".include {combined}/rescap/{rescap}__lin.spice",
             f".temp {temp}", f".param vdd={vdd}"]
    return head
