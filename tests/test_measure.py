"""Peak, baseline and FWHM of sampled pulses."""

import math

import numpy as np
import pytest

from eupyx.measure import MINIMUM_SAMPLES, MeasureError, measure, read_waveform
from tests.cases import pulses

CR_RC_FWHM = 2.4464  # tau, from x exp(-x) = 1 / (2 e)


# hand calculation: CR-RC with equal time constants

@pytest.mark.parametrize("sign", [1, -1])
def test_cr_rc_peaks_at_tau_with_1_over_e_and_is_2_45_tau_wide(sign):
    tau = 100e-9
    times, values = pulses.cr_rc(tau, baseline=1.25, sign=sign)
    pulse = measure(times, values, start=0.0, polarity=sign)
    assert pulse.baseline == pytest.approx(1.25, abs=1e-12)
    assert pulse.peak_time == pytest.approx(tau, rel=0.01)
    assert pulse.peak == pytest.approx(1 / math.e, rel=0.01)
    assert pulse.fwhm == pytest.approx(CR_RC_FWHM * tau, rel=0.01)


def test_cr_rc_sampled_off_its_peak_is_within_one_percent():
    tau = 100e-9
    times, values = pulses.cr_rc(tau, samples_per_tau=20, offset=0.5)
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.peak == pytest.approx(1 / math.e, rel=0.01)
    assert pulse.fwhm == pytest.approx(CR_RC_FWHM * tau, rel=0.01)


# triangles

def test_triangle_of_known_width():
    times, values = pulses.triangle(40e-9, 40e-9)
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.fwhm == pytest.approx(40e-9, rel=1e-9)
    assert pulse.peak == pytest.approx(1.0, rel=1e-9)
    assert pulse.peak_time == pytest.approx(40e-9, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_unequal_rise_and_fall_in_both_orders(rise, fall):
    times, values = pulses.triangle(rise, fall)
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.leading_half == pytest.approx(rise / 2, abs=1e-12)
    assert pulse.trailing_half == pytest.approx(rise + fall / 2, abs=1e-12)
    assert pulse.fwhm == pytest.approx((rise + fall) / 2, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_falling_and_rising_pulses_read_the_same(sign):
    times, values = pulses.triangle(20e-9, 60e-9, baseline=0.85, sign=sign)
    pulse = measure(times, values, start=0.0, polarity=sign)
    assert pulse.baseline == pytest.approx(0.85)
    assert pulse.peak == pytest.approx(1.0, rel=1e-9)
    assert pulse.fwhm == pytest.approx(40e-9, rel=1e-9)


@pytest.mark.parametrize("first, second, greater", [(0.4, 1.0, 1), (1.0, 0.4, 0)])
def test_the_greater_of_two_peaks_is_taken_in_either_order(first, second, greater):
    times, values = pulses.two_triangles(first, second)
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.peak == pytest.approx(max(first, second), rel=1e-9)
    assert pulse.peak_time == pytest.approx(20e-9 + greater * 200e-9, abs=1e-12)
    assert pulse.fwhm == pytest.approx(20e-9, rel=1e-9)


def test_the_wrong_polarity_is_refused():
    times, values = pulses.triangle(20e-9, 20e-9, sign=-1)
    with pytest.raises(MeasureError, match="never leaves its baseline"):
        measure(times, values, start=0.0, polarity=1)


# limits of the sampling

def _sampled_above_half(count):
    """A triangle whose samples at or above half the peak number exactly `count`."""
    step = 10e-9
    rise = fall = count * step
    times = pulses.axis(rise + fall + 10 * step, step)
    return times, pulses.triangle_shape(times, 0.0, rise, fall)


def test_the_fewest_samples_above_half_pass():
    times, values = _sampled_above_half(MINIMUM_SAMPLES)
    assert int(np.sum(values >= 0.5)) == MINIMUM_SAMPLES
    measure(times, values, start=0.0, polarity=1)


def test_one_sample_fewer_above_half_fails():
    times, values = _sampled_above_half(MINIMUM_SAMPLES - 1)
    assert int(np.sum(values >= 0.5)) == MINIMUM_SAMPLES - 1
    with pytest.raises(MeasureError, match="sampled more finely"):
        measure(times, values, start=0.0, polarity=1)


def test_two_baseline_samples_pass_and_one_fails():
    times, values = pulses.triangle(20e-9, 20e-9)
    measure(times, values, start=times[1] + 1e-12, polarity=1)
    with pytest.raises(MeasureError, match="baseline needs 2"):
        measure(times, values, start=times[0] + 1e-12, polarity=1)


# failing inputs

def test_a_pulse_that_never_returns_below_half_fails():
    times, values = pulses.triangle(20e-9, 400e-9)
    keep = times < 200e-9
    with pytest.raises(MeasureError, match="never returns below half"):
        measure(times[keep], values[keep], start=0.0, polarity=1)


def test_a_waveform_that_ends_at_its_peak_fails():
    times, values = pulses.triangle(100e-9, 20e-9)
    keep = times <= 100e-9
    with pytest.raises(MeasureError, match="never returns below half"):
        measure(times[keep], values[keep], start=0.0, polarity=1)


def test_a_pulse_above_half_at_the_injection_fails():
    times, values = pulses.triangle(20e-9, 60e-9)
    with pytest.raises(MeasureError, match="baseline is wrong"):
        measure(times, values, start=25e-9, polarity=1)


@pytest.mark.parametrize("times, values, match", [
    ([], [], "0 samples"),
    ([0, 1, 2, 3], [0, 1, 0], "one length"),
    ([0, 1, 1, 3], [0, 1, 0, 0], "do not increase"),
    ([0, 1, 2, 3], [0, float("nan"), 0, 0], "finite"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 0]], "two columns"),
])
def test_garbled_waveforms_fail(times, values, match):
    with pytest.raises(MeasureError, match=match):
        measure(times, values, start=0.5, polarity=1)


