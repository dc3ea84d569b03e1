"""Transfer functions, pulse shape and noise indices against hand calculations."""

import math

import numpy as np
import pytest

from eupyx import shaping
from eupyx.shaping import (BOLTZMANN, ELECTRON, KELVIN, Channel, Csa, Noise, Shaper, ShapingError, enc, frequencies,
                           integrate, noise_densities, peak_frequency, shape, transfers)

TAU = 100e-9
WIDE = (1.0, 1e11)


def cr_rc(**noise):
    """An ideal CSA without decay and a CR-RC with equal time constants."""
    return Channel(
        csa=Csa(cf=1e-12, rf=1e15, gain=1e9),
        shaper=Shaper(c2=2e-12, r2=TAU / 2e-12, c3=0.5e-12, r_int=TAU / 0.5e-12, gain=1e9),
        noise=Noise(**{"series_white": 1e-18, "resistors": False, **noise}),
        cd=10e-12,
        cinj=1e-12,
    )


def test_cr_rc_pulse_against_hand_calculation():
    # Q / Cf at the CSA, times C2 / C3, times 1/e at t = tau
    _, _, pulse = shape(cr_rc(), charge=-1e-15)
    assert pulse.peak == pytest.approx(1e-15 / 1e-12 * 4 / math.e, rel=0.005)
    assert pulse.peak_time == pytest.approx(TAU, rel=0.005)
    assert pulse.fwhm == pytest.approx(2.4464 * TAU, rel=0.005)


def test_an_electron_pulse_falls_and_a_hole_pulse_rises():
    _, falling, _ = shape(cr_rc(), charge=-1e-15)
    _, rising, _ = shape(cr_rc(), charge=1e-15)
    assert falling.min() < 0 < rising.max()
    assert falling.min() == pytest.approx(-rising.max())


def test_finite_gain_loses_the_charge_that_stays_on_the_input():
    # with A = 100, the CSA keeps Q / (Cf + (Cin + Cf) / A)
    ideal = shape(cr_rc(), charge=-1e-15)[2].peak
    channel = cr_rc()
    finite = channel.at(csa=Csa(cf=1e-12, rf=1e15, gain=100))
    expected = 1 / (1 + (channel.cin + 1e-12) / (100 * 1e-12))
    assert shape(finite, charge=-1e-15)[2].peak / ideal == pytest.approx(expected, rel=0.002)


def test_series_white_enc_against_the_cr_rc_index():
    # ENC^2 = e^2 / (8 tau) en^2 Cin^2, Cin counting Cf
    cin = 10e-12 + 1e-12 + 1e-12
    expected = math.e * math.sqrt(1e-18 / (8 * TAU)) * cin / ELECTRON
    assert enc(cr_rc(), WIDE)["series_white"] == pytest.approx(expected, rel=0.01)


def test_series_flicker_enc_against_the_cr_rc_index():
    # ENC^2 = e^2 / 2 Af Cin^2 for a density of Af / f
    cin = 12e-12
    expected = math.e * math.sqrt(1e-15 * 1e3 / 2) * cin / ELECTRON
    assert enc(cr_rc(series_flicker=((1e-15, 1.0),)), WIDE)["series_flicker"] == pytest.approx(expected, rel=0.01)


def test_parallel_enc_against_the_cr_rc_index():
    # ENC^2 = e^2 / 8 in^2 tau
    expected = math.e * math.sqrt(1e-28 * TAU / 8) / ELECTRON
    assert enc(cr_rc(parallel=1e-28), WIDE)["parallel"] == pytest.approx(expected, rel=0.01)


def test_integrator_resistor_gives_kt_over_c3_at_the_output():
    channel = cr_rc(resistors=True)
    frequency = frequencies(WIDE)
    total = integrate(noise_densities(channel, frequency)["r_int"], frequency)
    kelvin = 27 + KELVIN
    assert total == pytest.approx(BOLTZMANN * kelvin / 0.5e-12, rel=0.01)


