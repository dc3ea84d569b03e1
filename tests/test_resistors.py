from dataclasses import replace
from types import SimpleNamespace

import gdstk
import pytest

from eupyx.circuit import DescriptionError, Resistor
from eupyx.kits import load
from eupyx.layout.geometry import Drawing
from eupyx.layout.resistors import join_heads, placed_serpentine, resistor_array, strip_length
from tests.cases import primitive_cases, resistor_cases as cases

KIT = load("sky130")
RULES = KIT.RULES
WIDTH = 0.35e-6
SINK = 201e3


def strips(*lengths: float, width: float = WIDTH, device: str = "poly_resistor") -> list[Resistor]:
    return [Resistor(f"R{index}", device, "a", "b", width, length * 1e-6, "vss") for index, length in enumerate(lengths)]


def row(*lengths: float, joined: bool = False, **options) -> tuple[gdstk.Cell, object]:
    drawing = Drawing("row", KIT)
    drawn = resistor_array(drawing, strips(*lengths), **options)
    if joined:
        join_heads(drawing, drawn.strips)
    return drawing.cell, drawn


def sink_length() -> float:
    return round(KIT.xhigh_po_length(SINK) * 1e6, 6)


# rows as the CSA uses them

def test_sink_strip_is_sized_from_the_kit_model():
    assert sink_length() == pytest.approx(27.28)
    assert KIT.xhigh_po_resistance(sink_length() * 1e-6) == pytest.approx(SINK, rel=1e-4)


def test_four_sink_strips_meet_their_rules():
    cell, drawn = row(*[sink_length()] * 4)
    assert cases.row_faults(cell) == []
    assert cases.implant_faults(cell) == []
    assert cases.strip_lengths(cell) == [sink_length()] * 4
    assert [strip.length for strip in drawn.strips] == [sink_length()] * 4


def test_strips_sit_at_the_poly_9_spacing():
    cell, _ = row(*[sink_length()] * 4)
    assert cases.poly_gaps(cell) == [RULES.resistor_leg_spacing] * 3


def test_sixty_four_sink_strips_meet_their_rules():
    cell, drawn = row(*[sink_length()] * 64, joined=True)
    assert cases.row_faults(cell) == []
    assert cases.implant_faults(cell) == []
    assert cases.strip_lengths(cell) == [sink_length()] * 64
    assert cases.head_groups(cell) == [64, 64]
    assert drawn.implant.width == pytest.approx(64 * 0.35 + 63 * RULES.resistor_leg_spacing + 2 * RULES.urpm_enclosure)


@pytest.mark.parametrize("ohms", [100e3, 300e3, 400e3])
def test_single_strip_extracts_the_length_asked(ohms):
    length = round(KIT.xhigh_po_length(ohms) * 1e6, 6)
    cell, _ = row(length)
    assert cases.row_faults(cell) == []
    assert cases.implant_faults(cell) == []
    assert primitive_cases.extracted_length(cell, 0.35) == pytest.approx(length, abs=1e-6)


def test_unequal_strips_share_the_bottom_row():
    cell, drawn = row(13.585, 40.7, 54.26)
    assert cases.row_faults(cell) == []
    assert cases.strip_lengths(cell) == [13.585, 40.7, 54.26]
    assert len({strip.bottom.y0 for strip in drawn.strips}) == 1


def test_heads_returned_are_the_drawn_met1():
    cell, drawn = row(10.0, 10.0, x=3.0, y=-2.0)
    met1 = {tuple(round(value, 6) for value in box) for box in primitive_cases.boxes(cell, "met1")}
    assert drawn.strips[0].bottom.x0 == 3.0 and drawn.strips[0].bottom.y0 == -2.0
    for bottom, top in drawn.heads:
        assert (bottom.x0, bottom.y0, bottom.x1, bottom.y1) in met1
        assert (top.x0, top.y0, top.x1, top.y1) in met1
    for strip in drawn.strips:
        assert strip.bottom.y1 > strip.body.y0 and strip.top.y0 < strip.body.y1


