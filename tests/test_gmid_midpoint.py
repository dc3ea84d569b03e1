"""The lookup between grid lengths: the midpoint check, its record and the refusals it makes."""

import math
from pathlib import Path

import pytest

from eupyx.gmid import GmidError, Tables
from eupyx.gmid import midpoint
from eupyx.gmid.table import COLUMNS, NOISE_COLUMNS
from eupyx.ngspice import SimulationError
from tests.cases import gmid_points as cases
from tests.cases.midpoint_misses import LISTED

ROOT = Path(__file__).resolve().parents[1]
LENGTHS = (1e-6, 2e-6, 4e-6)
META = "kit=sky130 device=pfet_01v8 corner=tt width=5e-06"


def result(misses=None, device="pfet_01v8", low=1e-6, high=2e-6, inversion="moderate", tmp_path=None):
    path = cases.write_midpoint(tmp_path / "one.csv", [cases.midpoint_row(device, low, high, inversion, misses)])
    return midpoint.read_record(path)[0]


# tolerances

@pytest.mark.parametrize("figure", midpoint.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_miss_just_past_its_tolerance_fails_and_just_inside_passes(tmp_path, figure, sign):
    limit = midpoint.TOLERANCES[figure]
    inside = result({figure: sign * (limit - 0.001)}, tmp_path=tmp_path)
    past = result({figure: sign * (limit + 0.001)}, tmp_path=tmp_path)
    assert inside.failures() == []
    assert past.failures() == [figure]
    assert past.miss(figure) == pytest.approx(sign * (limit + 0.001), rel=1e-6)


def test_miss_has_the_lookup_over_the_simulation(tmp_path):
    # a lookup that reads 10 % high is a miss of +10 %, not -9 %
    assert result({"gm_gds": 0.1}, tmp_path=tmp_path).miss("gm_gds") == pytest.approx(0.1)


# worst pick

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_the_largest_miss_in_either_order(tmp_path, reverse):
    small = result({"id_w": 0.02, "gm_gds": -0.12}, low=1e-6, high=2e-6, tmp_path=tmp_path)
    large = result({"id_w": -0.05, "gm_gds": 0.04}, low=2e-6, high=4e-6, tmp_path=tmp_path)
    chosen = midpoint.worst([large, small] if reverse else [small, large])
    assert chosen[("pfet_01v8", "id_w")].probe.low == 2e-6
    assert chosen[("pfet_01v8", "gm_gds")].probe.low == 1e-6


@pytest.mark.parametrize("reverse", [False, True])
def test_a_refused_pair_names_its_worst_figure_against_its_tolerance(tmp_path, reverse):
    # 4 % in id_w is 1.33 tolerances; 12 % in gm_gds is 1.2, so id_w is named
    one = result({"id_w": 0.04}, inversion="weak", tmp_path=tmp_path)
    two = result({"gm_gds": -0.12}, inversion="strong", tmp_path=tmp_path)
    refused = midpoint.refusals([two, one] if reverse else [one, two])
    assert [(refusal.figure, refusal.inversion) for refusal in refused["pfet_01v8"]] == [("id_w", "weak")]


# refusals in the lookup

def tables(tmp_path, record_rows=None):
    (tmp_path / "full").mkdir()
    cases.write_table(tmp_path / "full" / "pfet_01v8_tt.csv", cases.grid_rows(LENGTHS), meta=META)
    cases.write_table(tmp_path / "full" / "pfet_01v8_tt_noise.csv", cases.noise_rows(LENGTHS), NOISE_COLUMNS,
                      meta=META)
    if record_rows is not None:
        cases.write_midpoint(tmp_path / "midpoint.csv", record_rows)
    return Tables("sky130", tmp_path / "full")


def passing_and_refused():
    return [cases.midpoint_row(low=1e-6, high=2e-6, inversion=inversion) for inversion in midpoint.INVERSIONS] + [
        cases.midpoint_row(low=2e-6, high=4e-6, inversion="weak", misses={"id_w": 0.08}),
        cases.midpoint_row(low=2e-6, high=4e-6, inversion="moderate"),
        cases.midpoint_row(low=2e-6, high=4e-6, inversion="strong"),
    ]


@pytest.mark.parametrize("length", [1.5e-6, 2e-6 * (1 - 1e-4), 2e-6, 4e-6])
def test_lengths_outside_a_refused_pair_are_looked_up(tmp_path, length):
    point = tables(tmp_path, passing_and_refused()).lookup("pfet_01v8", "tt", length, 0.6, gm_id=12.5)
    assert point.length == length


@pytest.mark.parametrize("length", [2e-6 * (1 + 1e-4), 2.8e-6, 4e-6 * (1 - 1e-4)])
def test_lengths_inside_a_refused_pair_fail_with_the_pair_and_its_miss(tmp_path, length):
    with pytest.raises(GmidError, match=r"between the grid lengths 2 and 4 um, where the lookup missed a second "
                                        r"simulation by \+8.0 % in id_w \(weak inversion"):
        tables(tmp_path, passing_and_refused()).lookup("pfet_01v8", "tt", length, 0.6, gm_id=12.5)


def test_a_missing_record_fails_between_grid_lengths_only(tmp_path):
    chosen = tables(tmp_path)
    assert chosen.lookup("pfet_01v8", "tt", 2e-6, 0.6, gm_id=12.5).length == 2e-6
    with pytest.raises(GmidError, match="midpoint record .* is missing"):
        chosen.lookup("pfet_01v8", "tt", 1.5e-6, 0.6, gm_id=12.5)


@pytest.mark.parametrize("rows, message", [
    (lambda rows: rows[:3], "does not match the length grid of pfet_01v8: 1 pairs unprobed"),
    (lambda rows: [row.replace("2e-06,4e-06,2.82843e-06", "2e-06,3e-06,2.44949e-06") for row in rows],
     "does not match the length grid"),
    (lambda rows: rows[:1] + [rows[1].replace("moderate", "middling")] + rows[2:], "inversion 'middling'"),
    (lambda rows: rows[:1] + [rows[1].rsplit(",", 1)[0]] + rows[2:], "14 fields, expected 15"),
    (lambda rows: rows[:1] + [rows[1].replace(",12,", ",twelve,")] + rows[2:], "could not convert"),
    (lambda rows: rows[:1] + [rows[1].replace(",12,", ",nan,")] + rows[2:], "not finite and positive"),
    (lambda rows: rows[:1] + [rows[1].replace("1.41421e-06", "1.5e-06")] + rows[2:], "is not the midpoint"),
    (lambda rows: [], "no rows"),
])
def test_a_garbled_record_fails(tmp_path, rows, message):
    chosen = tables(tmp_path, rows(passing_and_refused()))
    with pytest.raises(GmidError, match=message):
        chosen.lookup("pfet_01v8", "tt", 1.5e-6, 0.6, gm_id=12.5)


def test_a_record_with_other_columns_fails(tmp_path):
    path = cases.write_midpoint(tmp_path / "midpoint.csv", passing_and_refused())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].replace("gm_gds_sim", "gds_sim")] + lines[3:]) + "\n")
    with pytest.raises(GmidError, match="columns are"):
        midpoint.read_record(path)


