"""The extracted shaper's gain, FWHM and noise against the equations and the sizing model."""

from __future__ import annotations

import csv
import math
import os
import re
from pathlib import Path

from .. import ngspice, shaping
from ..kits import load
from .model import SizingError

# the locked corners' resistors and capacitors; the MOS corner does not move them
PASSIVES = {"tt": ("tt", 27.0), "ss_hot": ("hh", 85.0), "ff_cold": ("ll", -40.0)}
# the bench's test step and the ideal CSA behind it
CHARGE = 20e-15
STEP = 25e-3
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35"
# code 1 and trim 3: the base and the first two trim units of each bank, R330 and R120
NETWORK = {"c2": ("C2", "C2trim0", "C2trim1"), "c3": ("C3", "C3trim0", "C3trim1"), "r2": ("R2",),
           "r_int": ("R330", "R120")}


def layout_rows(path: Path, names: tuple[str, ...]) -> dict[tuple[str, str], float]:
    """signoff's figures of the extracted layout by row and corner, from its values.csv."""
    if not path.is_file():
        raise SizingError(f"{path} is missing; run signoff run first")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in names and row.get("netlist") == "layout":
                try:
                    found[(row["row"], row["where"])] = float(row["value"])
                except (TypeError, ValueError):
                    raise SizingError(f"{path}: unreadable value in {row}") from None
    return found


def extracted_sizes(netlist: Path) -> dict[str, list[tuple[float, ...]]]:
    """The MIMs' (W, L) and the xhigh_po resistors' (L,) of an extracted netlist, in um."""
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing")
    sizes: dict[str, list[tuple[float, ...]]] = {MIM: [], XHIGH_PO: []}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        for model in sizes:
            if model in fields:
                values = dict(re.findall(r"(?i)\b([wl])=([0-9.eE+-]+)", line))
                values = {key.lower(): float(value) for key, value in values.items()}
                wanted = ("w", "l") if model == MIM else ("l",)
                if any(key not in values for key in wanted):
                    raise SizingError(f"{netlist}: no {' and '.join(wanted)} in {line.strip()!r}")
                sizes[model].append(tuple(values[key] for key in wanted))
    return sizes


def _matching(found: list[tuple[float, ...]], wanted: tuple[float, ...], name: str, netlist: Path) -> tuple:
    for size in found:
        if all(math.isclose(have, want, rel_tol=0.01) for have, want in zip(size, wanted)):
            return size
    raise SizingError(f"{netlist} has no device of {name}'s size {wanted}")


