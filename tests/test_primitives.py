import re
from dataclasses import replace

import gdstk
import pytest

from eupyx import spice
from eupyx.circuit import Capacitor, DescriptionError, Resistor
from eupyx.kits import load
from eupyx.layout.geometry import Drawing
from eupyx.layout.primitives import mim_capacitor, parallel_rc, poly_serpentine, serpentine
from frontend.csa_feedback import csa_feedback, sized
from tests.cases import primitive_cases as cases

KIT = load("sky130")
RULES = KIT.RULES
WIDTH = 0.35e-6


def mim(side: float) -> gdstk.Cell:
    drawing = Drawing("mim", KIT)
    mim_capacitor(drawing, Capacitor("C1", "mim", "top", "bottom", side * 1e-6, side * 1e-6))
    return drawing.cell


def resistor(length: float, longest: float = 8.0, width: float = WIDTH, device: str = "poly_resistor"):
    drawing = Drawing("resistor", KIT)
    geometry = poly_serpentine(drawing, Resistor("R1", device, "a", "b", width, length * 1e-6, "vss"), longest)
    return drawing.cell, geometry


@pytest.fixture(scope="module")
def feedback(cell_views):
    library = gdstk.read_gds(str(cell_views("csa_feedback") / "gds" / "csa_feedback.gds"))
    return next(cell for cell in library.cells if cell.name == "csa_feedback")


@pytest.fixture(scope="module")
def netlist(cell_views):
    return (cell_views("csa_feedback") / "spice" / "csa_feedback.spice").read_text()


# the cell as built

def test_feedback_mim_meets_its_rules(feedback):
    assert cases.mim_faults(feedback) == []


def test_feedback_mim_holds_the_record_capacitance(feedback, netlist):
    x0, y0, x1, y1 = cases.boxes(feedback, "capm")[0]
    width, length = round(x1 - x0, 6), round(y1 - y0, 6)
    assert f"XCf in out sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}" in netlist
    asked = sized("sky130")["cf_pf"] * 1e-12
    assert KIT.mim_capacitance(width * 1e-6, length * 1e-6) == pytest.approx(asked, rel=0.01)


def test_feedback_resistor_length_is_what_magic_extracts(feedback, netlist):
    line = re.search(r"^XRf out in vss sky130_fd_pr__res_xhigh_po_0p35 L=(\S+)$", netlist, re.M)
    assert line, "Rf is not written with L alone"
    length = float(line.group(1))
    assert cases.extracted_length(feedback, 0.35) == pytest.approx(length, abs=1e-6)
    asked = sized("sky130")["rf_mohm"] * 1e6
    assert KIT.xhigh_po_resistance(length * 1e-6) == pytest.approx(asked, rel=0.01)


def test_feedback_resistor_has_both_heads_and_solid_implants(feedback):
    assert cases.head_faults(feedback) == []
    assert cases.implant_faults(feedback) == []


def test_feedback_netlist_has_no_multiplier(netlist):
    assert not re.search(r"\bm\s*=", netlist, re.I)
    assert " W=" not in netlist.split("XRf", 1)[1]


# MIM

def test_smallest_mim_meets_its_rules():
    assert cases.mim_faults(mim(RULES.capm_width)) == []


