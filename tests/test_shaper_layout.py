import gdstk
import pytest

from eupyx.circuit import Capacitor, Mos, Resistor, Switch
from eupyx.kits import load
from frontend.shaper import shaper

KIT = load("sky130")


@pytest.fixture(scope="module")
def cell(cell_views):
    (top,) = gdstk.read_gds(str(cell_views("shaper") / "gds" / "shaper.gds")).top_level()
    return top


def shapes(cell, layer):
    number, datatype = KIT.LAYERS[layer]
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_every_port_has_a_pin_on_metal(cell):
    metals = ("met1", "met2", "met3", "met4")
    label_layers = {KIT.LABELS[metal]: metal for metal in metals}
    pin_layers = {KIT.PINS[metal]: metal for metal in metals}
    for port in shaper(KIT).port_names:
        labels = [label for label in cell.labels if label.text == port]
        assert labels, f"no label {port}"
        metal = label_layers[(labels[0].layer, labels[0].texttype)]
        pins = [polygon for polygon in cell.polygons if pin_layers.get((polygon.layer, polygon.datatype)) == metal]
        assert any(polygon.contain(labels[0].origin) for polygon in pins), f"label {port} is not on its {metal} pin"


def test_fingers_and_strips_match_the_schematic(cell):
    devices = shaper(KIT).devices
    fingers = sum(device.fingers if isinstance(device, Mos) else 1
                  for device in devices if isinstance(device, (Mos, Switch)))
    resistors = sum(isinstance(device, Resistor) for device in devices)
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    bodies = gdstk.boolean(shapes(cell, "polyres"), [], "or")
    assert len(gates) == fingers
    assert len(bodies) == resistors


def test_every_mim_is_drawn_at_its_size(cell):
    drawn = sorted(round(polygon.area(), 3) for polygon in shapes(cell, "capm"))
    described = sorted(round(device.width * device.length * 1e12, 3)
                       for device in shaper(KIT).devices if isinstance(device, Capacitor))
    assert drawn == pytest.approx(described)
