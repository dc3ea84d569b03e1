"""Scheme B of the wake study: the afe with held filter capacitors and no boost.

usage: python studies/wake/held.py OUT.spice
"""

import dataclasses
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root))

from eupyx import spice  # noqa: E402
from eupyx.circuit import Cell, Instance, Mos, Switch  # noqa: E402
from eupyx.kits import load  # noqa: E402
from frontend import afe as afe_module  # noqa: E402
from frontend import bias as bias_module  # noqa: E402
from frontend import csa as csa_module  # noqa: E402
from frontend import shaper as shaper_module  # noqa: E402

# the bias cell's boost
BOOST_PREFIXES = ("MBpdiode", "MBpcascode", "MBpsink", "Sbpsink", "MBnref", "MBnboost", "MBib", "Sbib", "MBbp",
                  "Sbbp", "MBbn", "RBbn", "Sbbn", "MBcn", "RBcn", "Sbcn", "MBcp", "Sbcp", "MBshaper", "Sbsh")


def held_csa(kit) -> Cell:
    cell = csa_module.csa(kit)
    devices = []
    for device in cell.devices:
        if isinstance(device, Mos) and device.name.startswith("Mfilter"):
            # held while pd is high
            line = device.gate
            held = f"{line}_held"
            devices += [
                dataclasses.replace(device, gate=held),
                Switch(f"Siso{line}N", "nfet", line, held, "pdb", "vss", 2e-6, csa_module.SWITCH_LENGTH),
                Switch(f"Siso{line}P", "pfet", line, held, "pd", "vdd", 2e-6, csa_module.SWITCH_LENGTH),
            ]
        else:
            devices.append(device)
    return dataclasses.replace(cell, name="csa_held", devices=tuple(devices))


def unboosted_bias(kit) -> Cell:
    cell = bias_module.bias(kit)
    devices = []
    for device in cell.devices:
        if device.name.startswith(BOOST_PREFIXES):
            continue
        if device.name == "Spboostoff":
            # pboost at vdd, so the sequence runs on its timers alone
            device = dataclasses.replace(device, control="vss")
        devices.append(device)
    return dataclasses.replace(cell, name="bias_unboosted", devices=tuple(devices))


def held_afe(kit) -> Cell:
    cell = afe_module.afe(kit)
    swap = {"csa": held_csa(kit), "bias": unboosted_bias(kit), "shaper": shaper_module.shaper(kit)}
    devices = tuple(dataclasses.replace(d, cell=swap[d.name]) if isinstance(d, Instance) else d
                    for d in cell.devices)
    return dataclasses.replace(cell, devices=devices)


def area_um2(devices) -> float:
    total = 0.0
    for device in devices:
        fingers = getattr(device, "fingers", 1)
        total += device.width * device.length * fingers * 1e12
    return total


def main() -> None:
    if len(sys.argv) != 2:
        sys.exit("usage: held.py OUT.spice")
    kit = load("sky130")
    Path(sys.argv[1]).write_text(spice.netlist(held_afe(kit), kit, "studies/wake/held.py"))

    # gate and resistor body area, wiring aside
    boost = [d for d in bias_module.bias(kit).devices if d.name.startswith(BOOST_PREFIXES)]
    isolation = [d for d in held_csa(kit).devices if d.name.startswith("Siso")]
    print(f"boost left out: {len(boost)} devices, {area_um2(boost):.0f} um2")
    print(f"isolating switches added: {len(isolation)} devices, {area_um2(isolation):.1f} um2")


if __name__ == "__main__":
    main()
