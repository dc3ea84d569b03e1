"""The gm/ID sweeps against second simulations and hand calculations, and their failures."""

import math
import re

import numpy as np
import pytest

from eupyx import ngspice
from eupyx.cli import main
from eupyx.gmid import GmidError, Tables
from eupyx.gmid import midpoint, sweep
from eupyx.gmid.table import NOISE_COLUMNS
from eupyx.kits import load
from tests.cases import gmid_points as cases

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KT_Q = BOLTZMANN * 300.15 / CHARGE

# half the supply of each kit, and a VDS between grid lines
HALF = {"sky130": 0.9, "sg13g2": 0.6}
OFF_GRID_VDS = {"sky130": 0.75, "sg13g2": 0.55}
PMOS = {"sky130": "pfet_01v8", "sg13g2": "sg13_lv_pmos"}


@pytest.fixture(scope="session")
def folders(shared):
    def sweep_tt(kit):
        return lambda out: sweep.build(kit, out, corners=["tt"], progress=lambda message: None)

    return {kit: shared(f"gmid_{kit}", sweep_tt(kit)) for kit in ("sky130", "sg13g2")}


def tables(folders, kit):
    return Tables(kit, folders[kit] / "full")


def simulate(kit_name, deck, folder, names):
    kit = load(kit_name)
    title, _, rest = deck.partition("\n")
    return ngspice.run(f"{title}\n{ngspice.header(kit)}{rest}", folder, names, ngspice.init_lines(kit))


