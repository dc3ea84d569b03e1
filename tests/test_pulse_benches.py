"""The pulse, inl and psrr benches' figures, on a stand-in afe with a known output pulse."""

from pathlib import Path

import numpy as np
import pytest

from eupyx import ngspice
from tests.cases.pulse_standin import standin

ROOT = Path(__file__).resolve().parents[1]
# 20 fC through 1 pF onto 11 pF moves in by 1.818 mV; 2.2 V/V of it gives 0.2 mV/fC
GAIN = 2.2


def bench(tmp_path, name, names, cell=True, **values):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "afe.spice").write_text(standin(**values))
    head = ".temp 27\n.param vdd=1.8\n" + (f".include {tmp_path / 'afe.spice'}\n" if cell else "")
    deck = ngspice.with_header(ROOT / "benches" / f"{name}.sp", head)
    return ngspice.run(deck, tmp_path / "run", names)


@pytest.mark.parametrize("rise", [120e-9, 450e-9])
def test_the_pulse_reads_its_gain_and_width(tmp_path, rise):
    figures = bench(tmp_path, "pulse", ["gain_mv_fc", "fwhm_ns"], gain=GAIN, rise=rise)
    assert figures["gain_mv_fc"] == pytest.approx(0.2, rel=0.005)
    assert figures["fwhm_ns"] == pytest.approx(rise * 1e9, rel=0.01)


def test_a_wider_pulse_reads_wider_and_a_larger_gain_larger(tmp_path):
    narrow = bench(tmp_path / "narrow", "pulse", ["gain_mv_fc", "fwhm_ns"], gain=GAIN, rise=200e-9)
    wide = bench(tmp_path / "wide", "pulse", ["gain_mv_fc", "fwhm_ns"], gain=2 * GAIN, rise=400e-9)
    assert wide["fwhm_ns"] == pytest.approx(2 * narrow["fwhm_ns"], rel=0.01)
    assert wide["gain_mv_fc"] == pytest.approx(2 * narrow["gain_mv_fc"], rel=0.01)


def test_a_missing_pulse_gives_no_figures(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "pulse", ["gain_mv_fc", "fwhm_ns"], gain=0.0)


def test_a_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "pulse", ["gain_mv_fc"], cell=False, gain=GAIN)


def test_a_straight_response_has_no_inl(tmp_path):
    assert bench(tmp_path, "inl", ["inl_pct"], gain=GAIN)["inl_pct"] < 0.05


def test_a_bent_response_reads_the_least_squares_residual(tmp_path):
    # numpy's least-squares line through the same ten peaks, as a second calculation
    bend = 50.0
    charge = np.arange(1, 11) * 10e-15
    step = charge / 11e-12
    peak = GAIN * step + bend * step * step
    slope, offset = np.polyfit(charge, peak, 1)
    expected = np.max(np.abs(peak - (offset + slope * charge))) / (offset + slope * 100e-15) * 100
    figures = bench(tmp_path, "inl", ["inl_pct"], gain=GAIN, bend=bend)
    assert expected == pytest.approx(2.10, abs=0.01)
    assert figures["inl_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("ripple, decibels", [(0.01, 40.0), (0.1, 20.0)])
def test_supply_ripple_reads_as_rejection(tmp_path, ripple, decibels):
    assert bench(tmp_path, "psrr", ["psrr_db"], gain=GAIN, ripple=ripple)["psrr_db"] == pytest.approx(decibels, abs=0.01)
