from types import SimpleNamespace

import gdstk
import numpy as np
import pytest

from eupyx.circuit import DescriptionError
from eupyx.layout.geometry import Box, Drawing
from eupyx.layout.transistors import mos_block
from tests.cases import transistor_cases as cases
from tests.cases.primitive_cases import boxes, merged

KIT = cases.KIT
RULES = cases.RULES


def faults(cell, device="nfet"):
    return cases.block_faults(cell, *KIT.MOS_KINDS[device])


# drawn blocks

@pytest.mark.parametrize("device, width, length, fingers, dummies", cases.BLOCKS)
@pytest.mark.parametrize("flip", [False, True])
def test_block_meets_its_rules(device, width, length, fingers, dummies, flip):
    cell, geometry = cases.block(device, width, length, fingers, dummies, flip=flip)
    assert faults(cell, device) == []
    assert len(geometry.gates) == fingers
    assert all(gate.width == pytest.approx(length) and gate.y0 < geometry.diffusion.y0 for gate in geometry.gates)


def test_block_sits_at_its_place_inside_its_outline():
    cell, geometry = cases.block("pfet", 2.0, 1.0, 3, x=3.0, y=-2.0)
    assert (geometry.outline.x0, geometry.outline.y0) == (3.0, -2.0)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((3.0, -2.0, geometry.outline.x1, geometry.outline.y1))
    assert geometry.body.y1 < geometry.source.y0 < geometry.drain.y0 < geometry.diffusion.y0 < geometry.gate.y0


def test_terminals_are_met2_buses_and_a_met1_tap_open_from_above():
    cell, geometry = cases.block(bus=0.6)
    met2 = [tuple(box) for box in boxes(cell, "met2")]
    for terminal in (geometry.drain, geometry.gate, geometry.source):
        assert (terminal.x0, terminal.y0, terminal.x1, terminal.y1) in met2
        assert terminal.height >= 0.6 - 1e-9
    body = np.array([[geometry.body.x0, geometry.body.y0, geometry.body.x1, geometry.body.y1]])
    assert cases.enclosed(cell, body, "met1", 0.0)
    assert cases.distance(body, boxes(cell, "met2")) > 0


def test_odd_finger_count_ends_on_source_and_drain():
    cell, geometry = cases.block("nfet", 1.0, 0.5, 3)
    vias = boxes(cell, "via")
    ends = geometry.diffusion.x0 + 0.225, geometry.diffusion.x1 - 0.225
    on_source = [via for via in vias if geometry.source.y0 < via[1] < geometry.source.y1]
    on_drain = [via for via in vias if geometry.drain.y0 < via[1] < geometry.drain.y1]
    assert any(via[0] < ends[0] < via[2] for via in on_source)
    assert any(via[0] < ends[1] < via[2] for via in on_drain)


def _piece(cell, layer, box: Box):
    return next(piece for piece in merged(cell, layer) if piece.contain(box.center))


def test_gate_on_the_drain_is_strapped_and_source_on_the_body_is_tied():
    cell, geometry = cases.block(drain="d", gate="d", source="vss", body="vss")
    assert _piece(cell, "met2", geometry.gate).contain(geometry.drain.center)
    body = _piece(cell, "met1", geometry.body)
    assert any(body.contain(((via[0] + via[2]) / 2, (via[1] + via[3]) / 2)) for via in boxes(cell, "via")
               if geometry.source.y0 < via[1] < geometry.source.y1)
    assert faults(cell) == []


def test_other_nets_are_left_apart():
    cell, geometry = cases.block()
    assert not _piece(cell, "met2", geometry.gate).contain(geometry.drain.center)
    body = _piece(cell, "met1", geometry.body)
    assert len(body.points) == 4


@pytest.mark.parametrize("device", ["nfet", "nfet_lvt", "pfet", "pfet_lvt"])
def test_blocks_butt_in_rows(device):
    drawing = Drawing("row", KIT)
    length = 0.35 if device.endswith("_lvt") else 0.15
    first = mos_block(drawing, cases.mos(device, 1.0, length, 2, 1), 0.0, 0.0)
    second = mos_block(drawing, cases.mos(device, 0.42, 1.0, 3), first.outline.x1, 0.0)
    height = max(first.outline.y1, second.outline.y1)
    mos_block(drawing, cases.mos(device, 2.0, length, 1), 0.0, height, flip=True)
    below = mos_block(Drawing("probe", KIT), cases.mos(device, 0.6, 0.5, 4), flip=True).outline.height
    mos_block(drawing, cases.mos(device, 0.6, 0.5, 4), 1.0, -below, flip=True)
    assert faults(drawing.cell, device) == []


# each rule just past its limit, and at it

RULE_CASES = [
    ("poly closer than poly.2", cases.poly_island_above, 0.205, 0.21),
    ("diffusion encloses licon by less than licon.5a", cases.diffusion_licon_to_bottom, 0.035, 0.04),
    ("diffusion encloses licon by less than licon.5c", cases.diffusion_licon_to_corner, 0.055, 0.06),
    ("tap encloses licon by less than licon.7", cases.tap_licon_to_corner, 0.115, 0.12),
    ("poly encloses licon by less than licon.8a", cases.gate_licon_to_corner, 0.075, 0.08),
    ("npc encloses poly licon by less than licon.15", cases.gate_npc_shrunk, 0.095, 0.1),
    ("poly licon closer to diffusion than licon.14", cases.diffusion_right_of_gate_licon, 0.185, 0.19),
    ("diffusion licon closer to a gate than licon.11", cases.diffusion_licon_to_gate, 0.05, 0.055),
    ("tap closer to diffusion than difftap.3", cases.tap_raised, 0.265, 0.27),
    ("met2 closer than m2.2", cases.source_bus_raised, 0.135, 0.14),
    ("met2 encloses via by less than m2.4", cases.drain_bus_trimmed, 0.05, 0.055),
    ("li closer than li.3", cases.li_island_above, 0.165, 0.17),
    ("met1 closer than m1.2", cases.body_raised, 0.135, 0.14),
    ("met1 encloses via by less than via.4a", cases.gate_met1_trimmed, 0.05, 0.055),
    ("nsdm closer than n/psdm.1", cases.nsdm_island_above, 0.375, 0.38),
]


