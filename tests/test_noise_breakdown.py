"""The noise study's per-device breakdown: its reading of ngspice's summary and its groups."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "noise"))

import breakdown  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_fingers_add_in_quadrature_and_parts_are_left_out():
    devices = breakdown.per_device((CASES / "noise_summary.txt").read_text())
    assert devices["csa.mbp"] == pytest.approx(5.0e-5)
    assert devices["shaper.r2"] == pytest.approx(1.2e-5)
    assert devices["bias.rvref"] == pytest.approx(6.0e-6)
    assert devices["csa.input.xm1_3"] == pytest.approx(8.0e-6)


def test_groups_are_in_electrons():
    devices = breakdown.per_device((CASES / "noise_summary.txt").read_text())
    groups = breakdown.grouped(devices, 1e-6)
    assert groups["csa: bias generators (mirror diode, replicas, diodes)"] == pytest.approx(50)
    assert groups["shaper: R2 and R_int"] == pytest.approx(12)
    assert groups["csa: M1"] == pytest.approx(8)
    # generators and vref in the budget, the shaper's R2 and M1 not
    assert breakdown.budget(groups) == pytest.approx(math.hypot(50, 6))


def test_an_unread_line_fails():
    with pytest.raises(breakdown.BreakdownError, match="unparsed"):
        breakdown.per_device("onoise_total.m.xdut.xcsa.xmbp_0.msky130_fd_pr__nfet_01v8 3.0e-05\n")


def test_an_element_outside_the_afe_fails():
    with pytest.raises(breakdown.BreakdownError, match="no device of the afe"):
        breakdown.per_device("onoise_total_r.rload = 1e-6\n")


def test_a_device_of_no_group_fails():
    with pytest.raises(breakdown.BreakdownError, match="in no group"):
        breakdown.grouped({"nokit.m1": 1e-6}, 1e-6)


def test_an_empty_summary_and_a_zero_gain_fail():
    with pytest.raises(breakdown.BreakdownError, match="names no device"):
        breakdown.per_device("onoise_total = 1e-6\n")
    with pytest.raises(breakdown.BreakdownError, match="V per electron"):
        breakdown.grouped({"csa.mbp": 1e-6}, 0.0)


def test_two_resistors_against_ngspice_total_and_a_hand_calculation(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "noise_two_resistors.sp").read_text())
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    devices = breakdown.per_device((tmp_path / "totals.txt").read_text())
    assert set(devices) == {"csa.rfilterp", "csa.rdeg3"}

    # the parts add up to ngspice's own total
    total = float(next(line.split()[-1] for line in run.stdout.splitlines() if line.startswith("onoise_total")))
    assert math.hypot(*devices.values()) == pytest.approx(total, rel=1e-4)

    # calculated: 4kT of 10k || 20k onto 1 pF from 1 kHz to 10 MHz; 10k gives twice 20k's power
    kt4 = 4 * 1.380649e-23 * 300.15
    parallel = 10e3 * 20e3 / 30e3
    corner = 1 / (2 * math.pi * parallel * 1e-12)
    band = corner * (math.atan(10e6 / corner) - math.atan(1e3 / corner))
    assert total == pytest.approx(math.sqrt(kt4 * parallel * band), rel=0.01)
    assert devices["csa.rfilterp"] / devices["csa.rdeg3"] == pytest.approx(math.sqrt(2), rel=1e-3)