def test_feedback_resistor_noise_against_hand_calculation():
    # a parallel source of 4kT/Rf
    kelvin = 27 + KELVIN
    base = cr_rc(resistors=True)
    channel = base.at(csa=Csa(cf=1e-12, rf=1e9, gain=1e9))
    expected = math.e * math.sqrt(4 * BOLTZMANN * kelvin / 1e9 * TAU / 8) / ELECTRON
    # the CSA's 1 ms decay leaves the CR-RC's index alone to well under 1 %
    assert enc(channel, WIDE)["rf"] == pytest.approx(expected, rel=0.01)


def test_peak_frequency_and_noise_bandwidth_of_a_cr_rc():
    peak, bandwidth = peak_frequency(cr_rc(), WIDE)
    assert peak == pytest.approx(1 / (2 * math.pi * TAU), rel=0.01)
    assert bandwidth == pytest.approx(1 / (2 * TAU), rel=0.01)


def test_noise_enc_is_against_the_gain_at_the_same_cd():
    small, large = enc(cr_rc())["series_white"], enc(cr_rc().at(cd=100e-12))["series_white"]
    assert large / small == pytest.approx((100 + 2) / (10 + 2), rel=0.01)


# bad input

@pytest.mark.parametrize("changes, match", [
    ({"cd": 0.0}, "cd must be positive"),
    ({"cinj": -1e-12}, "cinj must be positive"),
    ({"cextra": -1e-15}, "must not be negative"),
    ({"csa": Csa(cf=0.0, rf=1e6)}, "Csa.cf"),
    ({"shaper": Shaper(c2=1e-12, r2=float("nan"), c3=1e-12, r_int=1e6)}, "Shaper.r2"),
])
def test_an_impossible_channel_is_refused(changes, match):
    with pytest.raises(ShapingError, match=match):
        cr_rc().at(**changes)


@pytest.mark.parametrize("band", [(0.0, 1e6), (1e6, 1e3), (-1.0, 1.0)])
def test_a_bad_band_is_refused(band):
    with pytest.raises(ShapingError, match="band"):
        frequencies(band)


def test_a_transfer_with_more_zeros_than_poles_is_refused():
    transfer = transfers(cr_rc())["signal"]
    improper = shaping.Transfer(transfer.numerator * transfer.denominator, transfer.denominator)
    with pytest.raises(ShapingError, match="more zeros"):
        improper.step(np.linspace(0, 1e-6, 10))


def test_a_pulse_that_stays_up_past_every_extension_fails(monkeypatch):
    monkeypatch.setattr(shaping, "_window", lambda channel: TAU / 10)
    with pytest.raises(ShapingError, match="does not fall below half"):
        shape(cr_rc(), extensions=2)


def test_shaper_amplifier_noise_sees_one_plus_the_feedback_over_the_input_impedance():
    channel = cr_rc()
    frequency = 1e6
    s = 2j * math.pi * frequency
    shaper = channel.shaper
    feedback = shaper.r_int / (1 + s * shaper.r_int * shaper.c3)
    series = shaper.r2 + 1 / (s * shaper.c2)
    expected = 1 + feedback / series
    assert transfers(channel)["shaper_amplifier"].at(frequency) == pytest.approx(expected, rel=1e-4)


def test_noise_indices_give_the_same_enc_as_the_sources():
    channel = cr_rc(series_flicker=((1e-15, 0.9), (2e-15, 1.1)), resistors=True, shaper_amplifier=1e-16)
    indices = shaping.noise_indices(channel, slopes=(0.9, 1.1))
    parts = enc(channel)
    assert indices["series_white"] * 1e-18 == pytest.approx(parts["series_white"] ** 2, rel=1e-6)
    flicker = indices["series_flicker"][0] * 1e-15 + indices["series_flicker"][1] * 2e-15
    assert flicker == pytest.approx(parts["series_flicker"] ** 2, rel=1e-6)
    fixed = sum(parts[name] ** 2 for name in ("rf", "r2", "r_int", "shaper_amplifier"))
    assert indices["fixed"] == pytest.approx(fixed, rel=1e-6)