# damaged rows

@pytest.mark.parametrize("gap, fault", [(0.475, True), (0.48, False)])
def test_strip_spacing_limit(gap, fault):
    cell, _ = row(10.0, 10.0, 10.0, spacing=0.6)
    cases.strip_moved(cell, 2, gap)
    assert ("strips closer than poly.9" in cases.row_faults(cell)) is fault


@pytest.mark.parametrize("width, fault", [(0.345, True), (0.35, False)])
def test_strip_width(width, fault):
    cell, _ = row(10.0, 10.0)
    cases.marker_narrowed(cell, 1, width)
    assert any(fault.startswith("strip 1 is ") for fault in cases.row_faults(cell)) is fault


@pytest.mark.parametrize("index", [0, 3])
def test_missing_head_slot_is_found(index):
    cell, _ = row(10.0, 10.0)
    cases.slot_removed(cell, index)
    assert f"head {index} holds 0 licon slots, not one" in cases.row_faults(cell)


@pytest.mark.parametrize("length, fault", [(1.995, True), (2.0, False)])
def test_head_slot_length_limit(length, fault):
    cell, _ = row(10.0, 10.0)
    primitive_cases.slot_shortened(cell, 2, length)
    assert bool(cases.row_faults(cell)) is fault


@pytest.mark.parametrize("layer", ["urpm", "psdm", "npc"])
def test_implant_per_strip_is_found(layer):
    cell, _ = row(10.0, 10.0, 10.0)
    primitive_cases.implant_per_leg(cell, layer)
    assert any(fault.startswith(f"{layer} is ") for fault in cases.implant_faults(cell))


@pytest.mark.parametrize("layer", ["urpm", "psdm", "npc"])
@pytest.mark.parametrize("amount, fault", [(0.005, True), (0.0, False)])
def test_implant_enclosure_limit(layer, amount, fault):
    cell, _ = row(10.0, 10.0, 10.0)
    if amount:
        primitive_cases.implant_shrunk(cell, layer, amount)
    assert any(fault.startswith(f"{layer} encloses") for fault in cases.implant_faults(cell)) is fault


def test_joined_heads_make_two_nets():
    cell, _ = row(10.0, 10.0, 10.0, 10.0, joined=True)
    assert cases.head_groups(cell) == [4, 4]
    assert cases.row_faults(cell) == []


@pytest.mark.parametrize("cut, groups", [(0.355, [1, 3, 4]), (0.345, [4, 4])])
def test_bar_that_misses_a_head_is_found(cut, groups):
    cell, _ = row(10.0, 10.0, 10.0, 10.0, joined=True)
    cases.bar_shortened(cell, cut)
    assert cases.head_groups(cell) == groups


# sizes that can't be drawn

@pytest.mark.parametrize("length, refused", [(0.505, True), (0.51, False)])
def test_strip_under_the_drc_minimum_is_refused(length, refused):
    if refused:
        with pytest.raises(DescriptionError, match="R0: length 0.505 um is under the 0.51 um that Magic's P. poly.1a"):
            row(length)
    else:
        cell, _ = row(length)
        assert cases.row_faults(cell) == []
        assert cases.strip_lengths(cell) == [0.51]


@pytest.mark.parametrize("width", [0.345e-6, 0.69e-6])
def test_width_other_than_0p35_is_refused(width):
    with pytest.raises(DescriptionError, match="drawn 0.35 um wide"):
        resistor_array(Drawing("row", KIT), strips(10.0, width=width))


def test_other_device_is_refused():
    with pytest.raises(DescriptionError, match="'mim' is not a poly resistor that sky130 draws"):
        resistor_array(Drawing("row", KIT), strips(10.0, device="mim"))