def network_deck(kit, corner: str, sizes: dict[str, tuple]) -> str:
    """Each network device alone at the corner's passives: R from a 1 V DC current, C at 100 kHz."""
    process, temperature = PASSIVES[corner]
    lines = [f"* the shaper's network devices alone at {corner}",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temperature:g}"]
    for name, size in sizes.items():
        if len(size) == 2:
            lines += [f"V{name} n{name} 0 dc 0 ac 1", f"X{name} n{name} 0 {MIM} W={size[0]:g} L={size[1]:g}"]
        else:
            lines += [f"V{name} n{name} 0 dc 1", f"X{name} n{name} 0 0 {XHIGH_PO} L={size[0]:g}"]
    lines += [".control", "op"]
    lines += [f"let r_{name} = 1 / abs(i(v{name}))" for name, size in sizes.items() if len(size) == 1]
    lines += [f"print {' '.join(f'r_{name}' for name, size in sizes.items() if len(size) == 1)}",
              "ac lin 1 100k 100k"]
    lines += [f"let c_{name} = abs(imag(i(v{name}))) / (2 * pi * 1e5)" for name, size in sizes.items() if len(size) == 2]
    lines += [f"print {' '.join(f'c_{name}' for name, size in sizes.items() if len(size) == 2)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def network_values(kit_name: str, netlist: Path, corner: str, folder: Path) -> dict[str, float]:
    """C2, C3, R2 and R_int at code 1 and trim 3, from the extracted netlist's sizes at the corner."""
    from frontend.shaper import shaper

    kit = load(kit_name)
    cell = {device.name: device for device in shaper(kit).devices}
    found = extracted_sizes(netlist)
    sizes = {}
    for parts in NETWORK.values():
        for name in parts:
            device = cell[name]
            if name.startswith("C"):
                wanted = (round(device.width * 1e6, 4), round(device.length * 1e6, 4))
                sizes[name] = _matching(found[MIM], wanted, name, netlist)
            else:
                sizes[name] = _matching(found[XHIGH_PO], (round(device.length * 1e6, 4),), name, netlist)
    sizes = {name.lower(): size for name, size in sizes.items()}
    names = [f"{name[0]}_{name}" for name in sizes]
    measured = ngspice.run(network_deck(kit, corner, sizes), folder, names)
    return {quantity: sum(measured[f"{name[0].lower()}_{name.lower()}"] for name in parts)
            for quantity, parts in NETWORK.items()}


def loop_netlist(source: Path, folder: Path) -> Path:
    """The schematic shaper with its amplifier's inverting input, the gates of Mminus, on a port
    y apart from the virtual ground vg; a gate is a high impedance, so a voltage injected
    between them opens the loop."""
    text = source.read_text()
    head = re.search(r"(?m)^\.subckt shaper in out (.*)$", text)
    if head is None:
        raise SizingError(f"{source} holds no shaper subcircuit")
    text = text.replace(head.group(0), f".subckt shaper_loop in out y vg {head.group(1)}")
    text = re.sub(r"(?m)^\.ends shaper$", ".ends shaper_loop", text)
    text, count = re.subn(r"(?m)^(XMminus_\d+ fold_minus) vg ", r"\1 y ", text)
    if count == 0:
        raise SizingError(f"{source}: the amplifier's inverting input was not found")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "shaper_loop.spice"
    path.write_text(text)
    return path


UGF_DECK = """* the shaper amplifier's gain with its load, at code 1 and trim 3
Vdd vdd 0 {vdd}
Vref vref 0 1.25
Ibias vdd ibias 2u
Vrst rst 0 0
Vtau0 tau0 0 {vdd}
Vtau1 tau1 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 0
Vin in 0 0.8
Xdut in out y vg vref ibias rst tau0 tau1 trim0 trim1 trim2 vdd 0 shaper_loop
Vinj y vg dc 0 ac 1
Cload out 0 2p
.control
ac dec 40 10k 1g
let amp = db(v(out) / v(y))
meas ac ugf_hz when amp=0 fall=1
.endc
.end
"""


def unity_gain(kit_name: str, corner: str, supply: float, source: Path, folder: Path) -> float:
    """Where the amplifier's gain, loaded by 2 pF and the feedback network, falls to one."""
    kit = load(kit_name)
    process, temperature = kit.CORNERS[corner]
    head = ngspice.header(kit, process, temperature, supply, [loop_netlist(source, folder)])
    title, _, rest = UGF_DECK.partition("\n")
    return ngspice.run(f"{title}\n{head}{rest}", folder, ["ugf_hz"], ngspice.init_lines(kit))["ugf_hz"]


def predicted_pulse(values: dict[str, float], ugf: float, cf: float, tf: float) -> tuple[float, float]:
    """Gain (peak over step) and FWHM in ns of the equations for the bench's step."""
    channel = shaping.Channel(
        csa=shaping.Csa(cf=cf, rf=tf / cf, gain=1e9),
        shaper=shaping.Shaper(c2=values["c2"], r2=values["r2"], c3=values["c3"], r_int=values["r_int"],
                              unity_gain=ugf),
        noise=shaping.Noise(series_white=0.0, resistors=False),
    )
    _, _, pulse = shaping.shape(channel, charge=-CHARGE)
    return pulse.peak / (CHARGE / cf), pulse.fwhm * 1e9


PARTS = ("shaper_amplifier", "r2", "r_int")


def figures(kit_name: str, record: dict, plan, values: Path, out: Path, run: str, corners, figure) -> list:
    """The extracted shaper's gain and FWHM against the equations fed with its network and its
    amplifier's unity-gain frequency, and its noise against the sizing model's shaper parts."""
    from .agreement import cell_netlist, corner_of

    rows = layout_rows(values, ("shaper_gain", "shaper_fwhm", "shaper_enc"))
    netlist = values.parent.parent / "netlists" / "shaper.spice"
    shaping_record = record["shaping"]
    cf, tf = shaping_record["cf_pf"] * 1e-12, shaping_record["tf_us"] * 1e-6
    found = []
    for name in corners:
        for row in ("shaper_gain", "shaper_fwhm", "shaper_enc"):
            if (row, name) not in rows:
                raise SizingError(f"{values} has no {row} at {name}")
        folder = out / kit_name / name / "shaper"
        network = network_values(kit_name, netlist, name, folder / "network")
        schematic = cell_netlist(kit_name, "shaper", folder)
        ugf = unity_gain(kit_name, name, corner_of(plan, name).supply, schematic, folder / "loop")
        gain, fwhm = predicted_pulse(network, ugf, cf, tf)
        parts = record["predicted"][name]["enc_parts_e"]
        model_enc = math.sqrt(sum(parts[part] ** 2 for part in PARTS))
        signoff = f"signoff run signoff/afe_{kit_name}.toml"
        found += [figure(kit_name, "shaper_gain", name, "extracted", gain, rows[("shaper_gain", name)], signoff),
                  figure(kit_name, "shaper_fwhm", name, "extracted", fwhm, rows[("shaper_fwhm", name)], signoff),
                  figure(kit_name, "shaper_enc", name, "extracted", model_enc, rows[("shaper_enc", name)], signoff)]
    return found
