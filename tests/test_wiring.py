import pytest

from eupyx.circuit import DescriptionError
from eupyx.kits import load
from eupyx.layout.geometry import Box, Drawing
from eupyx.layout.wiring import METALS, connect, cut_above, min_width, overlap, route, spacing, via_between
from tests.cases import primitive_cases, wiring_cases as cases

KIT = load("sky130")
RULES = KIT.RULES
STACKS = [("met1", "met2"), ("met2", "met3"), ("met3", "met4"), ("met1", "met4")]
# the cut, the metal under it and the one over it
LEVELS = [("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4")]


def drawing() -> Drawing:
    return Drawing("wiring", KIT)


def stack(lower: str, upper: str, side: float = 1.0) -> Drawing:
    drawn = drawing()
    via_between(drawn, Box(0, 0, side, side), lower, upper)
    return drawn


def wired() -> Drawing:
    """Two met1 pads joined by an L of met2, a met3 track and an L of met4, as in a cell."""
    drawn = drawing()
    near = drawn.rect("met1", Box(0, 0, 1, 1))
    far = drawn.rect("met1", Box(9.5, 5.5, 10.5, 6.5))
    met2 = route(drawn, "met2", far.center, (5, 3), 0.5, first="y")
    met3 = route(drawn, "met3", (5, 3), (3, 3), 0.6)
    met4 = route(drawn, "met4", (3, 3), near.center, 0.6)
    connect(drawn, far, "met1", met2)
    via_between(drawn, overlap(met2.ends[1], met3.ends[0]), "met2", "met3")
    via_between(drawn, overlap(met3.ends[1], met4.ends[0]), "met3", "met4")
    via_between(drawn, overlap(met4.ends[1], near), "met1", "met4")
    return drawn


# tracks

@pytest.mark.parametrize("layer", METALS)
def test_narrowest_track_meets_its_rules(layer):
    drawn = drawing()
    wire = route(drawn, layer, (0, 0), (5, 0))
    assert wire.width == min_width(RULES, layer)
    assert cases.metal_faults(drawn.cell, layer) == []
    assert primitive_cases.boxes(drawn.cell, layer)[0][3] - primitive_cases.boxes(drawn.cell, layer)[0][1] == \
        pytest.approx(min_width(RULES, layer))


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_track_width_limit(layer, less, fault):
    drawn = drawing()
    route(drawn, layer, (0, 0), (5, 0), 1.0)
    cases.track_narrowed(drawn.cell, layer, min_width(RULES, layer) - less)
    assert (f"{layer} narrower than its minimum width" in cases.metal_faults(drawn.cell, layer)) is fault


@pytest.mark.parametrize("layer", METALS)
def test_track_under_the_minimum_width_is_refused(layer):
    narrow = round(min_width(RULES, layer) - 0.01, 6)
    with pytest.raises(DescriptionError, match=f"{layer} track {narrow:g} um wide is under the minimum width"):
        route(drawing(), layer, (0, 0), (5, 0), narrow)


def test_l_track_is_one_piece_through_both_points():
    drawn = drawing()
    wire = route(drawn, "met2", (0, 0), (4, 3), 0.5, first="y")
    assert wire.points == ((0, 0), (0, 3), (4, 3))
    pieces = primitive_cases.merged(drawn.cell, "met2")
    assert len(pieces) == 1 and len(pieces[0].points) == 6
    assert pieces[0].contain((0, 0), (4, 3)) == (True, True)
    assert pieces[0].area() == pytest.approx(0.5 * 3.5 + 0.5 * 4.5 - 0.25)
    assert cases.metal_faults(drawn.cell, "met2") == []


def test_track_ends_are_squares_on_its_points():
    wire = route(drawing(), "met3", (1, 1), (1, 6), 0.6)
    assert wire.ends == (Box(0.7, 0.7, 1.3, 1.3), Box(0.7, 5.7, 1.3, 6.3))


@pytest.mark.parametrize("length, refused", [(0.49, True), (0.5, False)])
def test_track_under_the_minimum_area_is_refused(length, refused):
    # 0.3 um of met3 reaching 0.15 um past each point: 0.3 (length + 0.3) against 0.24 um2
    if refused:
        with pytest.raises(DescriptionError, match="under the minimum area of 0.24 um2"):
            route(drawing(), "met3", (0, 0), (length, 0))
    else:
        drawn = drawing()
        route(drawn, "met3", (0, 0), (length, 0))
        assert cases.metal_faults(drawn.cell, "met3") == []


