"""td and ti of the shaper at every integrator code and trim code, from its network devices
simulated alone at tt (typical resistors and capacitors, 27 C)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eupyx.kits import load  # noqa: E402
from eupyx import ngspice  # noqa: E402
from eupyx.sizing.shaper_agreement import network_deck  # noqa: E402
from frontend.shaper import TRIM_BITS, shaper  # noqa: E402

kit = load("sky130")
cell = {device.name: device for device in shaper(kit).devices}
names = ["C2", "C3", "R2", "R750", "R330", "R120"] + [f"C{side}trim{bit}" for side in (2, 3) for bit in range(TRIM_BITS)]
sizes = {}
for name in names:
    device = cell[name]
    sizes[name.lower()] = ((device.width * 1e6, device.length * 1e6) if name.startswith("C") else (device.length * 1e6,))
folder = ROOT / "build" / "studies" / "shaper" / "constants"
measured = ngspice.run(network_deck(kit, "tt", sizes), folder, [f"{name[0]}_{name}" for name in sizes])


def value(name):
    return measured[f"{name[0].lower()}_{name.lower()}"]


def bank(side, trim):
    return value(f"C{side}") + sum(value(f"C{side}trim{bit}") for bit in range(TRIM_BITS) if trim >> bit & 1)


segments = {0: ("R120",), 1: ("R330", "R120"), 2: ("R750", "R120"), 3: ("R750", "R330", "R120")}
print("Integrator codes at trim 3: R_int, ti = R_int C3, td = R2 C2")
for code, parts in segments.items():
    r_int = sum(value(name) for name in parts)
    print(f"code {code}  R_int {r_int / 1e3:7.1f} kOhm  ti {r_int * bank(3, 3) * 1e9:6.1f} ns  "
          f"td {value('R2') * bank(2, 3) * 1e9:5.1f} ns")
print("Trim codes at integrator code 1")
for trim in range(2 ** TRIM_BITS):
    r_int = value("R330") + value("R120")
    print(f"trim {trim}  C2 {bank(2, trim) * 1e12:5.3f} pF  C3 {bank(3, trim) * 1e12:5.3f} pF  "
          f"td {value('R2') * bank(2, trim) * 1e9:5.1f} ns  ti {r_int * bank(3, trim) * 1e9:6.1f} ns")
