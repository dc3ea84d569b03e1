import gdstk
import pytest

from eupyx.circuit import Instance, Mos, Resistor, Switch
from eupyx.kits import load
from frontend.csa import csa

KIT = load("sky130")


@pytest.fixture(scope="module")
def library(cell_views):
    return gdstk.read_gds(str(cell_views("csa") / "gds" / "csa.gds"))


def top(library):
    (cell,) = library.top_level()
    return cell


def counts(cell):
    """Transistor fingers and resistors of a description, sub-cells included."""
    fingers = resistors = 0
    for device in cell.devices:
        if isinstance(device, Mos):
            fingers += device.fingers + 2 * device.dummies
        elif isinstance(device, Switch):
            fingers += 1
        elif isinstance(device, Resistor):
            resistors += 1
        elif isinstance(device, Instance):
            inner = counts(device.cell)
            fingers += inner[0]
            resistors += inner[1]
    return fingers, resistors


def shapes(cell, layer):
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_sub_cells_are_placed_as_references(library):
    cell = top(library)
    assert cell.name == "csa"
    assert sorted(reference.cell.name for reference in cell.references) == ["csa_feedback", "csa_input"]
    assert {other.name for other in library.cells} == {"csa", "csa_input", "csa_feedback"}


def test_every_port_has_a_pin_on_metal(library):
    cell = top(library)
    metals = ("met1", "met2", "met3", "met4")
    label_layers = {KIT.LABELS[metal]: metal for metal in metals}
    pin_layers = {KIT.PINS[metal]: metal for metal in metals}
    for port in csa(KIT).port_names:
        labels = [label for label in cell.labels if label.text == port]
        assert labels, f"no label {port}"
        label = labels[0]
        metal = label_layers[(label.layer, label.texttype)]
        pins = [polygon for polygon in cell.polygons if pin_layers.get((polygon.layer, polygon.datatype)) == metal]
        assert any(polygon.contain(label.origin) for polygon in pins), f"label {port} is not on its {metal} pin"


def test_fingers_and_strips_match_the_schematic(library):
    flat = top(library).copy("flat").flatten()
    fingers, resistors = counts(csa(KIT))
    gates = gdstk.boolean(shapes(flat, "poly"), shapes(flat, "diff"), "and")
    bodies = gdstk.boolean(shapes(flat, "polyres"), [], "or")
    assert len(gates) == fingers
    assert len(bodies) == resistors