def test_length_off_the_grid_is_refused():
    with pytest.raises(DescriptionError, match="off the 0.005 um grid"):
        row(10.0025)


def test_empty_row_is_refused():
    with pytest.raises(DescriptionError, match="at least one resistor"):
        row()


@pytest.mark.parametrize("spacing, refused", [(0.475, True), (0.48, False)])
def test_spacing_under_poly_9_is_refused(spacing, refused):
    if refused:
        with pytest.raises(DescriptionError, match="closer than the 0.48 um of poly.9"):
            row(10.0, 10.0, spacing=spacing)
    else:
        cell, _ = row(10.0, 10.0, spacing=spacing)
        assert cases.row_faults(cell) == []


@pytest.mark.parametrize("longest, refused", [(27.275, True), (27.28, False)])
def test_strip_longer_than_the_room_is_refused(longest, refused):
    if refused:
        with pytest.raises(DescriptionError, match="draw it as a serpentine"):
            row(sink_length(), longest=longest)
    else:
        row(sink_length(), longest=longest)


def test_kit_without_poly_resistors_is_refused():
    with pytest.raises(DescriptionError, match="not a poly resistor that sg13g2 draws"):
        strip_length(load("sg13g2"), strips(10.0)[0])


def test_kit_without_a_fixed_width_resistor_is_refused():
    nokit = SimpleNamespace(NAME="nokit", DEVICES=KIT.DEVICES, POLY_RESISTORS=KIT.POLY_RESISTORS,
                            FIXED_WIDTH_RESISTORS={}, RULES=RULES, XHIGH_PO_MIN_LENGTH=KIT.XHIGH_PO_MIN_LENGTH)
    with pytest.raises(DescriptionError, match="no fixed width to draw in nokit"):
        strip_length(nokit, strips(10.0)[0])


def test_unequal_strips_are_not_joined():
    drawing = Drawing("row", KIT)
    drawn = resistor_array(drawing, strips(10.0, 10.005))
    with pytest.raises(DescriptionError, match="top heads of R0 and R1 are not level"):
        join_heads(drawing, drawn.strips)


@pytest.mark.parametrize("width, refused", [(0.135, True), (0.14, False), (2.16, False), (2.165, True)])
def test_bar_width_limits(width, refused):
    drawing = Drawing("row", KIT)
    drawn = resistor_array(drawing, strips(10.0, 10.0))
    if refused:
        with pytest.raises(DescriptionError, match="met1 bar"):
            join_heads(drawing, drawn.strips, width)
    else:
        join_heads(drawing, drawn.strips, width)
        assert cases.head_groups(drawing.cell) == [2, 2]


# serpentine placed in a drawing

def test_placed_serpentine_keeps_its_length_and_heads():
    drawing = Drawing("snake", KIT)
    resistor = strips(100.0)[0]
    geometry = placed_serpentine(drawing, resistor, 10.0, 12.0, 4.0)
    cell = drawing.cell
    poly = primitive_cases.boxes(cell, "poly")
    assert (poly[:, 0].min(), poly[:, 1].min()) == pytest.approx((12.0, 4.0))
    assert geometry.legs == 10
    assert primitive_cases.extracted_length(cell, 0.35) == pytest.approx(100.0, abs=1e-6)
    assert primitive_cases.head_faults(cell) == []
    assert primitive_cases.implant_faults(cell) == []
    met1 = {tuple(round(value, 6) for value in box) for box in primitive_cases.boxes(cell, "met1")}
    for head in geometry.heads:
        assert (head.x0, head.y0, head.x1, head.y1) in met1


def test_placed_serpentine_refuses_a_short_resistor():
    with pytest.raises(DescriptionError, match="under the 0.51 um"):
        placed_serpentine(Drawing("snake", KIT), strips(0.505)[0], 10.0)


# high_po, under rpm instead of urpm

