"""Per-device noise of the afe schematic from ngspice's .noise summary, in electrons, by group.

usage: python studies/noise/breakdown.py HEADER NETLIST FOLDER
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from eupyx.command_bench import compose  # noqa: E402

ELECTRON = 1.602176634e-19

# first match wins; a device is named as cell.device, fingers and the x prefix dropped
GROUPS = [
    ("bias: vref, its strings and filter", r"bias\.(rv|rf|mvrefcap|sfast|svref|sdiv)"),
    ("bias: reference core and start-up", r"bias\.(mr[12c]|mp[12]|rref|msup|msoff|mskick|mswake|mref)"),
    ("bias: csa current source", r"bias\.mpcsa"),
    ("bias: shaper current source", r"bias\.mpshaper"),
    ("bias: boost, logic and timers", r"bias\."),
    ("csa: filters (resistors, capacitors, bypass gates)", r"csa\.(rfilter|mfilter|sfilter)"),
    ("csa: follower and its sink", r"csa\.(mfollower|mfsink|sfollower)"),
    ("csa: PMOS cascode", r"csa\.mpcascode"),
    ("csa: NMOS cascode", r"csa\.mcascode"),
    ("csa: bias generators (mirror diode, replicas, diodes)",
     r"csa\.(mbias|mbp|mcp|mbpdiode|mbnsource|mreplica|mcnsource|mcndiode|rcn|rreplica)"),
    ("csa: M1", r"csa\.input\."),
    ("csa: sink and degeneration", r"csa\.(msink|rdeg)"),
    ("csa: load", r"csa\.mload"),
    ("csa: Rf", r"csa\.feedback\."),
    ("csa: reset and logic", r"csa\."),
    ("shaper: R2 and R_int", r"shaper\.(r2|r750|r330|r120|rtrim)"),
    ("shaper: amplifier and switches", r"shaper\."),
]
# the groups that the bias lines' budget holds: every generator and its filter, vref and the core
BUDGET = [name for name, _ in GROUPS if name.startswith("bias:")] + [
    "csa: filters (resistors, capacitors, bypass gates)", "csa: bias generators (mirror diode, replicas, diodes)"]


class BreakdownError(RuntimeError):
    pass


def device(element: str) -> str:
    """cell.device for one element of the summary, e.g. total.m.xdut.xcsa.xmsink_12.msky130_fd_pr__nfet_01v8."""
    path = re.sub(r"^total(_r)?\.(m\.)?", "", element)
    parts = path.split(".")
    if len(parts) < 3 or parts[0] != "xdut":
        raise BreakdownError(f"no device of the afe in {element}")
    cell, name = parts[1].removeprefix("x"), parts[2].removeprefix("x")
    if cell == "csa" and name in ("input", "feedback"):
        return f"csa.{name}.{parts[3] if len(parts) > 3 else ''}"
    return f"{cell}.{re.sub(r'_[0-9]+$', '', name)}"


def per_device(totals: str) -> dict[str, float]:
    """Each device's output noise in volts, the quadrature sum of its elements' totals."""
    power: dict[str, float] = defaultdict(float)
    for line in totals.splitlines():
        if not line.strip() or line.startswith(("inoise_", "enc_e ")):
            continue
        match = re.match(r"^onoise_(\S+)\s+=\s+(\S+)$", line.strip())
        if not match:
            raise BreakdownError(f"unparsed line in the noise summary: {line.strip()}")
        element, value = match.groups()
        # a device's total comes once per element; its parts (id, 1overf, thermal) are left out
        if element == "total" or re.search(r"(\.(id|1overf|igs|igd|igb|rd|rs|rg|rbps|rbpd|rbpb|rbdb|rbsb)|_thermal|_1overf)$",
                                           element):
            continue
        power[device(element)] += float(value) ** 2
    if not power:
        raise BreakdownError("the noise summary names no device")
    return {name: math.sqrt(value) for name, value in power.items()}


def group(name: str) -> str:
    for label, pattern in GROUPS:
        if re.match(pattern, name):
            return label
    raise BreakdownError(f"{name} is in no group")


def grouped(devices: dict[str, float], volts_per_electron: float) -> dict[str, float]:
    """Each group's noise in electrons, in quadrature."""
    if volts_per_electron <= 0:
        raise BreakdownError(f"a gain of {volts_per_electron} V per electron")
    power: dict[str, float] = defaultdict(float)
    for name, volts in devices.items():
        power[group(name)] += (volts / volts_per_electron) ** 2
    return {label: math.sqrt(value) for label, value in power.items()}


def budget(groups: dict[str, float]) -> float:
    return math.sqrt(sum(groups.get(label, 0.0) ** 2 for label in BUDGET))


def deck(header: Path, netlist: Path, folder: Path) -> str:
    text = compose(root / "benches" / "noise.sp", header, netlist, folder)
    for old, new in (("noise v(out) vinj dec 20 1k 100meg\n", "noise v(out) vinj dec 20 1k 100meg 1\n"),
                     ("print enc_e\n", "print enc_e\nprint peak\nsetplot noise2\nprint all > totals.txt\n")):
        if text.count(old) != 1:
            raise BreakdownError(f"the noise bench has no single line '{old.strip()}'")
        text = text.replace(old, new)
    return text


def main() -> None:
    if len(sys.argv) != 4:
        sys.exit("usage: breakdown.py HEADER NETLIST FOLDER")
    header, netlist, folder = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(header, netlist, folder))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(run.stdout + run.stderr)
    found = {name: re.search(rf"^{name}\s+=\s+(\S+)", run.stdout, re.M) for name in ("enc_e", "peak")}
    if run.returncode or not all(found.values()) or not (folder / "totals.txt").is_file():
        raise BreakdownError(f"the noise run failed; see {folder / 'run.log'}")
    enc, peak = (float(found[name].group(1)) for name in ("enc_e", "peak"))
    volts_per_electron = peak / 20e-15 * ELECTRON
    groups = grouped(per_device((folder / "totals.txt").read_text()), volts_per_electron)
    print(f"enc_e = {enc:.1f}")
    print(f"quadrature sum of the groups = {math.sqrt(sum(v * v for v in groups.values())):.1f}")
    print(f"bias lines, vref and the reference core = {budget(groups):.1f}")
    for label, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{label:55s} {value:7.1f}")


if __name__ == "__main__":
    main()
