"""The study's deck, its agreement check and one ngspice case per kind of noise source."""

import math
from dataclasses import replace

import pytest

from eupyx import study
from eupyx.study import TOLERANCE, Case, StudyError, compare, deck, run_case
from frontend import planned, reference
from frontend import study as channel_study

# comparison of ngspice with the equations

BASE = {"fwhm_ns": 300.0, "gain_mv_fc": 4.0, "enc_e": 700.0}


@pytest.mark.parametrize("name", sorted(TOLERANCE))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_each_tolerance_passes_and_just_past_fails(name, sign):
    inside = dict(BASE, **{name: BASE[name] * (1 + sign * TOLERANCE[name] * 0.98)})
    past = dict(BASE, **{name: BASE[name] * (1 + sign * TOLERANCE[name] * 1.02)})
    assert compare(BASE, inside) == []
    faults = compare(BASE, past)
    assert len(faults) == 1 and faults[0].startswith(name)


@pytest.mark.parametrize("missing_from", ["predicted", "simulated"])
def test_a_missing_figure_fails(missing_from):
    partial = {key: value for key, value in BASE.items() if key != "enc_e"}
    pair = (partial, BASE) if missing_from == "predicted" else (BASE, partial)
    assert compare(*pair) == [f"enc_e: missing from the {'equations' if missing_from == 'predicted' else 'ngspice run'}"]


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_figure_that_is_not_finite_fails(value):
    assert compare(BASE, dict(BASE, gain_mv_fc=value))[0].startswith("gain_mv_fc")


# the deck

def test_the_deck_has_no_multiplier_and_only_the_series_source_is_noisy_for_the_reference():
    text = deck(reference.channel(), -20e-15, 1e-6)
    assert " m=" not in text
    for name in ("rf", "r2", "rint", "rcsa", "rshaper"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.endswith("noisy=0"), line
    assert "noisy" not in next(line for line in text.splitlines() if line.startswith("rn "))


def test_the_series_resistor_carries_the_series_density():
    channel = planned.channel("sky130")
    line = next(line for line in deck(channel, -20e-15, 1e-6).splitlines() if line.startswith("rn "))
    assert float(line.split()[3]) * channel.noise.kt4 == pytest.approx(channel.noise.series_white, rel=1e-5)


def test_without_output_resistance_the_amplifiers_drive_their_nodes():
    channel = planned.channel("sky130")
    channel = channel.at(csa=replace(channel.csa, output_resistance=0.0), shaper=replace(channel.shaper, unity_gain=0.0))
    text = deck(channel, -20e-15, 1e-6)
    assert "ecsa x 0 gate 0" in text and "rcsa" not in text and "c3 u g" in text


# ngspice against the equations, every kind of figure

def test_our_channel_agrees_with_ngspice_in_every_noise_part(tmp_path):
    channel = planned.channel("sky130")
    channel = channel.at(noise=replace(channel.noise, shaper_amplifier=(12e-9) ** 2),
                         shaper=replace(channel.shaper, unity_gain=50e6))
    predicted, simulated = run_case(Case("sky130/code1/cd10", channel), tmp_path)
    for part in ("series_white", "series_flicker", "rf", "r2", "r_int", "shaper_amplifier"):
        key = f"enc_{part}_e"
        assert simulated[key] == pytest.approx(predicted[key], rel=0.01), part
    assert compare(predicted, simulated) == []
    assert simulated["peak_ns"] == pytest.approx(predicted["peak_ns"], rel=0.01)


def test_a_failing_ngspice_run_fails_the_case(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "deck", lambda *arguments: "broken\nbogus line here\n.end\n")
    with pytest.raises(StudyError, match="reference"):
        run_case(Case("reference/ti450/cd10", reference.channel()), tmp_path)


def test_a_missing_waveform_fails_the_case(tmp_path, monkeypatch):
    original = study.deck
    monkeypatch.setattr(study, "deck", lambda *arguments: original(*arguments).replace("wrdata pulse.txt", "echo"))
    with pytest.raises(StudyError, match="pulse.txt"):
        run_case(Case("reference/ti450/cd10", reference.channel()), tmp_path)


# cases and the reference's figures

def test_an_unknown_case_is_refused():
    with pytest.raises(StudyError, match="unknown case nokit/code1/cd10"):
        channel_study.select(["nokit/code1/cd10"])


def test_the_quick_case_is_a_case():
    assert [case.name for case in channel_study.select([channel_study.QUICK])] == [channel_study.QUICK]


def test_equation_3_4_gives_the_text_s_figure_at_100_pf():
    assert reference.enc_fit(100e-12) == pytest.approx(2230, abs=1)


def test_the_element_values_give_the_text_s_time_constants():
    channel = reference.channel()
    assert channel.shaper.td == pytest.approx(47e-9, rel=0.02)
    assert channel.shaper.ti == pytest.approx(450e-9, rel=1e-9)
    assert reference.channel(bsr=reference.BCR).shaper.ti == pytest.approx(450e-9 / 0.89, rel=1e-9)


def test_an_unknown_reading_is_refused():
    with pytest.raises(ValueError, match="unknown reading"):
        reference.printed_csa_noise(10e-12, [1e6], "cube")


def test_an_unknown_kit_or_code_is_refused():
    with pytest.raises(KeyError, match="nokit"):
        planned.channel("nokit")
    with pytest.raises(KeyError, match="code"):
        planned.channel("sky130", code=4)


def test_the_readings_bracket_the_taken_one():
    readings = reference.enc_readings(100e-12)
    assert readings["flat_band"] < readings["printed_sum"] < readings["circuit"] < readings["printed_squares"]
    assert math.isfinite(readings["flat_band"])


def test_the_printed_sum_reading_differs_from_the_circuit_by_the_input_node_only():
    # equation 3.2 keeps Cd alone at the input, the circuit Cd + CQ + C1
    readings = reference.enc_readings(100e-12)
    assert readings["printed_sum"] / readings["circuit"] == pytest.approx(100 / 101.6, rel=0.01)
