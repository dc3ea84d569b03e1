"""The shaper bench on the schematic at tt: its R_int noise against a hand calculation of kT/C3."""

import math
import re
from pathlib import Path

import pytest

from eupyx import command_bench, ngspice, spice
from eupyx.kits import load
from frontend.shaper import shaper

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
KIT = load("sky130")
BAND = (1e3, 100e6)


def device(name):
    return {item.name: item for item in shaper(KIT).devices}[name]


@pytest.fixture(scope="module")
def breakdown(tmp_path_factory):
    """The bench's deck with a per-device summary of its noise, run once."""
    folder = tmp_path_factory.mktemp("shaper_bench")
    header = folder / "header.spice"
    header.write_text(ngspice.header(KIT, "tt", 27, 1.8))
    netlist = folder / "shaper.spice"
    netlist.write_text(spice.netlist(shaper(KIT), KIT, "frontend/shaper.py"))
    deck = command_bench.compose(ROOT / "benches" / "shaper.sp", header, netlist, folder)
    deck, count = re.subn(r"(?m)^noise v\(out\) vin dec 20 1k 100meg$", "noise v(out) vin dec 20 1k 100meg 1\nprint all",
                          deck)
    assert count == 1
    ngspice.run(deck, folder / "run", [])
    return (folder / "run" / "run.log").read_text()


def part(log, resistor):
    """Integrated output noise of one resistor's body, in V rms."""
    found = re.findall(rf"(?m)^onoise_total_r\.xdut\.x{resistor}\.\S*rbody\S* = (\S+)$", log)
    found = [value for value in found if value]
    assert found, f"no noise of {resistor} in the summary"
    return float(found[0])


def test_r_int_gives_about_kt_over_c3_at_code_1(breakdown):
    c3 = sum(KIT.mim_capacitance(device(name).width, device(name).length) for name in ("C3", "C3trim0", "C3trim1"))
    r_int = sum(KIT.xhigh_po_resistance(device(name).length) for name in ("R330", "R120"))
    tau = r_int * c3
    kt = BOLTZMANN * 300.15
    # R_int's current noise into its own feedback impedance, over the bench's band
    share = 2 / math.pi * (math.atan(2 * math.pi * BAND[1] * tau) - math.atan(2 * math.pi * BAND[0] * tau))
    hand = math.sqrt(kt / c3 * share)
    simulated = math.hypot(part(breakdown, "r330"), part(breakdown, "r120"))
    assert simulated == pytest.approx(hand, rel=0.10)


def test_the_switched_out_segment_carries_no_current_noise(breakdown):
    # R750 is shorted at code 1, so its noise must be far under the others'
    assert part(breakdown, "r750") < 0.05 * part(breakdown, "r330")
