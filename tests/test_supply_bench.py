"""The supply bench's figures, on a stand-in afe whose currents are known."""

from pathlib import Path

import pytest

from eupyx import ngspice
from tests.cases.wake_standin import INNER

ROOT = Path(__file__).resolve().parents[1]


def supply(tmp_path, active="250u", down="40n", baseline=1.25, cell=True):
    text = "* stand-in afe\n" + INNER + f""".subckt afe in out pd tau0 tau1 trim0 trim1 trim2 vdd vss
Xshaper vss standin_shaper
Xbias vss standin_bias
Bload vdd vss I = v(pd) > 0.9 ? {down} : {active}
Vout out vss {baseline}
Rin in vss 1g
.ends afe
"""
    (tmp_path / "afe.spice").write_text(text)
    head = ".temp 27\n.param vdd=1.8\n" + (f".include {tmp_path / 'afe.spice'}\n" if cell else "")
    deck = ngspice.with_header(ROOT / "benches" / "supply.sp", head)
    return ngspice.run(deck, tmp_path / "run", ["idd_ua", "ipd_na", "baseline_v"])


def test_currents_and_baseline_are_read_with_pd_low_and_high(tmp_path):
    figures = supply(tmp_path)
    assert figures["idd_ua"] == pytest.approx(250, rel=1e-3)
    assert figures["ipd_na"] == pytest.approx(40, rel=1e-3)
    assert figures["baseline_v"] == pytest.approx(1.25, abs=1e-6)


def test_the_two_states_are_not_swapped(tmp_path):
    figures = supply(tmp_path, active="10u", down="300n")
    assert figures["idd_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ipd_na"] == pytest.approx(300, rel=1e-3)


def test_a_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        supply(tmp_path, cell=False)