def test_high_po_strips_meet_their_rules():
    drawing = Drawing("row", KIT)
    drawn = resistor_array(drawing, strips(100.0, 500.0, device="tc_resistor"))
    assert cases.row_faults(drawing.cell) == []
    assert cases.implant_faults(drawing.cell, "rpm") == []
    assert cases.strip_lengths(drawing.cell) == [100.0, 500.0]
    (rpm,) = primitive_cases.boxes(drawing.cell, "rpm")
    assert (drawn.implant.x0, drawn.implant.y0, drawn.implant.x1, drawn.implant.y1) == pytest.approx(tuple(rpm))


def test_high_po_serpentine_extracts_the_length_asked():
    drawing = Drawing("snake", KIT)
    length = round(KIT.high_po_length(600e3 * 0.83) * 1e6, 6)
    geometry = placed_serpentine(drawing, strips(length, device="tc_resistor")[0], 20.0)
    assert geometry.legs > 1
    assert primitive_cases.extracted_length(drawing.cell, 0.35) == pytest.approx(length, abs=1e-6)
    assert primitive_cases.head_faults(drawing.cell) == []
    assert primitive_cases.implant_faults(drawing.cell, "rpm") == []


@pytest.mark.parametrize("layer", ["rpm", "psdm", "npc"])
@pytest.mark.parametrize("amount, fault", [(0.005, True), (0.0, False)])
def test_high_po_implant_enclosure_limit(layer, amount, fault):
    drawing = Drawing("row", KIT)
    resistor_array(drawing, strips(10.0, 10.0, device="tc_resistor"))
    if amount:
        primitive_cases.implant_shrunk(drawing.cell, layer, amount)
    faults = cases.implant_faults(drawing.cell, "rpm")
    assert any(fault.startswith(f"{layer} encloses") for fault in faults) is fault


def test_xhigh_po_implant_over_high_po_is_found():
    drawing = Drawing("row", KIT)
    resistor_array(drawing, strips(10.0, device="tc_resistor"))
    resistor_array(drawing, strips(10.0), x=0.0, y=0.0)
    assert "urpm over a resistor drawn under rpm" in cases.implant_faults(drawing.cell, "rpm")


@pytest.mark.parametrize("length, refused", [(0.505, True), (0.51, False)])
def test_high_po_strip_under_the_drc_minimum_is_refused(length, refused):
    drawing = Drawing("row", KIT)
    if refused:
        with pytest.raises(DescriptionError, match="length 0.505 um is under the 0.51 um"):
            resistor_array(drawing, strips(length, device="tc_resistor"))
    else:
        resistor_array(drawing, strips(length, device="tc_resistor"))
        assert cases.strip_lengths(drawing.cell) == [0.51]


@pytest.mark.parametrize("width", [0.345e-6, 0.69e-6])
def test_high_po_of_another_width_is_refused(width):
    with pytest.raises(DescriptionError, match="res_high_po_0p35 is drawn 0.35 um wide"):
        resistor_array(Drawing("row", KIT), strips(10.0, width=width, device="tc_resistor"))


def test_high_po_in_a_row_of_xhigh_po_is_refused():
    resistors = [*strips(10.0, 10.0), *strips(10.0, device="tc_resistor")]
    resistors[-1] = replace(resistors[-1], name="Rhigh")
    with pytest.raises(DescriptionError, match="Rhigh: a tc_resistor strip in a row of poly_resistor strips"):
        resistor_array(Drawing("row", KIT), resistors)


@pytest.mark.parametrize("longest, refused", [(499.995, True), (500.0, False)])
def test_high_po_strip_longer_than_the_room_is_refused(longest, refused):
    resistor = strips(500.0, device="tc_resistor")
    if refused:
        with pytest.raises(DescriptionError, match="draw it as a serpentine"):
            resistor_array(Drawing("row", KIT), resistor, longest=longest)
    else:
        resistor_array(Drawing("row", KIT), resistor, longest=longest)
