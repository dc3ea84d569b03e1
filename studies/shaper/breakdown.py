"""The shaper bench's noise at tt and at ss, 1.62 V, 85 C on the schematic, by device group,
in electrons of the ideal CSA's charge, with the noisy xhigh_po as signoff's bench has it."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eupyx import command_bench, ngspice, spice  # noqa: E402
from eupyx.kits import load  # noqa: E402
from frontend.shaper import shaper  # noqa: E402

ELECTRON = 1.602176634e-19
GROUPS = (
    ("R2", r"r2$"), ("R_int", r"r(120|330|750)$"), ("input pair", r"m(plus|minus)$"),
    ("folds", r"mfold(plus|minus)$"), ("tail", r"mtail$"), ("mirror and its resistors", r"(m|r)mirror(plus|minus)$"),
    ("cascodes", r"m[pn]casc(plus|minus)$"), ("bias lines and filters", r"(mbias|mpb|mcp|mcn|rcn|rfilter|mfilter)"),
    ("switches", r"^s"),
)
kit = load("sky130")
netlist_text = spice.netlist(shaper(kit), kit, "frontend/shaper.py")
for corner, process, temperature, supply in (("tt", "tt", 27, 1.8), ("ss_hot", "ss", 85, 1.62)):
    folder = ROOT / "build" / "studies" / "shaper" / f"breakdown_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.header(kit, process, temperature, supply))
    netlist = folder / "shaper.spice"
    netlist.write_text(netlist_text)
    deck = command_bench.compose(ROOT / "benches" / "shaper.sp", header, netlist, folder)
    deck, count = re.subn(r"(?m)^noise v\(out\) vin dec 20 1k 100meg$", "noise v(out) vin dec 20 1k 100meg 1\nprint all", deck)
    if count != 1:
        sys.exit("breakdown.py: the bench's noise line was not found")
    figures = ngspice.run(deck, folder / "run", ["gain", "enc_e"])
    per_electron = figures["gain"] * ELECTRON / 0.8e-12
    sums = {}
    log = (folder / "run" / "run.log").read_text()
    # one total line per MOS finger and per resistor body; the lines of each noise source are skipped
    for device, value in re.findall(r"(?m)^onoise_total[._][mr]\.xdut\.x([a-z0-9]+?)(?:_\d+)?\."
                                    r"(?:x0\.rrbody_2|msky130_fd_pr__[a-z0-9_]+?) = (\S+)$", log):
        sums[device] = sums.get(device, 0.0) + float(value) ** 2
    if not sums:
        sys.exit(f"breakdown.py: no per-device noise in {folder / 'run' / 'run.log'}")
    grouped = {}
    for device, power in sums.items():
        for group, pattern in GROUPS:
            if re.search(pattern, device):
                grouped[group] = grouped.get(group, 0.0) + power
                break
        else:
            grouped["other"] = grouped.get("other", 0.0) + power
    print(f"{corner}: enc_e {figures['enc_e']:.1f} e, gain {figures['gain']:.3f}")
    for group, power in sorted(grouped.items(), key=lambda item: -item[1]):
        print(f"  {group:26s} {math.sqrt(power) / per_electron:6.1f} e")
