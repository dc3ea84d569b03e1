from dataclasses import replace

import gdstk
import pytest

from eupyx.circuit import Cell, DescriptionError, Mos, Port, Resistor, Ring, Switch
from eupyx.kits import load
from eupyx.layout.bias_layout import FLOORPLAN
from eupyx.layout.floorplan import PAD_PITCH, PAD_START, PORT_PAD, RING_GAP, Floorplan, Rest, draw_floorplan
from eupyx.layout.rows import as_mos, folded
from frontend.bias import bias

KIT = load("sky130")
# the substrate ring's tap and implant, between the ring's inner edge and the cell's boundary
RING_EDGE = KIT.RULES.tap_width + KIT.RULES.implant_enclosure


@pytest.fixture(scope="module")
def cell(cell_views):
    (top,) = gdstk.read_gds(str(cell_views("bias") / "gds" / "bias.gds")).top_level()
    return top


def shapes(cell, layer):
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def gates(cell):
    return gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")


def inside(polygons, cover):
    return [polygon for polygon in polygons if gdstk.inside([polygon.points.mean(axis=0)], cover)[0]]


def fingers(devices, kinds):
    """Gates drawn, with a finger too wide for its tap folded into several."""
    return sum(part.fingers for device in devices if isinstance(device, (Mos, Switch)) and device.device in kinds
               for part in folded(as_mos(device), KIT.RULES.grid))


# the cell as built

def test_every_port_has_a_pin_on_metal(cell):
    metals = ("met1", "met2", "met3", "met4")
    label_layers = {KIT.LABELS[metal]: metal for metal in metals}
    pin_layers = {KIT.PINS[metal]: metal for metal in metals}
    for port in bias(KIT).port_names:
        labels = [label for label in cell.labels if label.text == port]
        assert labels, f"no label {port}"
        metal = label_layers[(labels[0].layer, labels[0].texttype)]
        pins = [polygon for polygon in cell.polygons if pin_layers.get((polygon.layer, polygon.datatype)) == metal]
        assert any(polygon.contain(labels[0].origin) for polygon in pins), f"label {port} is not on its {metal} pin"


def test_fingers_and_strips_match_the_schematic(cell):
    devices = bias(KIT).devices
    resistors = sum(isinstance(device, Resistor) for device in devices)
    assert len(gates(cell)) == fingers(devices, KIT.MOS_KINDS)
    assert len(gdstk.boolean(shapes(cell, "polyres"), [], "or")) == resistors


def test_each_resistor_kind_lies_under_its_own_implant(cell):
    devices = bias(KIT).devices
    bodies = gdstk.boolean(shapes(cell, "polyres"), [], "or")
    high_po = sum(isinstance(device, Resistor) and device.device == "tc_resistor" for device in devices)
    xhigh_po = sum(isinstance(device, Resistor) and device.device == "poly_resistor" for device in devices)
    assert high_po and xhigh_po
    assert len(inside(bodies, shapes(cell, "rpm"))) == high_po
    assert len(inside(bodies, shapes(cell, "urpm"))) == xhigh_po
    assert gdstk.boolean(shapes(cell, "rpm"), shapes(cell, "urpm"), "and") == []


def test_lvt_gates_lie_under_lvtn_and_the_pfets_in_the_well(cell):
    devices = bias(KIT).devices
    lvt = inside(gates(cell), shapes(cell, "lvtn"))
    assert fingers(devices, ("pfet_lvt",)) > 0
    assert len(lvt) == fingers(devices, ("pfet_lvt", "nfet_lvt"))
    wells = shapes(cell, "nwell")
    assert len(inside(lvt, wells)) == fingers(devices, ("pfet_lvt",))
    assert len(inside(gates(cell), wells)) == fingers(devices, ("pfet", "pfet_lvt"))


# the floorplan as data

def test_the_floorplan_names_no_device():
    assert all(not band.names(bias(KIT)) for band in FLOORPLAN.bands)


def test_a_floorplan_without_a_width_is_refused():
    with pytest.raises(DescriptionError, match="no band below the rows sets their width"):
        draw_floorplan(bias(KIT), KIT, replace(FLOORPLAN, width=None))


@pytest.mark.parametrize("width", [0.0, -10.0])
def test_rows_of_no_width_are_refused(width):
    with pytest.raises(DescriptionError, match="rows are .* um wide"):
        draw_floorplan(bias(KIT), KIT, replace(FLOORPLAN, width=width))


# port pads along the top

def small(ports: int) -> tuple[Cell, Floorplan]:
    names = [f"p{index}" for index in range(ports)]
    cell = Cell(
        name="small",
        ports=(*(Port(name) for name in names), Port("vss", "supply")),
        devices=(Mos("M1", "nfet", "p0", "p1", "vss", "vss", 2e-6, 1e-6, 8),),
        rings=(Ring("substrate", "vss"),),
    )
    return cell, Floorplan(bands=(Rest(),), pads=tuple(names), width=40.0)


def most_pads() -> int:
    """How many pads fit inside the small cell's ring, from its drawn width."""
    cell, floorplan = small(2)
    drawing = draw_floorplan(cell, KIT, floorplan)
    inner = drawing.extent.width - 2 * RING_EDGE
    return int((inner - RING_GAP - PAD_START - PORT_PAD) // PAD_PITCH) + 1


def test_as_many_pads_as_fit_are_drawn():
    count = most_pads()
    cell, floorplan = small(count)
    drawing = draw_floorplan(cell, KIT, floorplan)
    assert {label.text for label in drawing.cell.labels} >= {f"p{index}" for index in range(count)}


def test_one_pad_past_the_ring_is_refused():
    with pytest.raises(DescriptionError, match="pads end at x = .* but the ring leaves room up to"):
        cell, floorplan = small(most_pads() + 1)
        draw_floorplan(cell, KIT, floorplan)


def test_a_port_without_its_pad_is_refused():
    cell, floorplan = small(3)
    with pytest.raises(DescriptionError, match="differ from the pads'"):
        draw_floorplan(cell, KIT, replace(floorplan, pads=("p0", "p1")))


def test_a_garbled_pad_name_is_refused():
    cell, floorplan = small(3)
    with pytest.raises(DescriptionError, match="differ from the pads'"):
        draw_floorplan(cell, KIT, replace(floorplan, pads=("p0", "p1", "p 2")))
