"""The pulse, inl, noise and psrr benches' figures, on a stand-in afe with a known output pulse."""

from pathlib import Path

import numpy as np
import pytest

from eupyx import ngspice
from eupyx.command_bench import with_parameters
from tests.cases.pulse_standin import standin

ROOT = Path(__file__).resolve().parents[1]
# 20 fC through 1 pF onto 11 pF moves in by 1.818 mV; 2.2 V/V of it gives 0.2 mV/fC
GAIN = 2.2
# the stand-in's pulse starts at the injection's end; its trailing half crossing is 1.5 rise later
START = 0.22e-6


def bench(tmp_path, name, names, cell=True, at=None, **values):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "afe.spice").write_text(standin(**values))
    head = ".temp 27\n.param vdd=1.8\n" + (f".include {tmp_path / 'afe.spice'}\n" if cell else "")
    deck = ngspice.with_header(ROOT / "benches" / f"{name}.sp", head)
    return ngspice.run(with_parameters(deck, at or {}), tmp_path / "run", names)


def window_end(code, share=0.6e-6):
    """The end of a pulse deck's window after the charge: share times (code + 2) from 0.2 us."""
    return 0.2e-6 + share * (code + 2)


def widest(code, share=0.6e-6):
    """The rise whose trailing half crossing is exactly at the end of the window."""
    return (window_end(code, share) - START) / 1.5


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


@pytest.mark.parametrize("code, rise", [(0, 120e-9), (3, 1200e-9)])
def test_each_code_reads_its_own_width(tmp_path, code, rise):
    figures = bench(tmp_path, "pulse", ["gain_mv_fc", "fwhm_ns"], at={"code": code}, gain=GAIN, rise=rise)
    assert figures["gain_mv_fc"] == pytest.approx(0.2, rel=0.005)
    assert figures["fwhm_ns"] == pytest.approx(rise * 1e9, rel=0.01)


@pytest.mark.parametrize("code", [0, 1, 3])
def test_a_pulse_back_below_half_just_inside_the_window_reads(tmp_path, code):
    rise = 0.97 * widest(code)
    figures = bench(tmp_path, "pulse", ["fwhm_ns"], at={"code": code}, gain=GAIN, rise=rise)
    assert figures["fwhm_ns"] == pytest.approx(rise * 1e9, rel=0.01)


@pytest.mark.parametrize("code", [0, 1, 3])
def test_a_pulse_still_above_half_at_the_end_of_the_window_gives_no_figures(tmp_path, code):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "pulse", ["gain_mv_fc", "fwhm_ns"], at={"code": code}, gain=GAIN, rise=1.03 * widest(code))


def test_the_1200_ns_pulse_does_not_fit_the_450_ns_window(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "pulse", ["gain_mv_fc", "fwhm_ns"], at={"code": 1}, gain=GAIN, rise=1200e-9)


@pytest.mark.parametrize("code", [0, 1, 3])
def test_every_code_runs_250_steps(tmp_path, code):
    bench(tmp_path, "pulse", ["fwhm_ns"], at={"code": code}, gain=GAIN)
    rows = [int(line.split(":")[1]) for line in (tmp_path / "run" / "run.log").read_text().splitlines()
            if line.startswith("No. of Data Rows")]
    # the operating point, 250 steps and the few points that the injection's two corners add
    assert len(rows) == 1 and 251 <= rows[0] <= 270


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


def test_an_inl_pulse_back_below_half_just_inside_the_window_reads(tmp_path):
    rise = 0.97 * widest(1, share=0.4e-6)
    assert bench(tmp_path, "inl", ["inl_pct"], gain=GAIN, rise=rise)["inl_pct"] < 0.05


def test_an_inl_pulse_still_above_half_at_the_end_of_the_window_gives_no_figure(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "inl", ["inl_pct"], gain=GAIN, rise=1.03 * widest(1, share=0.4e-6))


def test_missing_inl_pulses_give_no_figure(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "inl", ["inl_pct"], gain=0.0)


def resistor_enc(resistance, load=2e-12, temperature=300.15):
    """4kTR of the stand-in's series resistor through its pole with the load, from 1 kHz to 100 MHz,
    over the stand-in's gain per electron."""
    pole = 1 / (2 * np.pi * resistance * load)
    power = 4 * 1.380649e-23 * temperature * resistance * pole * (np.arctan(100e6 / pole) - np.arctan(1e3 / pole))
    return np.sqrt(power) / (GAIN / 11e-12 * 1.602176634e-19)


def test_the_noise_is_the_output_noise_over_the_gain_per_electron(tmp_path):
    figures = bench(tmp_path, "noise", ["gain_mv_fc", "enc_e"], gain=GAIN, resistance=1e3)
    assert figures["gain_mv_fc"] == pytest.approx(0.2, rel=0.005)
    assert resistor_enc(1e3) == pytest.approx(1074.4, abs=0.1)
    assert figures["enc_e"] == pytest.approx(resistor_enc(1e3), rel=0.01)


def test_a_noise_pulse_back_below_half_just_inside_the_window_reads(tmp_path):
    figures = bench(tmp_path, "noise", ["enc_e"], gain=GAIN, resistance=1e3, rise=0.97 * widest(1))
    assert figures["enc_e"] == pytest.approx(resistor_enc(1e3), rel=0.01)


def test_a_noise_pulse_still_above_half_at_the_end_of_the_window_gives_no_enc(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "noise", ["enc_e"], gain=GAIN, resistance=1e3, rise=1.03 * widest(1))


def test_a_missing_noise_pulse_gives_no_enc(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench(tmp_path, "noise", ["enc_e"], gain=0.0, resistance=1e3)


@pytest.mark.parametrize("ripple, decibels", [(0.01, 40.0), (0.1, 20.0)])
def test_supply_ripple_reads_as_rejection(tmp_path, ripple, decibels):
    assert bench(tmp_path, "psrr", ["psrr_db"], gain=GAIN, ripple=ripple)["psrr_db"] == pytest.approx(decibels, abs=0.01)