def test_every_view_is_written(folders):
    for kit, devices in (("sky130", ["pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"]), ("sg13g2", ["sg13_lv_pmos", "sg13_lv_nmos"])):
        for device in devices:
            summary = (folders[kit] / f"{device}.csv").read_text()
            assert summary.startswith("# written by eupyx gmid")
            assert (folders[kit] / "full" / f"{device}_tt.csv").is_file()
            assert (folders[kit] / "full" / f"{device}_tt_noise.csv").is_file()


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_lookup_at_a_grid_point_returns_the_stored_row(folders, kit):
    device = PMOS[kit]
    lines = (folders[kit] / "full" / f"{device}_tt.csv").read_text().splitlines()
    header = lines[2].split(",")
    row = dict(zip(header, map(float, lines[3 + len(lines) // 3].split(","))))
    point = tables(folders, kit).lookup(device, "tt", row["length"], row["vds"], row["vsb"], vgs=row["vgs"], noise=False)
    for name in ("id_w", "cgg_w", "vth", "ft"):
        assert getattr(point, name) == pytest.approx(row[name], rel=1e-6)


# second simulation of a point on no grid line

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_gm_and_cgg_agree_with_a_single_point_deck(folders, kit, tmp_path):
    device = PMOS[kit]
    length, vds = 0.65e-6, OFF_GRID_VDS[kit]
    table = tables(folders, kit)
    point = table.lookup(device, "tt", length, vds, gm_id=15.0)
    width = load(kit).GMID_WIDTH
    predicted = point.scaled(width)
    deck = cases.op_deck(load(kit), load(kit).GMID_DEVICES[device][0], -1, width, length, vds, predicted["id"],
                         round(point.vgs, 3))
    measured = simulate(kit, deck, tmp_path / "op", ["id_a", "vgs_v", "gm_s", "cgg_f"])
    assert measured["id_a"] == pytest.approx(predicted["id"], rel=0.005)
    assert measured["gm_s"] == pytest.approx(predicted["gm"], rel=0.03)
    assert measured["cgg_f"] == pytest.approx(predicted["cgg"], rel=0.05)
    assert measured["vgs_v"] == pytest.approx(point.vgs, abs=0.01)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_the_midpoint_checks_own_figures_agree_with_a_single_point_deck(folders, kit, tmp_path):
    """The record's simulated side against the gate-servo deck, at the moderate-inversion probe of 0.5 to 0.6 um."""
    record = midpoint.read_record(folders[kit] / "midpoint.csv")
    device = PMOS[kit]
    kit_module = load(kit)
    width = kit_module.GMID_WIDTH
    chosen, = [item for item in record if item.probe.device == device and item.probe.inversion == "moderate"
               and item.probe.check == "length" and item.probe.vds == kit_module.GMID_CHECK_VDS[0]
               and math.isclose(item.probe.low, 0.5e-6) and math.isclose(item.probe.high, 0.6e-6)]
    simulated = chosen.simulated
    deck = cases.op_deck(kit_module, kit_module.GMID_DEVICES[device][0], -1, width, chosen.probe.length,
                         chosen.probe.vds, simulated["id_w"] * width, round(chosen.probe.vgs, 3))
    measured = simulate(kit, deck, tmp_path / "op", ["id_a", "vgs_v", "gm_s", "cgg_f"])
    assert measured["vgs_v"] == pytest.approx(chosen.probe.vgs, abs=1e-3)
    assert measured["gm_s"] / measured["id_a"] == pytest.approx(simulated["gm_id"], rel=0.01)
    assert measured["cgg_f"] / width == pytest.approx(simulated["cgg_w"], rel=0.01)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_noise_figures_agree_with_the_simulators_own_split(folders, kit, tmp_path):
    device = PMOS[kit]
    kit_module = load(kit)
    width = kit_module.GMID_WIDTH
    rows = tables(folders, kit).device(device, "tt").noise[0.5e-6]
    row = dict(zip(NOISE_COLUMNS, rows[np.argmin(np.abs(rows[:, 1] - 16.0))]))
    deck = cases.noise_deck(kit_module, kit_module.GMID_DEVICES[device][0], -1, width, row["length"], HALF[kit], row["vgs"])
    folder = tmp_path / "noise"
    gm = simulate(kit, deck, folder, ["gm_s"])["gm_s"]
    split = cases.noise_split((folder / "run.log").read_text())
    white = split["1meg"][0] - split["1meg"][1]
    assert gm == pytest.approx(row["gm_w"] * width, rel=0.01)
    assert white / (4 * BOLTZMANN * 300.15 * gm) == pytest.approx(row["gamma"], rel=0.03)
    assert split["1k"][1] / gm ** 2 * width == pytest.approx(row["svg_1k_w"], rel=0.03)
    assert math.log10(split["100"][1] / split["1k"][1]) == pytest.approx(row["flicker_slope"], abs=0.02)


# hand calculations

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_weak_inversion_gm_id_follows_the_subthreshold_slope(folders, kit):
    table = tables(folders, kit).device(PMOS[kit], "tt")
    curve = table.curve(list(table.lengths).index(1e-6), 0, list(table.vdss).index(HALF[kit]))
    index = int(np.argmax(curve.gm_id[1:-1])) + 1
    current, vgs = curve.values["id_w"], curve.vgs
    swing = (vgs[index + 1] - vgs[index - 1]) / math.log10(current[index + 1] / current[index - 1])
    slope_factor = swing / (math.log(10) * KT_Q)
    assert 1.0 < slope_factor < 2.0
    assert curve.gm_id[index] == pytest.approx(1 / (slope_factor * KT_Q), rel=0.1)


# measured at L = 4 um, gm/ID = 4 /V and half the supply: the models' channel noise is well above
# the long-channel 2/3 for every device but sg13_lv_nmos
LONG_CHANNEL_MISSES = {
    "pfet_01v8": "listed miss: gamma 0.93, 1.39 times 2/3",
    "nfet_01v8": "listed miss: gamma 2.05, 3.1 times 2/3",
    "nfet_01v8_lvt": "listed miss: gamma 1.71, 2.6 times 2/3",
    "sg13_lv_pmos": "listed miss: gamma 1.56, 2.3 times 2/3",
}


@pytest.mark.parametrize("kit, device", [
    pytest.param(kit, device, marks=[pytest.mark.xfail(strict=True, reason=LONG_CHANNEL_MISSES[device])]
                 if device in LONG_CHANNEL_MISSES else [])
    for kit, device in (("sky130", "pfet_01v8"), ("sky130", "nfet_01v8"), ("sky130", "nfet_01v8_lvt"),
                        ("sg13g2", "sg13_lv_pmos"), ("sg13g2", "sg13_lv_nmos"))
])
def test_long_device_gamma_is_two_thirds(folders, kit, device):
    point = tables(folders, kit).lookup(device, "tt", 4e-6, HALF[kit], gm_id=4.0)
    assert point.vdsat < HALF[kit]
    assert point.gamma == pytest.approx(2 / 3, rel=0.3)


# the noise split on spectra from a formula

def spectrum(white=2e-24, amplitude=3e-20, slope=1.0, rise=0.0):
    frequency = 10.0 * 10 ** (np.arange(41) / 5)
    return frequency, amplitude / frequency ** slope + white * (1 + rise * (frequency / 1e9) ** 2)


@pytest.mark.parametrize("slope, rise", [(1.0, 0.0), (0.84, 0.0), (1.2, 3.0)])
def test_noise_split_recovers_white_flicker_and_slope(slope, rise):
    white, flicker, measured = sweep.split_noise(*spectrum(slope=slope, rise=rise))
    assert white == pytest.approx(2e-24, rel=1e-4)
    assert flicker == pytest.approx(3e-20 / 1e3 ** slope, rel=1e-3)
    assert measured == pytest.approx(slope, abs=1e-4)


def test_spectrum_without_flicker_fails():
    frequency, _ = spectrum()
    with pytest.raises(GmidError, match="no falling flicker part"):
        sweep.split_noise(frequency, np.full(len(frequency), 2e-24))


def test_spectrum_without_a_ten_hertz_point_fails():
    frequency, values = spectrum()
    with pytest.raises(GmidError, match="no point at 10 Hz"):
        sweep.split_noise(frequency[1:], values[1:])


# failed runs write nothing

def broken_deck(original):
    def deck(plan, device, corner):
        text, files = original(plan, device, corner)
        return text.replace(".control", "Xbroken d g nosuchcell\n.control", 1), files
    return deck


def silent_deck(original):
    def deck(plan, device, corner):
        text, files = original(plan, device, corner)
        return re.sub(r"^wrdata .*$", "", text, flags=re.M), files
    return deck


@pytest.mark.parametrize("damage, error, message", [
    (broken_deck, ngspice.SimulationError, "ngspice"),
    (silent_deck, GmidError, "wrote no data"),
])
def test_failed_run_writes_no_table(monkeypatch, tmp_path, damage, error, message):
    monkeypatch.setattr(sweep, "dc_deck", damage(sweep.dc_deck))
    with pytest.raises(error, match=message):
        sweep.build("sg13g2", tmp_path, corners=["tt"], progress=lambda message: None)
    assert not list(tmp_path.rglob("*.csv"))


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--corner", "sf"], "unknown corner 'sf'"),
    (["--kit", "sky130", "--device", "pfet_99"], "unknown device 'pfet_99'"),
    (["--kit", "sky130", "--jobs", "0"], "--jobs must be 1 or more"),
])
def test_command_line_refuses_bad_input(tmp_path, capsys, arguments, message):
    assert main(["gmid", *arguments, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.csv"))


def test_progress_counts_runs(tmp_path):
    said = []
    sweep.build("sg13g2", tmp_path, corners=["tt"], devices=["sg13_lv_nmos"], progress=said.append)
    assert said[0] == f"gmid sg13g2: 2 runs planned on {sweep.cores()} workers"
    assert said[-1].endswith("2 of 2 runs")


def test_plot_writes_a_chart_per_device_and_one_per_kit(folders, tmp_path):
    from eupyx.gmid.plot import plot

    written = plot("sg13g2", folders["sg13g2"], tmp_path / "chart.png")
    assert [path.name for path in written] == ["sg13_lv_pmos.png", "sg13_lv_nmos.png", "chart.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in written)


def test_plot_without_tables_fails(tmp_path):
    from eupyx.gmid.plot import plot

    with pytest.raises(GmidError, match="is missing"):
        plot("sg13g2", tmp_path)
