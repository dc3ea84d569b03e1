from dataclasses import replace

import pytest

from eupyx.circuit import DescriptionError, Mos, Resistor, Switch
from eupyx.kits import load
from eupyx.layout.csa_layout import FLOORPLAN
from eupyx.layout.floorplan import Mims, Rows, Well, draw_floorplan, serpentines
from eupyx.layout.geometry import Box, Drawing
from eupyx.layout.router import Router, Unroutable
from eupyx.layout.rows import JOG, NARROW, SPACER, WIDEST_FINGER, as_mos, footprint, jogs, pack, place_row
from eupyx.layout.shaper_layout import FLOORPLAN as SHAPER
from frontend.csa import csa
from frontend.shaper import shaper

KIT = load("sky130")


def with_band(index, band):
    bands = list(FLOORPLAN.bands)
    bands[index] = band
    return replace(FLOORPLAN, bands=tuple(bands))


def rows_band():
    (index,) = [index for index, band in enumerate(FLOORPLAN.bands) if isinstance(band, Rows)]
    return index, FLOORPLAN.bands[index]


def well_band():
    (index,) = [index for index, band in enumerate(FLOORPLAN.bands) if isinstance(band, Well)]
    return index, FLOORPLAN.bands[index]


# the floorplan as data

def test_a_device_the_cell_does_not_have_is_refused():
    index, band = rows_band()
    floorplan = with_band(index, replace(band, devices=(*band.devices, "Mnowhere")))
    with pytest.raises(DescriptionError, match="names Mnowhere, which the cell does not have"):
        draw_floorplan(csa(KIT), KIT, floorplan)


def test_a_device_placed_twice_is_refused():
    index, band = well_band()
    floorplan = with_band(index, replace(band, rows=(*band.rows, ("Mbias",))))
    with pytest.raises(DescriptionError, match="places Mbias twice"):
        draw_floorplan(csa(KIT), KIT, floorplan)


def test_a_device_left_out_is_refused():
    floorplan = replace(FLOORPLAN, bands=tuple(band for band in FLOORPLAN.bands if not isinstance(band, Well)))
    with pytest.raises(DescriptionError, match="leaves out Mload"):
        draw_floorplan(csa(KIT), KIT, floorplan)


def test_a_cell_without_its_substrate_ring_is_refused():
    with pytest.raises(DescriptionError, match="substrate ring"):
        draw_floorplan(replace(csa(KIT), rings=()), KIT, FLOORPLAN)


# rows

def test_a_block_wider_than_its_row_is_split_evenly_by_fingers():
    mos = Mos("M", "nfet", "d", "g", "s", "vss", 2e-6, 2e-6, 11)
    width = footprint(replace(mos, fingers=4)) + 0.01
    rows = pack([mos], width)
    assert [[part.fingers for part in row] for row in rows] == [[4], [4], [3]]
    assert all(footprint(part) <= width for row in rows for part in row)


@pytest.mark.parametrize("width, widths", [(12.0, [12.0]), (12.005, [6.005, 6.0]),
                                           (46.665, [11.67, 11.665, 11.665, 11.665])])
def test_a_finger_too_wide_for_its_tap_is_folded(width, widths):
    switch = Switch("S1", "pfet", "vdd", "out", "g", "vdd", width * 1e-6, 0.15e-6)
    (row,) = pack([switch], 100.0)
    assert [round(part.width * 1e6, 6) for part in row] == widths
    assert all(part.width * 1e6 <= WIDEST_FINGER for part in row)


# router

def test_a_net_gets_one_trunk_and_a_track_from_each_pin():
    drawing = Drawing("route", KIT)
    router = Router(drawing, Box(0.0, 0.0, 20.0, 20.0))
    for x in (2.0, 14.0):
        pad = drawing.rect("met2", Box(x, 4.0, x + 1.0, 4.8))
        router.block("met2", pad, "a")
        router.pin("a", "met2", pad)
    router.route_all(["a"], {})
    trunk = router.trunks["a"]
    assert trunk.height == pytest.approx(0.4)
    assert trunk.x0 <= 2.5 - 0.2 and trunk.x1 >= 14.5 + 0.2
    layers = {(polygon.layer, polygon.datatype) for polygon in drawing.cell.polygons}
    assert {KIT.LAYERS[layer] for layer in ("met3", "met4", "via2", "via3")} <= layers


def walled(gap: float) -> tuple[Drawing, Router]:
    """Net a's two pads, each walled in on one side by net b's met3, so that no one trunk row
    serves both; the walls leave `gap` um of met3 free in the columns between them."""
    drawing = Drawing("route", KIT)
    router = Router(drawing, Box(0.0, 0.0, 20.0, 40.0))
    for x, y in ((2.0, 4.0), (14.0, 34.0)):
        pad = drawing.rect("met2", Box(x, y, x + 1.0, y + 0.8))
        router.block("met2", pad, "a")
        router.pin("a", "met2", pad)
    router.block("met3", Box(0.0, 10.0, 4.0, 12.0), "b")
    router.block("met3", Box(4.0 + gap, 10.0, 20.0, 12.0), "b")
    router.block("met3", Box(10.0, 26.0, 20.0, 28.0), "b")
    return drawing, router


def test_a_net_no_row_serves_gets_two_trunks_and_a_riser():
    drawing, router = walled(2.0)
    router.route_all(["a"], {})
    via3 = [polygon for polygon in drawing.cell.polygons
            if (polygon.layer, polygon.datatype) == KIT.LAYERS["via3"]]
    # one via3 where each pad's track meets its trunk, and one at each end of the riser
    assert len(via3) == 4
    rows = sorted({round(polygon.bounding_box()[0][1], 3) for polygon in via3})
    assert len(rows) == 2 and rows[0] < 10.0 and rows[1] > 28.0


