"""The csa bench's gain and decay against 1/Cf and Rf Cf, at tt on the schematic."""

from pathlib import Path

import pytest

from eupyx import ngspice
from eupyx.kits import load
from frontend.csa import BIAS_CURRENT, csa
from frontend.csa_feedback import csa_feedback

ROOT = Path(__file__).resolve().parents[1]
KIT = load("sky130")


@pytest.fixture(scope="module")
def bench(cell_views, tmp_path_factory):
    netlists = [cell_views("csa") / "spice" / "csa.spice"]
    head = ngspice.header(KIT, includes=netlists)
    deck = ngspice.with_header(ROOT / "benches" / "csa.sp", head)
    return ngspice.run(deck, tmp_path_factory.mktemp("csa"), ["gain_mv_fc", "decay_us"])


@pytest.fixture(scope="module")
def feedback():
    cell = csa_feedback(KIT)
    cf = next(device for device in cell.devices if device.name == "Cf")
    rf = next(device for device in cell.devices if device.name == "Rf")
    return KIT.mim_capacitance(cf.width, cf.length), KIT.xhigh_po_resistance(rf.length)


def test_gain_is_one_over_cf(bench, feedback):
    # the step falls about 3.5 % short of 1/Cf, from its decay during the CSA's 30 ns rise and
    # from the finite loop gain
    capacitance, _ = feedback
    hand = 1e-15 / capacitance * 1e3
    assert hand == pytest.approx(1.25, rel=0.01)
    assert bench["gain_mv_fc"] == pytest.approx(hand, rel=0.05)
    assert bench["gain_mv_fc"] < hand


def test_decay_is_rf_cf(bench, feedback):
    capacitance, resistance = feedback
    hand = resistance * capacitance * 1e6
    assert hand == pytest.approx(2.0, rel=0.01)
    assert bench["decay_us"] == pytest.approx(hand, rel=0.02)


def test_bench_feeds_the_cell_its_bias_current():
    text = (ROOT / "benches" / "csa.sp").read_text()
    assert f"ibias={BIAS_CURRENT * 1e6:.3f}u" in text
    ports = [port.name for port in csa(KIT).ports]
    assert "Xdut in csa_out vdd vss ibias rst rst_fine pd vbp vbn vcn vcp csa" in text
    assert ports == ["in", "out", "vdd", "vss", "ibias", "rst", "rst_fine", "pd", "vbp", "vbn", "vcn", "vcp"]


def test_the_sink_splits_into_replica_units_of_the_record():
    from frontend import csa as module

    fingers, strip = module.units("sky130")
    assert (fingers, strip) == (128, pytest.approx(64 * 3143.0))
    assert module.replica_sources("sky130") == 3


def test_a_sink_that_does_not_split_is_refused(monkeypatch):
    from frontend import csa as module

    record = {"sink": {"width_um": 645.0, "resistance_ohm": 3143.0, "current_ua": 175.0}}
    monkeypatch.setattr(module, "record", lambda kit_name: record)
    with pytest.raises(ValueError, match="129 fingers"):
        module.units("sky130")
    record["sink"]["width_um"] = 640.0
    record["sink"]["current_ua"] = 140.0
    with pytest.raises(ValueError, match="not a whole number"):
        module.replica_sources("sky130")