@pytest.mark.parametrize("width, fault", [(0.995, True), (1.0, False)])
def test_capm_width_limit(width, fault):
    cell = mim(1.0)
    cases.capm_narrowed(cell, width)
    assert ("capm is narrower than capm.1" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("margin, fault", [(0.135, True), (0.14, False)])
def test_capm_enclosure_of_via3_limit(margin, fault):
    cell = mim(2.0)
    cases.via3_moved_to_capm_edge(cell, margin)
    assert ("capm does not enclose via3 by capm.4" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("margin, fault", [(0.135, True), (0.14, False)])
def test_met3_enclosure_of_capm_limit(margin, fault):
    cell = mim(2.0)
    cases.plate_shrunk(cell, margin)
    assert ("met3 does not enclose capm by capm.3" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("margin, fault", [(0.06, True), (0.065, False)])
def test_met4_enclosure_of_via3_limit(margin, fault):
    cell = mim(2.0)
    cases.met4_shrunk(cell, margin)
    assert ("met4 does not enclose via3 by m4.3" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("size, fault", [(0.205, True), (0.2, False)])
def test_via3_size(size, fault):
    cell = mim(2.0)
    cases.via3_grown(cell, size)
    assert ("a via3 is not 0.2 x 0.2 um" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("spacing, fault", [(0.195, True), (0.2, False)])
def test_via3_spacing_limit(spacing, fault):
    cell = mim(2.0)
    cases.via3_pair_closed(cell, spacing)
    assert ("via3 closer than via3.2" in cases.mim_faults(cell)) is fault


@pytest.mark.parametrize("gap, fault", [(1.195, True), (1.2, False)])
def test_other_met3_from_the_bottom_plate_limit(gap, fault):
    cell = mim(2.0)
    cases.met3_island_near(cell, gap)
    assert ("met3 closer to the bottom plate than capm.2b_a" in cases.mim_faults(cell)) is fault


def test_mim_is_sized_from_the_kit_model():
    side = KIT.mim_side(0.8e-12)
    assert side == pytest.approx(19.85e-6)
    assert KIT.mim_capacitance(side, side) == pytest.approx(0.8e-12, rel=0.01)


@pytest.mark.parametrize("side, refused", [(0.995, True), (1.0, False)])
def test_capacitance_too_small_for_capm_is_refused(side, refused):
    capacitance = KIT.mim_capacitance(side * 1e-6, side * 1e-6)
    if refused:
        with pytest.raises(ValueError, match=r"under capm's minimum of 1.0 um"):
            KIT.mim_side(capacitance)
    else:
        assert KIT.mim_side(capacitance) == pytest.approx(1e-6)


def test_capm_under_its_minimum_is_not_drawn():
    with pytest.raises(DescriptionError, match="C1 width = 9.95e-07 is outside"):
        mim(0.995)


# xhigh_po resistor

@pytest.mark.parametrize("length", [0.51, 8.0, 8.005, 21.72, 100.0, 338.965])
def test_snake_extracts_the_length_asked(length):
    cell, geometry = resistor(length)
    assert geometry.length == pytest.approx(length, abs=1e-6)
    assert cases.extracted_length(cell, 0.35) == pytest.approx(length, abs=1e-6)
    assert cases.head_faults(cell) == []
    assert cases.implant_faults(cell) == []


@pytest.mark.parametrize("length, legs", [(8.0, 1), (8.005, 2)])
def test_snake_bends_only_past_the_longest_leg(length, legs):
    assert serpentine(length, 0.35, RULES.resistor_leg_spacing, 8.0, RULES.grid)[0] == legs


@pytest.mark.parametrize("longest, refused", [(2.995, True), (3.0, False)])
def test_snake_legs_limit(longest, refused):
    if refused:
        with pytest.raises(DescriptionError, match="under the 3.0 um a serpentine needs"):
            resistor(10.0, longest)
    else:
        cell, geometry = resistor(10.0, longest)
        assert geometry.legs == 4
        assert cases.extracted_length(cell, 0.35) == pytest.approx(10.0, abs=1e-6)


def test_corner_squares_count_half_a_width():
    # three legs of 8 um: 3 (8 - 0.7) + 0.7 + 2 (0.48 + 0.35), with four corner squares
    cell, geometry = resistor(24.26)
    assert geometry.legs == 3
    markers = cases.merged(cell, "polyres")
    assert cases.corners(markers[0]) == 4
    assert markers[0].area() / 0.35 == pytest.approx(24.26 + 4 * 0.175)


@pytest.mark.parametrize("index", [0, 1])
def test_missing_head_slot_is_found(index):
    cell, _ = resistor(21.72)
    cases.slot_removed(cell, index)
    assert cases.head_faults(cell) == [f"head {index} holds 0 licon slots, not one"]


@pytest.mark.parametrize("length, fault", [(1.995, True), (2.0, False)])
def test_head_slot_length_limit(length, fault):
    cell, _ = resistor(21.72)
    cases.slot_shortened(cell, 1, length)
    assert bool(cases.head_faults(cell)) is fault


@pytest.mark.parametrize("layer", ["urpm", "psdm", "npc"])
def test_implant_per_leg_is_found(layer):
    cell, _ = resistor(21.72)
    cases.implant_per_leg(cell, layer)
    assert any(fault.startswith(f"{layer} is ") for fault in cases.implant_faults(cell))


@pytest.mark.parametrize("layer", ["urpm", "psdm", "npc"])
@pytest.mark.parametrize("amount, fault", [(0.005, True), (0.0, False)])
def test_implant_enclosure_limit(layer, amount, fault):
    cell, _ = resistor(21.72)
    if amount:
        cases.implant_shrunk(cell, layer, amount)
    assert any(fault.startswith(f"{layer} encloses") for fault in cases.implant_faults(cell)) is fault


def test_resistor_is_sized_from_the_kit_model():
    length = KIT.xhigh_po_length(2.5e6)
    assert length == pytest.approx(338.965e-6)
    assert KIT.xhigh_po_resistance(length) == pytest.approx(2.5e6, rel=1e-5)


@pytest.mark.parametrize("length, refused", [(0.495, True), (0.5, False)])
def test_resistance_too_small_for_the_heads_is_refused(length, refused):
    resistance = KIT.xhigh_po_resistance(length * 1e-6)
    if refused:
        with pytest.raises(ValueError, match="its two heads take 223.8 ohm"):
            KIT.xhigh_po_length(resistance)
    else:
        assert KIT.xhigh_po_length(resistance) == pytest.approx(0.5e-6)


def test_resistance_under_the_heads_alone_is_refused():
    with pytest.raises(ValueError, match="too small"):
        KIT.xhigh_po_length(200.0)


@pytest.mark.parametrize("width", [0.345e-6, 0.355e-6, 0.69e-6])
def test_width_other_than_0p35_is_refused(width):
    with pytest.raises(DescriptionError, match="drawn 0.35 um wide"):
        resistor(10.0, width=width)
    cell = csa_feedback(KIT)
    capacitor, rf = cell.devices
    wrong = replace(cell, devices=(capacitor, replace(rf, width=width)))
    with pytest.raises(DescriptionError, match="is 0.35 um wide"):
        spice.netlist(wrong, KIT, "test")


@pytest.mark.parametrize("length, refused", [(0.505, True), (0.51, False)])
def test_snake_under_the_drc_minimum_is_refused(length, refused):
    if refused:
        with pytest.raises(DescriptionError, match="0.505 um is under the 0.51 um that Magic's P. poly.1a"):
            resistor(length)
    else:
        cell, _ = resistor(length)
        assert cases.extracted_length(cell, 0.35) == pytest.approx(length, abs=1e-6)


@pytest.mark.parametrize("length", [0.51, 21.72, 581.425])
def test_high_po_snake_is_drawn_under_rpm(length):
    cell, geometry = resistor(length, 20.0, device="tc_resistor")
    assert cases.extracted_length(cell, 0.35) == pytest.approx(length, abs=1e-6)
    assert cases.head_faults(cell) == []
    assert cases.implant_faults(cell, "rpm") == []


def test_parallel_rc_refuses_a_resistor_on_other_nets():
    cell = csa_feedback(KIT)
    capacitor, rf = cell.devices
    wrong = replace(cell, devices=(capacitor, replace(rf, minus="vss")))
    with pytest.raises(DescriptionError, match="not in parallel"):
        parallel_rc(wrong, KIT)