@pytest.mark.parametrize("gap, routed", [(2.0, True), (1.0, False)])
def test_a_riser_needs_a_free_column(gap, routed):
    # a riser takes a track and the met3 clearance on each side, 1.04 um
    drawing, router = walled(gap)
    if routed:
        assert len(router.route("a")) == 2
    else:
        with pytest.raises(Unroutable, match="net a"):
            router.route("a")


def test_a_net_without_pins_is_refused():
    router = Router(Drawing("route", KIT), Box(0.0, 0.0, 20.0, 20.0))
    with pytest.raises(DescriptionError, match="no pins"):
        router.route("a")


# serpentines

@pytest.mark.parametrize("tallest_first, order", [(False, ["short", "long"]), (True, ["long", "short"])])
def test_serpentines_go_tallest_first_if_asked(tallest_first, order):
    drawing = Drawing("snakes", KIT)
    router = Router(drawing)
    resistors = [Resistor(name, "poly_resistor", name, "vss", 0.35e-6, length * 1e-6, "vss")
                 for name, length in (("short", 5.0), ("long", 40.0))]
    serpentines(drawing, router, resistors, (20.0,), 0.0, 0.0, 100.0, tallest_first)
    placed = sorted((pin.box.x0, pin.net) for pin in router.pins if pin.net != "vss")
    assert [net for _, net in placed] == order


# switches and drains on the body net

def test_a_switch_has_its_body_end_as_source():
    switch = Switch("S1", "pfet", "vdd", "out", "g", "vdd", 1e-6, 0.15e-6)
    mos = as_mos(switch)
    assert (mos.source, mos.drain) == ("vdd", "out")
    assert as_mos(replace(switch, a="out", b="vdd")) == mos


@pytest.mark.parametrize("drain, source, pinned", [("vss", "x", True), ("x", "x", True), ("vss", "vss", False)])
def test_a_drain_is_pinned_unless_it_is_tied_to_the_body(drain, source, pinned):
    drawing = Drawing("row", KIT)
    router = Router(drawing)
    place_row(drawing, router, [Mos("M1", "nfet", drain, "g", source, "vss", 1e-6, 1e-6, 2)], 0.0, 0.0)
    assert any(pin.net == drain for pin in router.pins) is pinned


# MIM capacitors

def shaper_with_band(index, band):
    bands = list(SHAPER.bands)
    bands[index] = band
    return replace(SHAPER, bands=tuple(bands))


def mims_band():
    (index,) = [index for index, band in enumerate(SHAPER.bands) if isinstance(band, Mims)]
    return index, SHAPER.bands[index]


def resized(cell, name, side):
    devices = tuple(replace(device, width=side, length=side) if device.name == name else device
                    for device in cell.devices)
    return replace(cell, devices=devices)


def test_a_mim_just_wide_enough_for_its_pins_is_drawn():
    drawing = draw_floorplan(resized(shaper(KIT), "C3trim0", 3.4e-6), KIT, SHAPER)
    assert drawing.extent.width > 0


def test_a_mim_too_narrow_for_its_pins_is_refused():
    with pytest.raises(DescriptionError, match="C3trim0: a capm 3.39 um wide leaves no room for its two pins"):
        draw_floorplan(resized(shaper(KIT), "C3trim0", 3.39e-6), KIT, SHAPER)


def test_mims_wider_than_the_rows_below_are_refused():
    index, band = mims_band()
    floorplan = replace(SHAPER, bands=(Mims(band.devices[-1:]), replace(band, devices=band.devices[:-1]),
                                       *SHAPER.bands[index + 1:]))
    with pytest.raises(DescriptionError, match=r"more than the rows' \d+(\.\d+)? um"):
        draw_floorplan(shaper(KIT), KIT, floorplan)


def test_a_resistor_in_the_mim_band_is_refused():
    index, band = mims_band()
    floorplan = shaper_with_band(index, replace(band, devices=(*band.devices, "R2")))
    with pytest.raises(DescriptionError, match="draws R2 as a MIM capacitor"):
        draw_floorplan(shaper(KIT), KIT, floorplan)


def test_an_empty_mim_band_is_refused():
    index, band = mims_band()
    with pytest.raises(DescriptionError, match="a band of MIM capacitors names none"):
        draw_floorplan(shaper(KIT), KIT, shaper_with_band(index, replace(band, devices=())))


def test_a_mim_left_out_is_refused():
    index, band = mims_band()
    floorplan = shaper_with_band(index, replace(band, devices=band.devices[1:]))
    with pytest.raises(DescriptionError, match=f"leaves out {band.devices[0]}"):
        draw_floorplan(shaper(KIT), KIT, floorplan)


# narrow blocks

def test_a_narrow_block_of_several_fingers_gets_the_jogs():
    # 0.45 + 2 x (1.14 + 0.45) + 2 x 0.18 = 3.99 um
    switch = Mos("S", "pfet", "d", "g", "s", "vdd", 6e-6, 1.14e-6, 2)
    assert jogs(switch) == (JOG, JOG, SPACER)
    assert footprint(switch) == pytest.approx(3.99 + 2 * JOG + SPACER)


def test_a_block_of_several_fingers_as_wide_as_the_limit_gets_none():
    switch = Mos("S", "pfet", "d", "g", "s", "vdd", 6e-6, 1.145e-6, 2)
    assert NARROW == pytest.approx(4.0)
    assert jogs(switch) == (0.0, 0.0, 0.0)
    assert footprint(switch) == pytest.approx(4.0)
