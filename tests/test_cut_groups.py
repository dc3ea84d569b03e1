"""Tap contacts in groups: how many groups a tap gets and how far any point of it is from one."""

import pytest

from eupyx.circuit import Mos, Ring
from eupyx.kits import load
from eupyx.layout.geometry import Box, Drawing
from eupyx.layout.primitives import GUARD_PITCH, TAP_GROUP, TAP_PITCH, tap_ring
from eupyx.layout.transistors import mos_block

KIT = load("sky130")
RULES = KIT.RULES
LICON = KIT.LAYERS["licon"]
DEVICE = next(name for name, (kind, threshold) in KIT.MOS_KINDS.items() if kind == "n" and not threshold)


def cut_boxes(drawing: Drawing, layer=LICON) -> list[tuple[float, float, float, float]]:
    boxes = []
    for polygon in drawing.cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


def groups(drawing: Drawing, region: Box, count: int, pitch: float) -> list:
    placed = drawing.cut_groups("licon", region, RULES.licon, RULES.licon_spacing, count, pitch)
    boxes = cut_boxes(drawing)
    assert placed == len(boxes)
    return boxes


def farthest(region: Box, boxes) -> float:
    """The largest distance along the region from any point of it to the nearest cut."""
    points = [region.x0 + (region.x1 - region.x0) * index / 2000 for index in range(2001)]
    return max(min(0.0 if x0 <= x <= x1 else min(abs(x - x0), abs(x - x1)) for x0, _, x1, _ in boxes)
               for x in points)


@pytest.mark.parametrize("length, expected", [(9.99, 1), (10.0, 1), (10.01, 2), (20.0, 2), (20.05, 3)])
def test_a_group_to_every_pitch_or_less(length, expected):
    region = Box(0.0, 0.0, length, RULES.licon)
    boxes = groups(Drawing("strip", KIT), region, 2, 10.0)
    assert len(boxes) == 2 * expected


@pytest.mark.parametrize("length", [3.0, 10.0, 10.01, 27.3, 64.0])
def test_no_point_is_more_than_half_a_pitch_from_a_cut(length):
    region = Box(0.0, 0.0, length, RULES.licon)
    boxes = groups(Drawing("strip", KIT), region, 1, 10.0)
    assert farthest(region, boxes) <= 5.0


def test_a_vertical_region_takes_its_groups_along_its_height():
    region = Box(0.0, 0.0, RULES.licon, 25.0)
    boxes = groups(Drawing("column", KIT), region, 2, 10.0)
    assert len(boxes) == 6
    assert len({x0 for x0, _, _, _ in boxes}) == 1


def test_a_region_shorter_than_a_group_takes_what_fits():
    region = Box(0.0, 0.0, 0.3, RULES.licon)
    boxes = groups(Drawing("short", KIT), region, 2, 10.0)
    assert len(boxes) == 1


def test_cuts_of_a_group_keep_their_spacing():
    boxes = groups(Drawing("strip", KIT), Box(0.0, 0.0, 30.0, RULES.licon), 2, 10.0)
    for (a, _, a1, _), (b, _, _, _) in zip(boxes, boxes[1:]):
        assert b - a1 >= RULES.licon_spacing - 1e-9


def test_a_transistor_block_tap_is_contacted_in_groups():
    drawing = Drawing("block", KIT)
    mos = Mos("M1", DEVICE, "d", "g", "s", "vss", 5e-6, 1e-6, fingers=12)
    block = mos_block(drawing, mos)
    tap_cuts = [box for box in cut_boxes(drawing) if box[3] <= block.body.y1 + 0.1]
    # 12 fingers of 1 um make a tap about 17.5 um long: two groups
    assert len(tap_cuts) == 2 * TAP_GROUP
    region = Box(block.body.x0, 0.0, block.body.x1, 1.0)
    assert farthest(region, tap_cuts) <= TAP_PITCH / 2


def test_the_guard_ring_keeps_a_contact_every_guard_pitch():
    drawing = Drawing("ring", KIT)
    tap_ring(drawing, Ring("nwell", "vdd"), Box(0.0, 0.0, 40.0, 20.0), GUARD_PITCH, 1)
    bottom = [box for box in cut_boxes(drawing) if box[1] < 0.0 and box[3] < 0.0]
    assert len(bottom) >= 40.0 / GUARD_PITCH
    region = Box(min(box[0] for box in bottom), 0.0, max(box[2] for box in bottom), 1.0)
    assert farthest(region, bottom) <= GUARD_PITCH / 2
