"""The sizing's ENC model, its optimiser and constraints, the record and the agreement check."""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from eupyx.gmid.table import Tables
from eupyx.kits import KitError
from eupyx.shaping import ELECTRON, Noise, enc
from eupyx.sizing import SizingError, evaluate, least, optimise, violations
from eupyx.sizing import agreement
from eupyx.sizing.agreement import LIMITS, Figure, deviation, extracted, verdict
from eupyx.sizing.model import channel, kt4, total_current
from eupyx.sizing.record import read
from frontend.sizing import GRIDS, PLANS

ROOT = Path(__file__).resolve().parents[1]
PLAN = PLANS["sky130"]
TT = PLAN.corners[0]


@pytest.fixture(scope="module")
def tables():
    return Tables("sky130")


@pytest.fixture(scope="module")
def sized():
    return agreement.design_of(read(ROOT / "frontend" / "sizing" / "sky130.toml", "sky130"))


def series_enc(cd=10e-12, tf=2e-6, gm=2.2e-3, cgg=1e-12):
    noise = Noise(series_white=kt4(TT) * 0.85 / gm, temperature=TT.temperature)
    return enc(channel(PLAN, 50e-9, tf, TT, cgg, noise, cd))


# the ENC model

def test_enc_rises_with_cd():
    assert series_enc(cd=20e-12)["total"] > series_enc(cd=10e-12)["total"]


def test_enc_rises_with_a_smaller_rf():
    # Rf = tf / Cf, so a shorter tf is a smaller Rf
    assert series_enc(tf=1e-6)["rf"] > series_enc(tf=2e-6)["rf"]
    assert series_enc(tf=1e-6)["total"] > series_enc(tf=2e-6)["total"]


def test_enc_falls_with_gm_at_a_fixed_capacitance():
    assert series_enc(gm=4e-3)["total"] < series_enc(gm=2e-3)["total"]
    assert series_enc(gm=4e-3)["series_white"] == pytest.approx(series_enc(gm=2e-3)["series_white"] / math.sqrt(2),
                                                                 rel=1e-6)


def test_series_white_enc_against_a_hand_calculation():
    # an ideal CSA without decay and an ideal CR-RC of td = 50 ns and ti = 450 ns:
    # ENC^2 = en^2 Cin'^2 td / (4 ti (td + ti)) over the step's peak squared
    td, ti = 50e-9, 450e-9
    ideal = replace(PLAN, csa_gain=1e9, csa_rise=0.0, shaper_gain=1e9, shaper_unity_gain=0.0, shaper_amplifier=0.0,
                    wiring=0.0)
    density = 1e-18
    noise = Noise(series_white=density, resistors=False, temperature=27.0)
    model = enc(channel(ideal, td, 1e3, TT, 1e-12, noise), band=(1.0, 1e11))["series_white"]
    peak_time = td * ti / (ti - td) * math.log(ti / td)
    peak = td / (ti - td) * (math.exp(-peak_time / ti) - math.exp(-peak_time / td))
    cin = PLAN.cd + PLAN.cinj + 1e-12 + PLAN.cf
    hand = math.sqrt(density * td / (4 * ti * (td + ti))) * cin / peak / ELECTRON
    assert model == pytest.approx(hand, rel=0.01)


# the optimiser