@pytest.mark.parametrize("shrink, fault", [(0.005, True), (0.0, False)])
def test_area_limit(shrink, fault):
    drawn = drawing()
    drawn.rect("met3", Box(0, 0, 0.3, 0.8 - shrink))
    assert ("met3 piece under its minimum area of 0.24 um2" in cases.metal_faults(drawn.cell, "met3")) is fault


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_track_spacing_limit(layer, less, fault):
    drawn = drawing()
    route(drawn, layer, (0, 0), (0, 5), 0.5)
    route(drawn, layer, (3, 0), (3, 5), 0.5)
    cases.track_moved(drawn.cell, layer, spacing(RULES, layer, 0.5) - less)
    assert (f"{layer} pieces closer than their spacing rule" in cases.metal_faults(drawn.cell, layer)) is fault


@pytest.mark.parametrize("layer, rule", [("met1", 0.28), ("met2", 0.28), ("met3", 0.4), ("met4", 0.4)])
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_wide_track_spacing_limit(layer, rule, less, fault):
    assert spacing(RULES, layer, 3.005) == rule
    assert spacing(RULES, layer, 3.0) == getattr(RULES, f"{layer}_spacing")
    drawn = drawing()
    route(drawn, layer, (0, 0), (0, 5), 3.01)
    route(drawn, layer, (6, 0), (6, 5), 0.5)
    cases.track_moved(drawn.cell, layer, rule - less)
    assert (f"{layer} pieces closer than their spacing rule" in cases.metal_faults(drawn.cell, layer)) is fault


@pytest.mark.parametrize("layer", ["met5", "poly", ""])
def test_other_layers_are_refused(layer):
    with pytest.raises(DescriptionError, match="is not a routing metal"):
        route(drawing(), layer, (0, 0), (5, 0), 0.5)


def test_track_width_off_the_centring_grid_is_refused():
    with pytest.raises(DescriptionError, match="width 0.145 um is not a multiple of 0.01 um"):
        route(drawing(), "met1", (0, 0), (5, 0), 0.145)


def test_track_of_no_length_is_refused():
    with pytest.raises(DescriptionError, match="ends where it starts"):
        route(drawing(), "met2", (1, 1), (1.001, 1))


def test_turn_other_than_x_or_y_is_refused():
    with pytest.raises(DescriptionError, match="turns after x or y"):
        route(drawing(), "met2", (0, 0), (3, 3), first="z")


# via stacks

@pytest.mark.parametrize("lower, upper", STACKS)
def test_via_stack_meets_its_rules(lower, upper):
    drawn = stack(lower, upper)
    assert cases.wiring_faults(drawn.cell) == []
    for cut, under, over in LEVELS:
        inside = METALS.index(lower) <= METALS.index(under) and METALS.index(over) <= METALS.index(upper)
        assert bool(len(primitive_cases.boxes(drawn.cell, cut))) is inside


@pytest.mark.parametrize("cut, lower, upper", LEVELS)
@pytest.mark.parametrize("grow, fault", [(0.005, True), (0.0, False)])
def test_cut_size(cut, lower, upper, grow, fault):
    drawn = stack(lower, upper)
    size = getattr(RULES, cut)
    cases.cut_grown(drawn.cell, cut, size + grow)
    assert (f"a {cut} is not {size} x {size} um" in cases.via_faults(drawn.cell)) is fault


@pytest.mark.parametrize("cut, lower, upper", LEVELS)
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_cut_spacing_limit(cut, lower, upper, less, fault):
    drawn = stack(lower, upper, 2.0)
    cases.cuts_closed(drawn.cell, cut, getattr(RULES, f"{cut}_spacing") - less)
    assert any(text.startswith(f"{cut} closer than") for text in cases.via_faults(drawn.cell)) is fault


@pytest.mark.parametrize("cut, metal, least", [
    ("via", "met1", RULES.met_enclosure_via), ("via", "met2", RULES.met_enclosure_via),
    ("via2", "met2", RULES.met2_enclosure_via2), ("via2", "met3", RULES.met3_enclosure_via2),
    ("via3", "met3", RULES.met3_enclosure_via3), ("via3", "met4", RULES.met4_enclosure_via3),
])
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_cut_enclosure_limit(cut, metal, least, less, fault):
    lower, upper = next((under, over) for name, under, over in LEVELS if name == cut)
    drawn = stack(lower, upper)
    cases.cut_to_edge(drawn.cell, cut, metal, least - less)
    assert any(text.startswith(f"{metal} does not enclose {cut}") for text in cases.via_faults(drawn.cell)) is fault