def test_a_record_without_the_header_fails(tmp_path):
    path = cases.write_midpoint(tmp_path / "midpoint.csv", passing_and_refused())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(GmidError, match="no eupyx gmid header"):
        midpoint.read_record(path)


# reading the check's own simulation

def test_missing_or_non_positive_figures_from_ngspice_fail(tmp_path):
    probe = midpoint.Probe("pfet_01v8", 1e-6, 2e-6, "weak", 20.0, 0.4, {})
    plan = type("Plan", (), {"width": 5e-6})()
    with pytest.raises(SimulationError, match="figure cgg1 was not printed"):
        midpoint.read("id1 = 1e-6\ngm1 = 2e-5\ngds1 = 1e-7\n", plan, [probe])
    with pytest.raises(GmidError, match="cgg = -1e-14 is not positive"):
        midpoint.read("id1 = 1e-6\ngm1 = 2e-5\ngds1 = 1e-7\ncgg1 = -1e-14\n", plan, [probe])


def test_the_check_names_a_vds_on_the_grid():
    import numpy as np

    with pytest.raises(GmidError, match="strictly between grid values"):
        midpoint._around(np.array([0.3, 0.6, 0.9]), 0.6)


# the committed records: every pair holds, or is a listed miss

def committed():
    found = []
    for kit in ("sky130", "sg13g2"):
        path = ROOT / "views" / kit / "gmid" / "midpoint.csv"
        pairs = {}
        for item in midpoint.read_record(path):
            pairs.setdefault((kit, item.probe.device, item.probe.low, item.probe.high), []).append(item)
        for key, results in pairs.items():
            listed = LISTED.get((key[0], key[1], round(key[2] * 1e6, 6), round(key[3] * 1e6, 6)))
            marks = [pytest.mark.xfail(reason=listed, strict=True)] if listed else []
            found.append(pytest.param(results, id=f"{key[0]}-{key[1]}-{key[2] * 1e6:g}-{key[3] * 1e6:g}um",
                                      marks=marks))
    return found


@pytest.mark.parametrize("results", committed())
def test_each_pair_of_the_committed_record_holds(results):
    assert len(results) == len(midpoint.INVERSIONS)
    failed = [(item.probe.inversion, figure, f"{100 * item.miss(figure):+.1f} %")
              for item in results for figure in item.failures()]
    assert failed == []
