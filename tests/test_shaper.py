"""The shaper's description: integrator codes, trim, the switches' places, and its netlist."""

import re

import pytest

from eupyx import spice
from eupyx.circuit import Capacitor, Mos
from eupyx.kits import load
from frontend import shaper as design
from frontend.sizing import record

KIT = load("sky130")
NOMINAL = 562.5e3


@pytest.fixture(scope="module")
def cell():
    return design.shaper(KIT)


def devices(cell):
    return {device.name: device for device in cell.devices}


# codes and trim

@pytest.mark.parametrize("code, expected", [(0, 150e3), (1, 562.5e3), (2, 1087.5e3), (3, 1500e3)])
def test_r_int_at_each_code(code, expected):
    assert design.r_int(code, NOMINAL) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("code", [-1, 4])
def test_a_code_past_either_end_fails(code):
    with pytest.raises(ValueError, match=f"shaping code {code} is not 0 to 3"):
        design.r_int(code, NOMINAL)


@pytest.mark.parametrize("code, expected", [(0, 0.72), (3, 1.0), (7, 1.3733)])
def test_trim_factor(code, expected):
    assert design.trim_factor(code) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("code", [-1, 8])
def test_a_trim_code_past_either_end_fails(code):
    with pytest.raises(ValueError, match=f"trim code {code} is not 0 to 7"):
        design.trim_factor(code)


def test_capacitor_units_add_up_to_nominal_at_trim_code_3():
    units = design.capacitor_units(3.8e-12)
    assert units[0] + units[1] + units[2] == pytest.approx(3.8e-12, rel=1e-12)
    assert units[0] + sum(units[1:]) == pytest.approx(3.8e-12 * design.trim_factor(7), rel=1e-12)


def test_mims_follow_the_sizing_record(cell):
    shaping = record("sky130")["shaping"]
    drawn = devices(cell)
    c2 = sum(KIT.mim_capacitance(drawn[name].width, drawn[name].length) for name in ("C2", "C2trim0", "C2trim1"))
    c3 = sum(KIT.mim_capacitance(drawn[name].width, drawn[name].length) for name in ("C3", "C3trim0", "C3trim1"))
    # the sides are on the grid, so each MIM is within a few tenths of a percent
    assert c2 == pytest.approx(shaping["c2_pf"] * 1e-12, rel=0.01)
    assert c3 == pytest.approx(shaping["c3_pf"] * 1e-12, rel=0.01)


# switches closed at codes 0 and 1 sit at the virtual ground

def test_integrator_and_trim_switches_have_one_side_at_the_virtual_ground(cell):
    drawn = devices(cell)
    assert drawn["S750"].source == "vg" and drawn["S750"].gate == "tau1"
    # R750 is shorted at codes 0 and 1, so the far side of S330 is at vg then too
    assert {drawn["S330"].source, drawn["S330"].drain} == {"rint_mid", "rint_low"}
    assert drawn["S330"].gate == "tau0"
    for bit in range(design.TRIM_BITS):
        for name in (f"S2trim{bit}", f"S3trim{bit}"):
            assert drawn[name].source == "vg"
    assert drawn["Sreset"].source == "vg" and drawn["Sreset"].drain == "out"


def test_r_int_string_runs_from_the_virtual_ground_to_out(cell):
    drawn = devices(cell)
    chain = [(drawn[name].plus, drawn[name].minus) for name in ("R750", "R330", "R120")]
    assert chain == [("vg", "rint_mid"), ("rint_mid", "rint_low"), ("rint_low", "out")]
    for name, fraction in design.SEGMENTS.items():
        assert KIT.xhigh_po_resistance(drawn[name].length) == pytest.approx(NOMINAL * fraction, rel=2e-3)


def test_every_mim_has_its_top_plate_off_the_output(cell):
    for device in cell.devices:
        if isinstance(device, Capacitor):
            assert device.top not in ("out", "c2_top", "in")


def test_netlist_repeats_fingers_and_carries_no_m(cell):
    text = spice.netlist(cell, KIT, "frontend/shaper.py")
    assert " m=" not in text.lower()
    fingers = sum(device.fingers for device in cell.devices if isinstance(device, Mos))
    assert len(re.findall(r"(?m)^X\w+_\d+ ", text)) == fingers
