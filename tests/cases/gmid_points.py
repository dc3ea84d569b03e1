"""Second simulations of single gm/ID points, and small generated tables for the lookup."""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from eupyx.gmid.table import COLUMNS, NOISE_COLUMNS, WRITTEN_BY

SENSE = 1000.0


def op_deck(kit, model: str, sign: int, width: float, length: float, vds: float, current: float, start: float) -> str:
    """One device held at `current` by a gate servo that is open at every analysed frequency.

    The servo works on the signed current and starts near the gate voltage `start`, because from
    far away it can land on a false solution that gate leakage carries."""
    return f"""* second simulation of one gm/ID point
Vd d 0 {sign * vds:g}
Hsense sense 0 Vd {SENSE:g}
Bservo servo 0 V = {sign} * ({start:.6g} + 1e3 * ({current * SENSE:.9g} + {sign} * v(sense)))
Rfilter servo base 1G
Cfilter base 0 1
Vgate gate base dc 0 ac 1
.nodeset v(servo)={sign * start:.6g} v(base)={sign * start:.6g} v(gate)={sign * start:.6g}
{kit.mos_line("x1", "d gate 0 0", model, width, length)}
.control
op
let id_a = abs(i(vd))
let vgs_v = abs(v(gate))
print id_a vgs_v
ac lin 1 1k 1k
let gm_s = abs(real(i(vd)))
print gm_s
ac lin 1 1meg 1meg
let cgg_f = -imag(i(vgate)) / (2 * pi * 1e6)
print cgg_f
.endc
.end
"""


def noise_deck(kit, model: str, sign: int, width: float, length: float, vds: float, vgs: float) -> str:
    """ngspice's own split of the drain noise into its sources, at 100 Hz, 1 kHz and 1 MHz."""
    lines = [
        "* second simulation of one noise point",
        f"Vd d 0 {sign * vds:g}",
        f"Hsense sense 0 Vd {SENSE:g}",
        f"Vgate gate 0 dc {sign * vgs:.9g} ac 1",
        kit.mos_line("x1", "d gate 0 0", model, width, length),
        ".control",
        "ac lin 1 1k 1k",
        "let gm_s = abs(real(i(vd)))",
        "print gm_s",
    ]
    for frequency in ("100", "1k", "1meg"):
        lines += [f"echo split at {frequency}", f"noise v(sense) vgate lin 1 {frequency} {frequency} 1", "print all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_split(output: str) -> dict[str, tuple[float, float]]:
    """Total and flicker drain noise current PSD (A^2/Hz) at each frequency of noise_deck."""
    result = {}
    for block in output.split("split at ")[1:]:
        frequency = block.split()[0]
        total = re.search(r"^onoise_spectrum = (\S+)", block, re.M)
        flicker = [float(value) for value in re.findall(r"^onoise\S*(?:1overf|flicker) = (\S+)", block, re.M)]
        if total is None or not flicker:
            raise ValueError(f"no noise split at {frequency}")
        result[frequency] = ((float(total.group(1)) / SENSE) ** 2, sum(value ** 2 for value in flicker) / SENSE ** 2)
    return result


# generated tables

def write_table(path: Path, rows, columns=COLUMNS, meta: str = "kit=sky130 device=pfet_01v8 corner=tt") -> Path:
    lines = [f"{WRITTEN_BY} (test case)", f"# {meta}", ",".join(columns)]
    lines += [",".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def humped_rows(descending: bool = False):
    """One length, VDS and VSB: gm/ID rises to 20 /V at 0.3 V, then falls; every value of 8 to
    20 /V is met once on each side of the peak."""
    vgs = np.round(np.arange(0.0, 1.0001, 0.05), 6)
    gm_id = np.where(vgs <= 0.3, 8 + 40 * vgs, 20 - 16 * (vgs - 0.3))
    log_current = np.cumsum(np.concatenate([[0.0], 0.5 * (gm_id[1:] + gm_id[:-1]) * 0.05]))
    id_w = 1e-3 * np.exp(log_current)
    rows = []
    for index, voltage in enumerate(vgs):
        gm_w = gm_id[index] * id_w[index]
        rows.append([1e-6, 0.0, 0.6, voltage, id_w[index], gm_w, gm_w / 50, gm_w / 5,
                     1e-9, 8e-10, 1e-10, 0.4, 0.1, gm_w / (2 * np.pi * 1e-9)])
    return rows[::-1] if descending else rows


def grid_rows(lengths=(1e-6, 2e-6), vdss=(0.3, 0.6)):
    """Each length, two VSB and each VDS, with the humped curve scaled by length."""
    rows = []
    base = humped_rows()
    for length in lengths:
        for vsb in (0.0, 0.3):
            for vds in vdss:
                for row in base:
                    scaled = list(row)
                    scaled[0], scaled[1], scaled[2] = length, vsb, vds
                    for column in (4, 5, 6, 7):
                        scaled[column] *= 1e-6 / length
                    scaled[13] *= (1e-6 / length) ** 2
                    rows.append(scaled)
    return rows


def noise_rows(lengths=(1e-6, 2e-6)):
    rows = []
    for length in lengths:
        for gm_id, gamma in ((10.0, 0.8), (15.0, 0.7), (19.0, 0.6)):
            rows.append([length, gm_id, 0.5, 1.0, gm_id, gamma, 1e-19 * 1e-6 / length, 1.0])
    return rows


NOISE = NOISE_COLUMNS


# midpoint records

def midpoint_row(device="pfet_01v8", low=1e-6, high=2e-6, inversion="moderate", misses=None, corner="tt",
                 check="length", vds=0.75):
    """One record line whose lookup misses the simulation by the given fractions (default none)."""
    misses = misses or {}
    simulated = {"id_w": 2.0, "gm_id": 12.0, "cgg_w": 1e-9, "gm_gds": 40.0}
    fields = [device, corner, check, f"{vds:g}", f"{low:.6g}", f"{high:.6g}", f"{np.sqrt(low * high):.6g}",
              inversion, "12", "0.5"]
    for figure, value in simulated.items():
        fields += [f"{value * (1 + misses.get(figure, 0.0)):.9g}", f"{value:.9g}"]
    return ",".join(fields)


def record_rows(lengths, corner="tt", device="pfet_01v8", misses=None):
    """Every probe of sky130's checks for one device and corner; `misses` maps (check VDS, low length,
    inversion) to the misses of that probe."""
    from eupyx.gmid.midpoint import INVERSIONS

    misses = misses or {}
    rows = []
    for check, vds in (("length", 0.75), ("length", 1.65), ("edge", 0.2), ("edge", 0.45)):
        for low, high in zip(lengths[:-1], lengths[1:]):
            for inversion in INVERSIONS:
                rows.append(midpoint_row(device, low, high, inversion, misses.get((vds, low, inversion)), corner,
                                         check, vds))
    return rows


def write_midpoint(path: Path, rows) -> Path:
    from eupyx.gmid.midpoint import RECORD_COLUMNS

    lines = [f"{WRITTEN_BY} (test case)", "# kit=sky130 check_vds=0.75,1.65 edge_vds=0.2,0.45 vsb=0",
             ",".join(RECORD_COLUMNS), *rows]
    path.write_text("\n".join(lines) + "\n")
    return path