@pytest.mark.parametrize("polarity", [0, 2, "falling"])
def test_an_unknown_polarity_fails(polarity):
    times, values = pulses.triangle(20e-9, 20e-9)
    with pytest.raises(MeasureError, match="polarity"):
        measure(times, values, start=0.0, polarity=polarity)


def test_a_waveform_file_reads_back(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text(" 0.000000e+00  1.0\n 1.000000e-09  0.5\n\n 2.000000e-09  0.25\n")
    times, values = read_waveform(path)
    assert list(times) == [0, 1e-9, 2e-9]
    assert list(values) == [1.0, 0.5, 0.25]


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("0 1\n1e-9 oops\n", "not a row of numbers"),
    ("0 1\n1e-9 0.5 0.7\n", "two finite numbers"),
    ("0 1\n1e-9 inf\n", "two finite numbers"),
])
def test_garbled_waveform_files_fail(tmp_path, text, match):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=match):
        read_waveform(path)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_waveform(tmp_path / "pulse.txt")


# listed miss: the peak is the largest sample, and the fewest samples allowed leave it low

@pytest.mark.xfail(strict=True, reason="listed miss: a CR-RC sampled at tau/2 between its samples, which passes the "
                                       "five-sample rule, reads its peak 2.6 % low")
def test_cr_rc_at_the_fewest_samples_is_within_one_percent():
    tau = 100e-9
    times, values = pulses.cr_rc(tau, samples_per_tau=2, offset=0.5, lead=4)
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.peak == pytest.approx(1 / math.e, rel=0.01)


def test_a_pulse_above_half_at_its_first_sample_takes_its_edge_from_the_baseline():
    times = np.array([-2.0, -1.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0])
    values = np.array([0.0, 0.0, 0.8, 1.0, 1.0, 1.0, 0.8, 0.6, 0.4, 0.0, 0.0])
    pulse = measure(times, values, start=0.0, polarity=1)
    assert pulse.leading_half == pytest.approx(-1.0 + 2.0 * 0.5 / 0.8)
    assert pulse.trailing_half == pytest.approx(6.5)
