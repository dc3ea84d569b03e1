"""Table reading and lookup on small generated tables."""

import math

import pytest

from eupyx.gmid import GmidError, Tables
from eupyx.gmid.table import COLUMNS, NOISE_COLUMNS, DeviceTable, read_csv
from eupyx.kits import KitError
from tests.cases import gmid_points as cases


def table(tmp_path, rows, noise=None):
    path = cases.write_table(tmp_path / "table.csv", rows)
    meta, data = read_csv(path, COLUMNS)
    noise_data = None
    if noise is not None:
        _, noise_data = read_csv(cases.write_table(tmp_path / "noise.csv", noise, NOISE_COLUMNS), NOISE_COLUMNS)
    return DeviceTable(meta, data, noise_data, "test table")


@pytest.fixture
def grid(tmp_path):
    return table(tmp_path, cases.grid_rows(), cases.noise_rows())


# monotonic branch

@pytest.mark.parametrize("descending", [False, True])
def test_gm_id_is_found_past_the_peak_in_either_row_order(tmp_path, descending):
    humped = table(tmp_path, cases.humped_rows(descending))
    # 14 /V is met at 0.15 V before the peak and at 0.675 V after it
    point = humped.point(1e-6, 0.6, gm_id=14.0)
    assert point["vgs"] == pytest.approx(0.675, abs=1e-6)


@pytest.mark.parametrize("query", [19.5, 9.0])
def test_query_near_either_end_of_the_branch(tmp_path, query):
    humped = table(tmp_path, cases.humped_rows())
    expected = 0.3 + (20 - query) / 16
    assert humped.point(1e-6, 0.6, gm_id=query)["vgs"] == pytest.approx(expected, abs=1e-6)


def test_second_hump_bounds_the_branch(tmp_path):
    rows = cases.humped_rows()
    # a dip and a lower second peak, as the shortest sky130 pfet shows: 20 /V at 0.3 V, 14 at 0.5 V, 16 at 0.6 V
    for row in rows:
        vgs = row[3]
        if 0.35 <= vgs <= 0.6:
            factor = (14 + 2 * (vgs - 0.5) / 0.1 * (vgs > 0.5) + 6 * (0.5 - vgs) / 0.15 * (vgs < 0.5)) / (row[5] / row[4])
            row[5] *= factor
    humped = table(tmp_path, rows)
    with pytest.raises(GmidError, match="above this length's maximum of 16 /V"):
        humped.point(1e-6, 0.6, gm_id=18.0)
    assert humped.point(1e-6, 0.6, gm_id=15.0)["vgs"] > 0.6


def test_higher_second_peak_starts_the_branch(tmp_path):
    rows = cases.humped_rows()
    # a low early peak of 11 /V at 0.05 V, a dip to 10 /V, then the usual rise to 20 /V at 0.3 V
    for row, target in zip(rows[:3], (10.5, 11.0, 10.0)):
        row[5] = target * row[4]
    humped = table(tmp_path, rows)
    assert humped.point(1e-6, 0.6, gm_id=19.0)["vgs"] == pytest.approx(0.3 + 1 / 16, abs=1e-6)


# interpolation

def test_grid_point_returns_the_stored_row(grid):
    row = cases.grid_rows()[7]
    point = grid.point(row[0], row[2], row[1], vgs=row[3])
    # the file keeps nine digits
    assert point["id_w"] == pytest.approx(row[4], rel=1e-8)
    assert point["cgg_w"] == pytest.approx(row[8], rel=1e-8)


def test_length_between_grid_lines_is_interpolated_on_a_log_scale(grid):
    low = grid.point(1e-6, 0.6, gm_id=14.0)
    high = grid.point(2e-6, 0.6, gm_id=14.0)
    middle = grid.point(math.sqrt(2) * 1e-6, 0.6, gm_id=14.0)
    assert middle["id_w"] == pytest.approx(math.sqrt(low["id_w"] * high["id_w"]), rel=1e-9)
    assert middle["vgs"] == pytest.approx(0.5 * (low["vgs"] + high["vgs"]), rel=1e-9)


def test_id_w_and_vgs_queries_agree_with_gm_id(grid):
    by_gm_id = grid.point(1e-6, 0.45, 0.1, gm_id=12.0)
    by_current = grid.point(1e-6, 0.45, 0.1, id_w=by_gm_id["id_w"])
    by_vgs = grid.point(1e-6, 0.45, 0.1, vgs=by_gm_id["vgs"])
    assert by_current["vgs"] == pytest.approx(by_gm_id["vgs"], abs=1e-6)
    assert by_vgs["id_w"] == pytest.approx(by_gm_id["id_w"], rel=1e-6)


def test_noise_figures_are_interpolated_in_gm_id(grid):
    noise = grid.noise_point(1e-6, 12.5)
    assert noise["gamma"] == pytest.approx(0.75)


# queries off the table

