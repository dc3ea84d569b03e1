"""The phase comparators' outputs at the extremes of process, supply and temperature: at full
logic levels into the latches, with the timers charged (pd low) and in power-down."""

from pathlib import Path

import pytest

from eupyx import ngspice
from tests.cases.sky130_models import header

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = {"timer1": "timer1_up", "timer2": "set2"}
EXTREMES = [(process, temp, vdd, passives)
            for process, passives in (("ss", "high"), ("ff", "low")) for temp in (-40, 85) for vdd in (1.62, 1.98)]


def levels(tmp_path, process, temp, vdd, passives):
    head = header(process, temp, vdd, passives) + [f".include {ROOT / 'views/sky130/afe.spice'}"]
    deck = ngspice.with_header(ROOT / "benches" / "supply.sp", "\n".join(head) + "\n")
    active = "\n".join(f"let {timer}_active = v(xdut.xbias.{net})\nlet {timer}_floor = v(xdut.xbias.cmp{timer[-1]}_first)"
                       for timer, net in OUTPUTS.items())
    down = "\n".join(f"let {timer}_down = v(xdut.xbias.{net})" for timer, net in OUTPUTS.items())
    deck = deck.replace("print idd_ua baseline_v", f"{active}\nprint " + " ".join(
        f"{timer}_active {timer}_floor" for timer in OUTPUTS))
    deck = deck.replace("print ipd_na", f"{down}\nprint " + " ".join(f"{timer}_down" for timer in OUTPUTS))
    names = [f"{timer}_{state}" for timer in OUTPUTS for state in ("active", "floor", "down")]
    return ngspice.run(deck, tmp_path / f"{process}_{temp}_{vdd}", names)


@pytest.mark.parametrize("process, temp, vdd, passives", EXTREMES)
def test_each_phase_comparator_gives_its_latch_full_levels(tmp_path, process, temp, vdd, passives):
    found = levels(tmp_path, process, temp, vdd, passives)
    print(f"{process} {temp} C {vdd} V: " + ", ".join(f"{name} {value:.3f} V" for name, value in found.items()))
    for timer in OUTPUTS:
        # the first stage stops one Vgs under vref_div, far from the rails
        assert 0.3 < found[f"{timer}_floor"] < 0.5 * vdd
        assert found[f"{timer}_active"] > 0.95 * vdd
        assert found[f"{timer}_down"] < 0.05 * vdd
