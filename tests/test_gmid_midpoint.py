"""The lookup between grid lengths and grid VDS values: the midpoint check, its record and its refusals."""

import math
from pathlib import Path

import numpy as np
import pytest

from eupyx import ngspice
from eupyx.gmid import GmidError, Tables
from eupyx.gmid import midpoint, sweep
from eupyx.gmid.plan import plan
from eupyx.gmid.table import NOISE_COLUMNS, read_wrdata
from eupyx.kits import load
from tests.cases import gmid_points as cases
from tests.cases import review_point as review
from tests.cases.midpoint_misses import LISTED

ROOT = Path(__file__).resolve().parents[1]
LENGTHS = (1e-6, 2e-6, 4e-6)
GRID_VDS = (0.1, 0.3, 0.6, 0.9)


def result(misses=None, device="pfet_01v8", low=1e-6, high=2e-6, inversion="moderate", tmp_path=None, **where):
    row = cases.midpoint_row(device, low, high, inversion, misses, **where)
    return midpoint.read_record(cases.write_midpoint(tmp_path / "one.csv", [row]))[0]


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
    assert chosen[("pfet_01v8", "tt", "id_w")].probe.low == 2e-6
    assert chosen[("pfet_01v8", "tt", "gm_gds")].probe.low == 1e-6


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_keeps_corners_apart(tmp_path, reverse):
    typical = result({"gm_gds": -0.05}, tmp_path=tmp_path)
    slow = result({"gm_gds": -0.2}, corner="ss_hot", tmp_path=tmp_path)
    chosen = midpoint.worst([slow, typical] if reverse else [typical, slow])
    assert chosen[("pfet_01v8", "tt", "gm_gds")].miss("gm_gds") == pytest.approx(-0.05)
    assert chosen[("pfet_01v8", "ss_hot", "gm_gds")].miss("gm_gds") == pytest.approx(-0.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_refused_pair_names_its_worst_figure_against_its_tolerance(tmp_path, reverse):
    # 4 % in id_w is 1.33 tolerances; 12 % in gm_gds is 1.2, so id_w is named
    one = result({"id_w": 0.04}, inversion="weak", tmp_path=tmp_path)
    two = result({"gm_gds": -0.12}, inversion="strong", tmp_path=tmp_path)
    refused = midpoint.refusals([two, one] if reverse else [one, two])
    assert [(item.figure, item.inversion) for item in refused[("pfet_01v8", "tt")]] == [("id_w", "weak")]


@pytest.mark.parametrize("reverse", [False, True])
def test_misses_at_two_corners_are_refused_apart(tmp_path, reverse):
    typical = result({"id_w": 0.04}, tmp_path=tmp_path)
    cold = result({"gm_gds": -0.3}, corner="ff_cold", tmp_path=tmp_path)
    refused = midpoint.refusals([cold, typical] if reverse else [typical, cold])
    assert [item.figure for item in refused[("pfet_01v8", "tt")]] == ["id_w"]
    assert [item.figure for item in refused[("pfet_01v8", "ff_cold")]] == ["gm_gds"]


# refusals in the lookup, on small tables at two corners

def tables(tmp_path, record_rows=None, corners=("tt", "ss_hot")):
    (tmp_path / "full").mkdir()
    for corner in corners:
        meta = f"kit=sky130 device=pfet_01v8 corner={corner} width=5e-06"
        cases.write_table(tmp_path / "full" / f"pfet_01v8_{corner}.csv", cases.grid_rows(LENGTHS, GRID_VDS),
                          meta=meta)
        cases.write_table(tmp_path / "full" / f"pfet_01v8_{corner}_noise.csv", cases.noise_rows(LENGTHS),
                          NOISE_COLUMNS, meta=meta)
    if record_rows is not None:
        cases.write_midpoint(tmp_path / "midpoint.csv", record_rows)
    return Tables("sky130", tmp_path / "full")


def lookup(chosen, corner, length, vds=0.6):
    return chosen.lookup("pfet_01v8", corner, length, vds, gm_id=12.5)


def record(length_miss_at=None, edge_miss_at=None, length_vds=0.75):
    """A record at tt and ss_hot where every probe holds but those named: the length check's weak probe
    of 2 to 4 um misses ID/W by 8 %, the edge check's strong probe at 0.45 V misses gm/gds by 26 %."""
    rows = []
    for corner in ("tt", "ss_hot"):
        misses = {}
        if corner == length_miss_at:
            misses[(length_vds, 2e-6, "weak")] = {"id_w": 0.08}
        if corner == edge_miss_at:
            misses[(0.45, 2e-6, "strong")] = {"gm_gds": -0.26}
        rows += cases.record_rows(LENGTHS, corner, misses=misses)
    return rows


@pytest.mark.parametrize("length", [1.5e-6, 2e-6 * (1 - 1e-4), 2e-6, 4e-6])
def test_lengths_outside_a_refused_pair_are_looked_up(tmp_path, length):
    assert lookup(tables(tmp_path, record("tt")), "tt", length).length == length


@pytest.mark.parametrize("length", [2e-6 * (1 + 1e-4), 2.8e-6, 4e-6 * (1 - 1e-4)])
@pytest.mark.parametrize("vds", [0.6, 0.75, 0.3])
@pytest.mark.parametrize("length_vds", [0.75, 1.65])
def test_lengths_inside_a_refused_pair_fail_at_every_vds_with_the_pair_and_its_miss(tmp_path, length, vds,
                                                                                    length_vds):
    with pytest.raises(GmidError, match=r"pfet_01v8 at tt: L = .* between the grid lengths 2 and 4 um, where the "
                                        r"lookup missed a second simulation by \+8.0 % in id_w \(weak inversion "
                                        f"at VDS = {length_vds:g} V"):
        lookup(tables(tmp_path, record("tt", length_vds=length_vds)), "tt", length, vds)


@pytest.mark.parametrize("missing, served", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_a_miss_at_one_corner_refuses_that_corner_only(tmp_path, missing, served):
    chosen = tables(tmp_path, record(missing))
    assert lookup(chosen, served, 2.8e-6).length == 2.8e-6
    with pytest.raises(GmidError, match=f"pfet_01v8 at {missing}: L = 2.8 um"):
        lookup(chosen, missing, 2.8e-6)


@pytest.mark.parametrize("length, vds", [
    (2e-6, 0.45), (4e-6, 0.45), (2.8e-6, 0.3 + 1e-4), (2.8e-6, 0.6 - 1e-4), (2e-6 * (1 + 1e-4), 0.5),
])
def test_an_edge_miss_refuses_its_cell_at_its_corner(tmp_path, length, vds):
    chosen = tables(tmp_path, record(edge_miss_at="ss_hot"))
    assert lookup(chosen, "tt", length, vds).vds == vds
    with pytest.raises(GmidError, match=r"pfet_01v8 at ss_hot: .* lie in the cell of grid lengths 2 to 4 um and grid "
                                        r"VDS 0.3 to 0.6 V, where the lookup missed a second simulation by -26.0 % "
                                        r"in gm_gds \(strong inversion at VDS = 0.45 V"):
        lookup(chosen, "ss_hot", length, vds)


@pytest.mark.parametrize("length, vds", [
    (2e-6, 0.3), (2e-6, 0.6), (2.8e-6, 0.6), (2.8e-6, 0.3), (2e-6 * (1 - 1e-4), 0.45), (1.5e-6, 0.45),
    (4e-6, 0.2), (2.8e-6, 0.75),
])
def test_an_edge_miss_leaves_the_rest_of_the_table(tmp_path, length, vds):
    assert lookup(tables(tmp_path, record(edge_miss_at="ss_hot")), "ss_hot", length, vds).length == length


def test_a_missing_record_fails_off_the_grid_only(tmp_path):
    chosen = tables(tmp_path)
    assert lookup(chosen, "tt", 2e-6, 0.6).length == 2e-6
    for length, vds in ((1.5e-6, 0.6), (2e-6, 0.45)):
        with pytest.raises(GmidError, match="midpoint record .* is missing"):
            lookup(chosen, "tt", length, vds)


def replaced(rows, old, new, count=1):
    return [row.replace(old, new, count) if index == 1 else row for index, row in enumerate(rows)]


@pytest.mark.parametrize("rows, message", [
    (lambda rows: [row for row in rows if ",length,0.75,2e-06," not in row],
     r"length check at VDS = 0.75 V\): 1 pairs unprobed"),
    (lambda rows: [row for row in rows if ",edge,0.2," not in row], "at the VDS values"),
    (lambda rows: [row for row in rows if ",tt," not in row], "holds no rows for pfet_01v8 at tt"),
    (lambda rows: [row.replace(",ss_hot,", ",sf,") for row in rows], "names corners that kit sky130 does not have: sf"),
    (lambda rows: replaced(rows, "moderate", "middling"), "inversion 'middling'"),
    (lambda rows: replaced(rows, ",length,", ",width,"), "check 'width'"),
    (lambda rows: replaced(rows, ",tt,", ",,"), "device or corner is empty"),
    (lambda rows: replaced(rows, ",0.75,", ",zero,"), "could not convert"),
    (lambda rows: rows[:1] + [rows[1].rsplit(",", 1)[0]] + rows[2:], "17 fields, expected 18"),
    (lambda rows: replaced(rows, ",12,", ",twelve,"), "could not convert"),
    (lambda rows: replaced(rows, ",12,", ",nan,"), "not finite and positive"),
    (lambda rows: replaced(rows, "1.41421e-06", "1.5e-06"), "is not the midpoint"),
    (lambda rows: [], "no rows"),
])
def test_a_garbled_record_fails(tmp_path, rows, message):
    chosen = tables(tmp_path, rows(record()))
    with pytest.raises(GmidError, match=message):
        lookup(chosen, "tt", 1.5e-6)


@pytest.mark.parametrize("column", ["corner", "check", "vds"])
def test_a_record_without_a_column_fails(tmp_path, column):
    path = cases.write_midpoint(tmp_path / "midpoint.csv", record())
    lines = path.read_text().splitlines()
    index = lines[2].split(",").index(column)
    cut = [",".join(field for number, field in enumerate(line.split(",")) if number != index) for line in lines[2:]]
    path.write_text("\n".join(lines[:2] + cut) + "\n")
    with pytest.raises(GmidError, match="columns are"):
        midpoint.read_record(path)


def test_a_record_without_the_header_fails(tmp_path):
    path = cases.write_midpoint(tmp_path / "midpoint.csv", record())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(GmidError, match="no eupyx gmid header"):
        midpoint.read_record(path)


# writing and merging the record

def test_the_record_reads_back_as_written(tmp_path):
    written = midpoint.read_record(cases.write_midpoint(tmp_path / "case.csv", record("ss_hot", "tt")))
    path = tmp_path / "midpoint.csv"
    path.write_text(midpoint.record_text(load("sky130"), written))
    again = midpoint.read_record(path)
    assert [item.probe for item in again] == [item.probe for item in written]
    assert [item.simulated for item in again] == [item.simulated for item in written]
    assert path.read_text().splitlines()[1].startswith("# kit=sky130 check_vds=0.75,1.65 edge_vds=0.2,0.45 vsb=0")


def test_a_run_of_some_corners_keeps_the_other_corners_rows(tmp_path):
    earlier = midpoint.read_record(cases.write_midpoint(tmp_path / "earlier.csv", record("tt", "ss_hot")))
    fresh = [item for item in midpoint.read_record(cases.write_midpoint(tmp_path / "fresh.csv", record()))
             if item.probe.corner == "tt"]
    merged = midpoint.merged(load("sky130"), ["tt"], fresh, earlier)
    assert [item.probe.corner for item in merged] == ["tt"] * len(fresh) + ["ss_hot"] * (len(earlier) - len(fresh))
    assert merged[:len(fresh)] == fresh
    assert set(midpoint.refusals(merged)) == {("pfet_01v8", "ss_hot")}


def test_merging_a_fresh_result_of_another_corner_or_an_unknown_corner_fails(tmp_path):
    rows = midpoint.read_record(cases.write_midpoint(tmp_path / "case.csv", record()))
    with pytest.raises(GmidError, match="ss_hot, which was not swept"):
        midpoint.merged(load("sky130"), ["tt"], rows, [])
    strange = midpoint.read_record(cases.write_midpoint(tmp_path / "strange.csv",
                                                        [row.replace(",ss_hot,", ",sf,") for row in record()]))
    with pytest.raises(GmidError, match="corners that kit sky130 does not have: sf"):
        midpoint.merged(load("sky130"), ["tt"], [], strange)


@pytest.mark.parametrize("edges, message", [
    ((0.3,), "VDS of 0.3 V is not strictly between grid values"),
    ((1.9,), "VDS of 1.9 V is not strictly between"),
    ((0.05,), "VDS of 0.05 V is not strictly between"),
    ((0.45, 0.45), "names a VDS twice"),
    ((0.75,), "names a VDS twice"),
])
def test_a_kit_whose_check_sits_on_its_grid_fails(monkeypatch, edges, message):
    monkeypatch.setattr(load("sky130"), "GMID_EDGE_VDS", edges)
    with pytest.raises(GmidError, match=message):
        plan("sky130")


# reading the check's own simulation

def simulated_columns(cgg=1e-14, gds=1e-7, frequency=1e6):
    probe = midpoint.Probe("pfet_01v8", "tt", "edge", 0.45, 1e-6, 2e-6, "weak", 20.0, 0.4, {})
    chosen = plan("sky130")
    names = midpoint.drain_currents([probe]) + midpoint.op_vectors(chosen, [probe])
    values = (np.array([value]) for value in (-1e-6, 2e-5, gds))
    operating_point = {"scale": np.array([0.4]), **dict(zip(names, values))}
    ac = {"scale": np.array([frequency]), "i(vg1)": np.array([1e-9 - 2j * math.pi * frequency * cgg])}
    return operating_point, ac, chosen, [probe]


def test_the_simulated_figures_are_read_from_the_columns():
    found, = midpoint.read(*simulated_columns())
    assert found.simulated["id_w"] == pytest.approx(1e-6 / 5e-6)
    assert found.simulated["gm_id"] == pytest.approx(20.0)
    assert found.simulated["gm_gds"] == pytest.approx(200.0)
    assert found.simulated["cgg_w"] == pytest.approx(1e-14 / 5e-6)


@pytest.mark.parametrize("damage, message", [
    (dict(cgg=-1e-14), r"VDS = 0.45 V\): cgg = -1e-14 is not positive"),
    (dict(gds=0.0), "gds = 0 is not positive"),
    (dict(gds=math.nan), "gds = nan is not positive"),
    (dict(frequency=1e3), "AC run is not at 1e\\+06 Hz"),
])
def test_non_positive_figures_or_another_frequency_fail(damage, message):
    with pytest.raises(GmidError, match=message):
        midpoint.read(*simulated_columns(**damage))


@pytest.mark.parametrize("side", [0, 1])
def test_a_vector_missing_from_the_simulation_fails(side):
    columns = list(simulated_columns())
    columns[side] = {"scale": columns[side]["scale"]}
    with pytest.raises(GmidError, match="the midpoint check's data lack"):
        midpoint.read(*columns)


def test_an_operating_point_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" g1 i(vd1) i(vd2)\n 0.5 1e-6 2e-6\n")
    with pytest.raises(GmidError, match="are not the 3 vectors asked for"):
        read_wrdata(path, ["i(vd1)", "i(vd2)", "i(vd3)"], 1)
    with pytest.raises(GmidError, match="ngspice wrote no data"):
        read_wrdata(tmp_path / "none.txt", ["i(vd1)"], 1)


def test_complex_columns_are_read_in_pairs_and_a_single_column_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency i(vg1) i(vg1) i(vg2) i(vg2)\n 1e6 1e-9 -3e-8 2e-9 -4e-8\n")
    columns = read_wrdata(path, ["i(vg1)", "i(vg2)"], 1, complex_values=True)
    assert columns["i(vg2)"][0] == pytest.approx(2e-9 - 4e-8j)
    path.write_text(" frequency i(vg1) i(vg2)\n 1e6 1e-9 2e-9\n")
    with pytest.raises(GmidError, match="are not the 2 vectors asked for"):
        read_wrdata(path, ["i(vg1)", "i(vg2)"], 1, complex_values=True)


def test_the_check_names_a_vds_on_the_grid():
    with pytest.raises(GmidError, match="strictly between grid values"):
        midpoint._around(np.array([0.3, 0.6, 0.9]), 0.6)


# the committed records: every group of probes holds, or is a listed miss that the lookup refuses

def committed_groups():
    found = {}
    for kit in ("sky130", "sg13g2"):
        for item in midpoint.read_record(ROOT / "views" / kit / "gmid" / "midpoint.csv"):
            probe = item.probe
            found.setdefault((kit, probe.device, probe.corner, probe.check, round(probe.vds, 6)), []).append(item)
    return found


def committed():
    params = []
    for key, results in committed_groups().items():
        listed = LISTED.get(key)
        marks = [pytest.mark.xfail(reason=listed, strict=True)] if listed else []
        params.append(pytest.param(results, id="-".join(map(str, key)), marks=marks))
    return params


@pytest.mark.parametrize("results", committed())
def test_each_group_of_the_committed_record_holds(results):
    pairs = {(item.probe.low, item.probe.high) for item in results}
    assert len(results) == len(pairs) * len(midpoint.INVERSIONS)
    failed = [(item.probe.low, item.probe.inversion, figure, f"{100 * item.miss(figure):+.1f} %")
              for item in results for figure in item.failures()]
    assert failed == []


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_committed_record_covers_every_device_and_corner(kit):
    module = load(kit)
    groups = {key[1:] for key in committed_groups() if key[0] == kit}
    expected = {(device, corner, check, round(vds, 6)) for device in module.GMID_DEVICES
                for corner in module.GMID_CORNERS for check, vds in midpoint.check_voltages(module)}
    assert groups == expected


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_miss_of_the_committed_record_is_refused_at_its_own_point(kit):
    results = [item for key, items in committed_groups().items() if key[0] == kit for item in items]
    refused = midpoint.refusals(results)
    grid = np.array(load(kit).GMID_VDS)
    missed = [item.probe for item in results if item.failures()]
    assert missed
    unrefused = [probe for probe in missed if midpoint.refusal(refused, probe.device, probe.corner, probe.length,
                                                               probe.vds, grid) is None]
    assert unrefused == []


# the review's point

@pytest.fixture(scope="module")
def review_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("review")
    sweep.build("sky130", out, corners=[review.CORNER], devices=[review.DEVICE], progress=lambda message: None)
    return out / "full"


def test_the_review_point_misses_by_more_than_the_tolerance(review_tables, tmp_path):
    kit = load("sky130")
    table = Tables("sky130", review_tables).device(review.DEVICE, review.CORNER)
    looked_up = table.point(review.LENGTH, review.VDS, vgs=review.VGS)
    measured = ngspice.run(review.op_deck(kit, review.CORNER), tmp_path / "op", ["id_a", "gm_s", "gds_s"],
                           ngspice.init_lines(kit))
    simulated = measured["gm_s"] / measured["gds_s"]
    assert looked_up["gm_gds"] == pytest.approx(review.GM_GDS_LOOKUP, rel=0.005)
    assert simulated == pytest.approx(review.GM_GDS_SIMULATED, rel=0.005)
    assert looked_up["gm_gds"] / simulated - 1 < -midpoint.TOLERANCES["gm_gds"]

    # on the grid length below, the same VDS misses alike, so the miss is the blend in VDS
    grid_length = table.point(0.42e-6, review.VDS, vgs=review.VGS)["gm_gds"]
    on_grid = ngspice.run(review.op_deck(kit, review.CORNER, length=0.42e-6), tmp_path / "grid",
                          ["gm_s", "gds_s"], ngspice.init_lines(kit))
    assert grid_length / (on_grid["gm_s"] / on_grid["gds_s"]) - 1 < -midpoint.TOLERANCES["gm_gds"]


def test_the_committed_record_refuses_the_review_point(review_tables):
    chosen = Tables("sky130", review_tables, ROOT / "views" / "sky130" / "gmid" / "midpoint.csv")
    with pytest.raises(GmidError, match=r"nfet_01v8 at ss_hot: L = 0.425 um and VDS = 0.464 V lie in the cell of "
                                        r"grid lengths 0.42 to 0.5 um and grid VDS 0.3 to 0.6 V, .* in gm_gds"):
        chosen.lookup(review.DEVICE, review.CORNER, review.LENGTH, review.VDS, vgs=review.VGS)
    assert chosen.lookup(review.DEVICE, review.CORNER, 0.42e-6, 0.6, vgs=review.VGS).vds == 0.6
    assert math.isclose(chosen.lookup(review.DEVICE, review.CORNER, 0.5e-6, 0.3, vgs=review.VGS).vgs, review.VGS)
