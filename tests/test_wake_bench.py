"""The wake bench's measurements, on a stand-in afe with made waveforms."""

from pathlib import Path

import pytest

from eupyx import ngspice
from tests.cases.wake_standin import standin

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["release_us", "residual_mv", "drift_mv_us", "vref_error_mv", "gain_mv_fc"]
# 20 fC through 1 pF onto 11 pF moves in by 1.818 mV; this gain per volt gives 3.9 mV/fC
GAIN = 3.9e-3 * 20 / (20e-15 / 11e-12)
# pd falls at 0.11 us in the deck, and a crossing between its time points is read to half its 100 ns step limit
RELEASE_OF_PD = 0.11
STEP = 0.1


def wake(tmp_path, names=("wake_us", *FIGURES), **values):
    cell = tmp_path / "afe.spice"
    cell.write_text(standin(**values))
    head = f".temp 27\n.param vdd=1.8\n.include {cell}\n"
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", head)
    return ngspice.run(deck, tmp_path / "run", list(names))


def test_the_release_sets_the_wake_time_when_out_settles_first(tmp_path):
    figures = wake(tmp_path, settle=2e-6, release=3e-6, gain=GAIN)
    assert figures["wake_us"] == pytest.approx(3 - RELEASE_OF_PD, abs=STEP / 2)
    assert figures["release_us"] == pytest.approx(3 - RELEASE_OF_PD, abs=STEP / 2)


def test_out_sets_the_wake_time_when_it_settles_after_the_release(tmp_path):
    figures = wake(tmp_path, settle=4e-6, release=3e-6, gain=GAIN)
    assert figures["wake_us"] == pytest.approx(4 - RELEASE_OF_PD, abs=STEP / 2)


def test_the_release_figures_have_their_signs(tmp_path):
    figures = wake(tmp_path, settle=2e-6, release=3e-6, gain=GAIN, residual=-1e-3, vref_error=0.4e-3, drift=-0.5e-3)
    # the step across the release and 0.3 us of the drift after it
    assert figures["residual_mv"] == pytest.approx(-1.15, abs=0.03)
    assert figures["vref_error_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["drift_mv_us"] == pytest.approx(-0.5, abs=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(3.9, rel=0.01)


def test_the_wake_current_is_averaged_over_the_wake_only(tmp_path):
    # 300 uA from the release of pd to the release, 50 uA before and after
    figures = wake(tmp_path, names=("wake_ua",), settle=2e-6, release=3e-6, gain=GAIN, waking=300e-6, idle=50e-6)
    assert figures["wake_ua"] == pytest.approx(300, rel=0.02)


def test_out_that_never_returns_gives_no_wake_time(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        wake(tmp_path, settle=200e-6, release=3e-6, gain=GAIN)


def test_out_left_just_past_5_mv_gives_no_wake_time(tmp_path):
    # out steps back by 15 mV, leaving 5.2 mV
    cell = standin(settle=2e-6, release=3e-6, gain=GAIN, offset=0.0)
    cell = cell.replace("+ (time > 0.1u && time < 2e-06 ? 0.0 : 0)", "+ (time > 0.1u ? 5.2m : 0)")
    (tmp_path / "afe.spice").write_text(cell)
    head = f".temp 27\n.param vdd=1.8\n.include {tmp_path / 'afe.spice'}\n"
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", head)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", ["wake_us"])


@pytest.mark.parametrize("gain_mv_fc, printed", [(2.95, False), (3.05, True), (5.95, True), (6.05, False)])
def test_the_pulse_must_read_inside_the_gain_window(tmp_path, gain_mv_fc, printed):
    values = dict(settle=2e-6, release=3e-6, gain=GAIN * gain_mv_fc / 3.9)
    if printed:
        assert wake(tmp_path, **values)["wake_us"] == pytest.approx(3 - RELEASE_OF_PD, abs=STEP / 2)
    else:
        with pytest.raises(ngspice.SimulationError):
            wake(tmp_path, **values)


def test_a_missing_pulse_gives_no_wake_time(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        wake(tmp_path, settle=2e-6, release=3e-6, gain=0.0)


def test_a_deck_without_the_cell_fails(tmp_path):
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", ".temp 27\n.param vdd=1.8\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "run", ["wake_us"])


def test_after_a_short_power_down_the_figures_count_from_its_release(tmp_path):
    # pd high for 1 us from the active state: the release of pd moves to 1.11 us
    cell = tmp_path / "afe.spice"
    cell.write_text(standin(settle=2e-6, release=4e-6, gain=GAIN))
    head = f".temp 27\n.param vdd=1.8\n.include {cell}\n"
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", head)
    assert ".param tdown=0\n" in deck
    deck = deck.replace(".param tdown=0\n", ".param tdown=1u\n")
    figures = ngspice.run(deck, tmp_path / "run", ["wake_us", "release_us"])
    assert figures["release_us"] == pytest.approx(4 - 1 - RELEASE_OF_PD, abs=STEP / 2)
    assert figures["wake_us"] == pytest.approx(4 - 1 - RELEASE_OF_PD, abs=STEP / 2)


def test_a_fine_reset_still_closed_at_the_pulse_gives_its_gain_and_no_wake_time(tmp_path):
    # the reset never opens before the charge at 90 us, and the channel passes almost nothing
    cell = tmp_path / "afe.spice"
    cell.write_text(standin(settle=2e-6, release=95e-6, gain=GAIN * 0.05 / 3.9))
    head = f".temp 27\n.param vdd=1.8\n.include {cell}\n"
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", head)
    assert ngspice.run(deck, tmp_path / "gain", ["gain_mv_fc"])["gain_mv_fc"] == pytest.approx(0.05, rel=0.02)
    with pytest.raises(ngspice.SimulationError, match="release_us was not printed"):
        ngspice.run(deck, tmp_path / "release", ["release_us"])
    with pytest.raises(ngspice.SimulationError, match="wake_us was not printed"):
        ngspice.run(deck, tmp_path / "wake", ["wake_us"])