@pytest.mark.parametrize("scores", [[(3.0, "c"), (1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a"), (3.0, "c")],
                                    [(1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a")]])
def test_the_least_of_unequal_candidates_wins_in_either_order(scores):
    assert least(scores) == "a"


def test_no_candidate_is_an_error():
    with pytest.raises(SizingError, match="no candidate"):
        least([])


SMALL = replace(GRIDS["sky130"], input_lengths=(0.5e-6, 0.7e-6), input_fingers=(32, 40), input_currents=(150e-6, 155e-6),
                sink_drops=(0.5, 0.55), sink_lengths=(2e-6,), sink_widths=(320e-6, 640e-6), tds=(35e-9, 50e-9),
                tfs=(1.5e-6, 2e-6))


def test_the_grid_order_does_not_change_the_choice(tables):
    forward = optimise(PLAN, SMALL, tables)
    backward = optimise(PLAN, replace(SMALL, **{name: tuple(reversed(getattr(SMALL, name))) for name in
                                               ("input_lengths", "input_fingers", "input_currents", "sink_drops",
                                                "sink_widths", "tds", "tfs")}), tables)
    assert forward.design == backward.design
    assert forward.worst_enc == pytest.approx(backward.worst_enc)


def test_the_optimiser_picks_the_least_enc_it_found(tables):
    search = optimise(PLAN, SMALL, tables)
    chosen = evaluate(PLAN, search.design, tables)
    assert not violations(PLAN, chosen)
    other = evaluate(PLAN, replace(search.design, input_fingers=32), tables)
    assert violations(PLAN, other) or other.worst()[1] >= chosen.worst()[1] * 0.99


# the constraints

def test_the_budget_holds_at_its_limit_and_fails_just_past_it(tables, sized):
    at_limit = PLAN.current_limit - total_current(PLAN, 0.0)
    evaluation = evaluate(PLAN, replace(sized, input_current=at_limit), tables)
    assert not [text for text in violations(PLAN, evaluation) if "supply current" in text]
    past = evaluate(PLAN, replace(sized, input_current=at_limit + 0.1e-6), tables)
    assert [text for text in violations(PLAN, past) if "supply current" in text]


def test_a_grid_only_past_the_budget_has_no_candidate(tables):
    past = PLAN.current_limit - total_current(PLAN, 0.0) + 0.1e-6
    with pytest.raises(SizingError, match="no candidate"):
        optimise(PLAN, replace(SMALL, input_currents=(past,)), tables)


def test_a_sink_whose_gate_nears_the_supply_is_rejected(tables, sized):
    # a narrow sink with a large drop: its gate comes within the bias device's 0.25 V of vdd
    evaluation = evaluate(PLAN, replace(sized, sink_width=80e-6, sink_length=4e-6, sink_drop=0.65), tables)
    assert any("sink_gate at ss_cold" in text for text in violations(PLAN, evaluation))


def test_a_wide_input_device_breaks_the_top_of_the_swing(tables, sized):
    evaluation = evaluate(PLAN, replace(sized, input_fingers=80), tables)
    assert any("top_of_swing" in text for text in violations(PLAN, evaluation))


def test_a_fwhm_past_the_window_is_rejected(tables, sized):
    evaluation = evaluate(PLAN, replace(sized, td=100e-9, tf=4e-6), tables)
    assert any("FWHM" in text and "ss_hot" in text for text in violations(PLAN, evaluation))


# tables and kits

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(Exception, match="missing|No such file|not found"):
        optimise(PLAN, SMALL, Tables("sky130", tmp_path))


def test_a_garbled_table_fails(tmp_path):
    source = ROOT / "build" / "sky130" / "gmid" / "full"
    for path in source.glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    table = tmp_path / "pfet_01v8_tt.csv"
    lines = table.read_text().splitlines()
    lines[5] = "garbled," + lines[5]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(Exception, match="pfet_01v8_tt.csv"):
        optimise(PLAN, SMALL, Tables("sky130", tmp_path))


def test_the_kit_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        Tables("nokit")


# the record

def test_the_record_says_which_command_wrote_it():
    for kit in PLANS:
        first = (ROOT / "frontend" / "sizing" / f"{kit}.toml").read_text().splitlines()[0]
        assert first.startswith(f"# written by eupyx size --kit {kit}")


@pytest.mark.parametrize("text, match", [
    (None, "missing"),
    ("kit = [", "not TOML"),
    ('kit = "sg13g2"\n', "for kit 'sg13g2'"),
    ('kit = "sky130"\n[input]\nfingers = 40\n', "has no input.device"),
    ('kit = "sky130"\n', r"has no \[input\]"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, text, match):
    path = tmp_path / "sky130.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=match):
        read(path, "sky130")


# the agreement check

@pytest.mark.parametrize("quantity", sorted(LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_each_limit_agrees_and_just_past_misses(quantity, sign):
    inside = Figure("sky130", quantity, "tt", "schematic", 1.0, 1 + sign * LIMITS[quantity] * 0.98, "run")
    past = Figure("sky130", quantity, "tt", "schematic", 1.0, 1 + sign * LIMITS[quantity] * 1.02, "run")
    assert inside.passed and not past.passed


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1.0])
def test_a_figure_that_is_not_a_positive_number_fails(value):
    with pytest.raises(SizingError, match="not a positive number"):
        deviation(1.0, value)
    with pytest.raises(SizingError, match="not a positive number"):
        deviation(value, 1.0)


def _figures(*misses):
    return [Figure("sky130", quantity, "tt", "schematic", 1.0, 1.5 if quantity in misses else 1.0, "run")
            for quantity in ("gm", "cgg", "enc")]


def test_a_miss_without_a_pending_row_is_a_problem():
    problems = verdict(_figures("enc"), {}, "sky130")
    assert len(problems) == 1 and problems[0].startswith("sky130/enc_tt")


@pytest.mark.parametrize("row", ["eupyx:agreement:sky130/enc_tt", "eupyx:agreement:sky130/*"])
def test_a_miss_under_a_pending_row_is_listed(row):
    assert verdict(_figures("enc"), {row: "reason"}, "sky130") == []


def test_a_pending_row_under_which_nothing_misses_must_go():
    problems = verdict(_figures(), {"eupyx:agreement:sky130/gm_tt": "reason"}, "sky130")
    assert problems == ["eupyx:agreement:sky130/gm_tt: nothing under it misses, so the row must be dropped"]


def test_another_kit_s_row_is_left_to_that_kit():
    assert verdict(_figures(), {"eupyx:agreement:sg13g2/*": "reason"}, "sky130") == []


def test_signoff_values_read_back_and_fail_when_missing_or_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninput_gm,tt,2.2,mS,layout\ninput_cgg,tt,1.07,pF,layout\n")
    assert extracted(path, "sky130") == {("gm", "tt"): 2.2, ("cgg", "tt"): 1.07}
    path.write_text("row,where,value,unit,netlist\ninput_gm,tt,two,mS,layout\n")
    with pytest.raises(SizingError, match="unreadable"):
        extracted(path, "sky130")
    with pytest.raises(SizingError, match="missing"):
        extracted(tmp_path / "none.csv", "sky130")


def test_the_degeneration_resistors_give_their_value(tmp_path):
    # a second simulation of the kits' resistor lines: 0.1 V across, current read back
    import os

    from eupyx import ngspice
    from eupyx.kits import load

    for name in PLANS:
        kit = load(name)
        head = ngspice.header(kit) + "\n".join(kit.resistor_lines(os.environ["PDK_ROOT"], "tt")) + "\n"
        deck = (f"* resistor check\n{head}v1 a 0 0.1\n{kit.resistor_line('xr', 'a 0 0', 3000)}\n"
                ".control\nop\nlet r_ohm = 0.1 / (-i(v1))\nprint r_ohm\n.endc\n.end\n")
        found = ngspice.run(deck, tmp_path / name, ["r_ohm"], init=ngspice.init_lines(kit))
        assert found["r_ohm"] == pytest.approx(3000, rel=0.03), name


def test_the_agreement_table_lists_every_figure_and_its_run():
    found = _figures("enc") + [Figure("sky130", "gm", "tt", "extracted", 2.2, 2.21, "signoff run")]
    text = agreement.table(found, "the run")
    assert "Run: the run." in text
    assert text.count("   * - ") == len(found) + 1
    assert "extracted (signoff run)" in text and "+50.0 %" in text


def test_the_noisy_xhigh_po_gives_4kt_over_r(tmp_path):
    # hand calculation: a 2.5 MOhm Rf at 27 C, its current noise into a shorted node
    from eupyx import ngspice
    from eupyx.kits import load

    kit = load("sky130")
    wrapper, body = agreement.noisy_xhigh_po(tmp_path)
    head = f".include {wrapper}\n" + ngspice.header(kit, includes=[body])
    length = kit.xhigh_po_length(2.5e6) * 1e6
    deck = (f"* noisy xhigh_po\n{head}v1 a 0 dc 0 ac 1\nxr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l={length:g}\n"
            "vsense b 0 0\nhsense out 0 vsense 1\n"
            ".control\nnoise v(out) v1 lin 1 1k 1k\nlet density = onoise_spectrum\nprint density\n.endc\n.end\n")
    found = ngspice.run(deck, tmp_path / "run", ["density"])
    hand = math.sqrt(4 * 1.380649e-23 * 300.15 / 2.5e6)
    assert found["density"] == pytest.approx(hand, rel=0.1)


def test_the_noisy_xhigh_po_needs_the_kits_model(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SizingError, match="missing"):
        agreement.noisy_xhigh_po(tmp_path / "out")
    models = tmp_path / "garbled" / agreement.XHIGH_PO_MODELS
    models.parent.mkdir(parents=True)
    models.write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody t1 t2 1k\n.ends sky130_fd_pr__res_xhigh_po\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "garbled"))
    with pytest.raises(SizingError, match="no single body resistor"):
        agreement.noisy_xhigh_po(tmp_path / "out")
    models.write_text("* nothing here\n")
    with pytest.raises(SizingError, match="holds no"):
        agreement.noisy_xhigh_po(tmp_path / "out")


def _csa_values(folder, rows, logs):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{corner},{value},x,layout\n"
                                                                for row, corner, value in rows))
    for corner, text in logs.items():
        (folder / "csa" / corner).mkdir(parents=True)
        (folder / "csa" / corner / "run.log").write_text(text)
    return path


def test_the_csa_figures_are_held_against_the_feedback_network_alone(tmp_path):
    path = _csa_values(tmp_path, [("csa_gain", "tt", 1.2), ("csa_decay", "tt", 2.1)],
                       {"tt": "cf_pf = 0.8\nrf_mohm = 2.5\n"})
    gain, decay = agreement.csa_extracted(path, "sky130", "the run")
    assert (gain.quantity, gain.predicted, gain.measured) == ("csa_gain", pytest.approx(1.25), 1.2)
    assert (decay.quantity, decay.predicted, decay.measured) == ("csa_decay", pytest.approx(2.0), 2.1)
    assert gain.passed and not decay.passed


def test_the_csa_figures_need_every_part(tmp_path):
    cases = {
        "no csa_gain": ([("input_gm", "tt", 2.2)], {}),
        "no csa_decay at tt": ([("csa_gain", "tt", 1.2)], {}),
        "run.log is missing": ([("csa_gain", "tt", 1.2), ("csa_decay", "tt", 2.0)], {}),
        "rf_mohm was not printed": ([("csa_gain", "tt", 1.2), ("csa_decay", "tt", 2.0)], {"tt": "cf_pf = 0.8\n"}),
        "unreadable": ([("csa_gain", "tt", "one")], {}),
    }
    for index, (message, (rows, logs)) in enumerate(cases.items()):
        folder = tmp_path / str(index)
        folder.mkdir()
        with pytest.raises(SizingError, match=message):
            agreement.csa_extracted(_csa_values(folder, rows, logs), "sky130", "the run")
    with pytest.raises(SizingError, match="missing"):
        agreement.csa_extracted(tmp_path / "none.csv", "sky130", "the run")