@pytest.mark.parametrize("cut, metal, end", [
    ("via", "met1", RULES.met_end_enclosure_via), ("via", "met2", RULES.met_end_enclosure_via),
    ("via2", "met2", RULES.met2_end_enclosure_via2), ("via3", "met3", RULES.met3_end_enclosure_via3),
])
@pytest.mark.parametrize("less, fault", [(0.005, True), (0.0, False)])
def test_cut_end_enclosure_limit(cut, metal, end, less, fault):
    # the metal hugs the cuts by the same margin on all four sides, so neither pair of opposite
    # sides holds the end rule once the margin is under it
    lower, upper = next((under, over) for name, under, over in LEVELS if name == cut)
    drawn = stack(lower, upper)
    cases.metal_hugging(drawn.cell, cut, metal, end - less)
    assert any(text.startswith(f"{metal} does not enclose {cut}") for text in cases.via_faults(drawn.cell)) is fault


@pytest.mark.parametrize("lower, upper, need", [("met1", "met2", 0.32), ("met2", "met3", 0.37),
                                                ("met3", "met4", 0.38)])
def test_overlap_too_small_for_a_cut_is_refused(lower, upper, need):
    with pytest.raises(DescriptionError, match=f"which needs {need:g} x {need:g} um"):
        stack(lower, upper, need - 0.005)
    # the end metals are the caller's shapes, so only the cuts are judged here
    assert cases.via_faults(stack(lower, upper, need).cell) == []


@pytest.mark.parametrize("side, refused", [(0.485, True), (0.49, False)])
def test_met3_landing_under_its_area_is_refused(side, refused):
    if refused:
        with pytest.raises(DescriptionError, match="under the minimum met3 area of 0.24 um2"):
            stack("met1", "met4", side)
    else:
        assert cases.wiring_faults(stack("met1", "met4", side).cell) == []


@pytest.mark.parametrize("lower, upper", [("met2", "met1"), ("met3", "met3"), ("li", "met1"), ("met1", "met5")])
def test_stack_that_does_not_run_up_between_metals_is_refused(lower, upper):
    with pytest.raises(DescriptionError):
        via_between(drawing(), Box(0, 0, 1, 1), lower, upper)


def test_no_cut_above_the_top_metal():
    with pytest.raises(DescriptionError, match="no cut above 'met4'"):
        cut_above(RULES, "met4")


# pins onto tracks

def test_pin_joins_the_track_where_they_overlap_most():
    drawn = drawing()
    wire = route(drawn, "met3", (0, 0), (0, 6), 0.6, first="y")
    pin = drawn.rect("met1", Box(-0.5, 2, 0.5, 3))
    region = connect(drawn, pin, "met1", wire)
    assert region == Box(-0.3, 2, 0.3, 3)
    assert len(primitive_cases.boxes(drawn.cell, "via")) and len(primitive_cases.boxes(drawn.cell, "via2"))
    assert cases.wiring_faults(drawn.cell) == []


def test_pin_on_the_track_metal_needs_no_via():
    drawn = drawing()
    wire = route(drawn, "met2", (0, 0), (4, 0), 0.5)
    assert connect(drawn, Box(3, -1, 4, 1), "met2", wire) == Box(3, -0.25, 4, 0.25)
    assert not len(primitive_cases.boxes(drawn.cell, "via"))


def test_pin_off_the_track_is_refused():
    drawn = drawing()
    wire = route(drawn, "met2", (0, 0), (4, 0), 0.5)
    with pytest.raises(DescriptionError, match="does not overlap the met2 track"):
        connect(drawn, Box(0, 0.25, 1, 1.25), "met1", wire)


def test_pin_overlapping_too_little_is_refused():
    drawn = drawing()
    wire = route(drawn, "met2", (0, 0), (4, 0), 0.5)
    with pytest.raises(DescriptionError, match="holds no via"):
        connect(drawn, Box(0, 0.0, 1, 0.3), "met1", wire)


def test_wired_pads_meet_every_rule():
    drawn = wired()
    assert cases.wiring_faults(drawn.cell) == []
    for cut, _, _ in LEVELS:
        assert len(primitive_cases.boxes(drawn.cell, cut))