@pytest.mark.parametrize("fault, damage, past, at", RULE_CASES, ids=[case[0].split()[-1] for case in RULE_CASES])
def test_rule_limit(fault, damage, past, at):
    for value, expected in ((past, True), (at, False)):
        cell, geometry = cases.block("nfet", 1.0, 0.5, 2)
        damage(cell, geometry, value)
        assert (fault in faults(cell)) is expected, value


# the implant or well, the edge moved and the rule's limit
IMPLANT_CASES = [
    ("nfet", "nsdm encloses diffusion by less than n/psdm.5a", "nsdm", "diffusion top", RULES.implant_enclosure),
    ("pfet", "psdm encloses diffusion by less than n/psdm.5a", "psdm", "diffusion top", RULES.implant_enclosure),
    ("nfet", "psdm encloses the tap by less than n/psdm.5b", "psdm", "tap top", RULES.implant_enclosure),
    ("pfet", "n-well encloses diffusion by less than difftap.8", "nwell", "diffusion left", RULES.nwell_enclosure_diff),
    ("pfet", "n-well encloses the tap by less than difftap.10", "nwell", "tap bottom", RULES.nwell_enclosure_tap),
    ("nfet_lvt", "lvtn encloses gates by less than lvtn.4b", "lvtn", "diffusion top", RULES.lvtn_enclosure_gate),
    ("pfet_lvt", "lvtn encloses gates by less than lvtn.4b", "lvtn", "diffusion top", RULES.lvtn_enclosure_gate),
    ("pfet_lvt", "n-well encloses diffusion by less than difftap.8", "nwell", "diffusion left",
     RULES.nwell_enclosure_diff),
]


@pytest.mark.parametrize("device, fault, layer, edge, limit", IMPLANT_CASES,
                         ids=[f"{case[0]}-{case[2]}-{case[3]}" for case in IMPLANT_CASES])
def test_implant_and_well_limit(device, fault, layer, edge, limit):
    for margin, expected in ((limit - RULES.grid, True), (limit, False)):
        cell, geometry = cases.block(device, 1.0, 0.5, 2)
        cases.implant_edge_moved(cell, geometry, layer, edge, margin)
        assert (fault in faults(cell, device)) is expected, margin


def test_wrong_implant_is_found():
    cell, _ = cases.block("pfet", 1.0, 0.5, 2)
    assert "nsdm encloses diffusion by less than n/psdm.5a" in faults(cell, "nfet")
    assert "n-well over an NMOS block" in faults(cell, "nfet")
    cell, _ = cases.block("nfet_lvt", 1.0, 0.5, 2)
    assert "lvtn over a standard block" in faults(cell, "nfet")
    cell, _ = cases.block("pfet_lvt", 1.0, 0.5, 2)
    assert "lvtn over a standard block" in faults(cell, "pfet")
    cell, _ = cases.block("pfet", 1.0, 0.5, 2)
    assert "lvtn encloses gates by less than lvtn.4b" in faults(cell, "pfet_lvt")


def test_missing_or_garbled_cell_is_refused():
    assert cases.block_faults(gdstk.Cell("empty"), "n") == ["no diffusion, tap or poly"]
    cell, _ = cases.block()
    number, datatype = KIT.LAYERS["poly"]
    cell.add(gdstk.Polygon([(0, 0), (1, 0), (0, 1)], layer=number, datatype=datatype))
    with pytest.raises(AssertionError, match="not a rectangle"):
        cases.block_faults(cell, "n")


# sizes the block can't draw

@pytest.mark.parametrize("options, message", [
    (dict(width=0.415), "finger width 0.415 um is under the 0.42 um of a gate"),
    (dict(width=0.4225), "finger width 0.4225 um is off the 0.005 um grid"),
    (dict(length=0.145), "length 0.145 um is under the 0.15 um"),
    (dict(device="nfet_lvt", length=0.345), "lvt gate must be at least 0.35 um long"),
    (dict(device="pfet_lvt", length=0.345), "lvt gate must be at least 0.35 um long"),
    (dict(fingers=3, dummies=1), "dummies need an even finger count"),
    (dict(device="pfet_hvt"), "no transistor block for 'pfet_hvt'"),
    (dict(bus=0.315), "under the 0.32 um a via needs"),
])
def test_sizes_the_block_cannot_draw_are_refused(options, message):
    with pytest.raises(DescriptionError, match=message):
        cases.block(**options)


@pytest.mark.parametrize("options", [dict(width=0.42), dict(length=0.15), dict(device="nfet_lvt", length=0.35),
                                     dict(device="pfet_lvt", length=0.35), dict(fingers=1), dict(bus=0.32)])
def test_sizes_at_the_limits_are_drawn(options):
    cell, _ = cases.block(**options)
    assert faults(cell, options.get("device", "nfet")) == []


def test_kit_without_blocks_is_refused():
    nokit = SimpleNamespace(NAME="nokit", RULES=RULES, LAYERS=KIT.LAYERS)
    with pytest.raises(DescriptionError, match="no transistor block for 'nfet' in kit nokit"):
        mos_block(Drawing("block", nokit), cases.mos())