@pytest.mark.parametrize("query, message", [
    (dict(length=0.9e-6, vds=0.6, gm_id=12), "L = 9e-07 is outside"),
    (dict(length=2.1e-6, vds=0.6, gm_id=12), "L = 2.1e-06 is outside"),
    (dict(length=1e-6, vds=0.7, gm_id=12), "VDS = 0.7 is outside"),
    (dict(length=1e-6, vds=0.2, gm_id=12), "VDS = 0.2 is outside"),
    (dict(length=1e-6, vds=0.6, vsb=0.4, gm_id=12), "VSB = 0.4 is outside"),
    (dict(length=1e-6, vds=0.6, gm_id=20.1), "above this length's maximum"),
    (dict(length=1e-6, vds=0.6, gm_id=8.7), "below the table's least"),
    (dict(length=1e-6, vds=0.6, id_w=1e9), "ID/W = 1e\\+09 A/m is outside"),
    (dict(length=1e-6, vds=0.6, vgs=1.1), "VGS = 1.1 V is outside"),
    (dict(length=1e-6, vds=0.6), "exactly one"),
    (dict(length=1e-6, vds=0.6, gm_id=12, vgs=0.5), "exactly one"),
])
def test_query_off_the_table_fails(grid, query, message):
    with pytest.raises(GmidError, match=message):
        grid.point(**query)


@pytest.mark.parametrize("gm_id", [9.9, 19.1])
def test_noise_query_outside_the_subset_fails(grid, gm_id):
    with pytest.raises(GmidError, match="outside the noise subset"):
        grid.noise_point(1e-6, gm_id)


def test_unknown_kit_device_and_corner_fail(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Tables("nokit", tmp_path)
    tables = Tables("sky130", tmp_path)
    with pytest.raises(GmidError, match="unknown device 'pfet_99'"):
        tables.device("pfet_99", "tt")
    with pytest.raises(GmidError, match="unknown corner 'sf'"):
        tables.device("pfet_01v8", "sf")


# damaged files

def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="is missing"):
        Tables("sky130", tmp_path).lookup("pfet_01v8", "tt", 1e-6, 0.9, gm_id=10)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1] + [lines[-1].rsplit(",", 1)[0]], "13 fields, expected 14"),
    (lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:], "is not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(",", ",nan,", 1).replace(",,", ",").rsplit(",", 1)[0]] + lines[6:],
     "is not finite"),
    (lambda lines: lines[:-1], "do not fill"),
    (lambda lines: lines[1:], "no eupyx gmid header"),
    (lambda lines: lines[:2] + ["length,vsb,vds"] + lines[3:], "columns are"),
    (lambda lines: lines[:3], "no eupyx gmid header"),
])
def test_damaged_table_fails(tmp_path, damage, message):
    path = cases.write_table(tmp_path / "table.csv", cases.grid_rows())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(GmidError, match=message):
        meta, data = read_csv(path, COLUMNS)
        DeviceTable(meta, data, None, "damaged")


def test_repeated_grid_point_fails(tmp_path):
    rows = cases.grid_rows()
    rows[1] = list(rows[0])
    with pytest.raises(GmidError, match="repeated or missing"):
        table(tmp_path, rows)


def tables_on_disk(tmp_path, noise_meta="kit=sky130 device=pfet_01v8 corner=tt width=5e-06",
                   meta="kit=sky130 device=pfet_01v8 corner=tt width=5e-06"):
    cases.write_table(tmp_path / "pfet_01v8_tt.csv", cases.grid_rows(), meta=meta)
    cases.write_table(tmp_path / "pfet_01v8_tt_noise.csv", cases.noise_rows(), NOISE_COLUMNS, meta=noise_meta)
    return Tables("sky130", tmp_path)


def test_tables_on_disk_are_read(tmp_path):
    point = tables_on_disk(tmp_path).lookup("pfet_01v8", "tt", 1e-6, 0.6, gm_id=12.5)
    assert point.gamma == pytest.approx(0.75)


@pytest.mark.parametrize("meta, noise_meta, message", [
    ("kit=sky130 device=pfet_01v8 corner=tt width=5e-06", "kit=sky130 device=nfet_01v8 corner=tt width=5e-06",
     "noise.csv is for sky130 nfet_01v8 tt"),
    ("kit=sky130 device=pfet_01v8 corner=ss_hot width=5e-06", "kit=sky130 device=pfet_01v8 corner=tt width=5e-06",
     "tt.csv is for sky130 pfet_01v8 ss_hot"),
    ("kit=sky130 device=pfet_01v8 corner=tt width=7.5e-06", "kit=sky130 device=pfet_01v8 corner=tt width=5e-06",
     "swept at width 7.5e-06"),
    ("kit=sky130 device=pfet_01v8 corner=tt", "kit=sky130 device=pfet_01v8 corner=tt width=5e-06",
     "swept at width None"),
])
def test_table_of_another_device_corner_or_width_fails(tmp_path, meta, noise_meta, message):
    with pytest.raises(GmidError, match=message):
        tables_on_disk(tmp_path, noise_meta, meta).device("pfet_01v8", "tt")
