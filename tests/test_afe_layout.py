import math

import gdstk
import pytest

from eupyx.circuit import DescriptionError
from eupyx.kits import load
from eupyx.layout.floorplan import draw_floorplan
from frontend.afe import afe
from tests.cases.afe_layout_cases import REFUSED

KIT = load("sky130")
METALS = ("met1", "met2", "met3", "met4")
# the detector node's pad may sit this far from the csa's in bar
IN_REACH = 40.0


@pytest.fixture(scope="module")
def library(cell_views):
    return gdstk.read_gds(str(cell_views("afe") / "gds" / "afe.gds"))


def top(library):
    (cell,) = library.top_level()
    return cell


def on_its_pin(cell, label) -> bool:
    metal = {KIT.LABELS[metal]: metal for metal in METALS}.get((label.layer, label.texttype))
    if metal is None:
        return False
    number, datatype = KIT.PINS[metal]
    return any(polygon.contain(label.origin) for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == (number, datatype))


# the cell as built

def test_the_sub_cells_are_placed_as_references(library):
    cell = top(library)
    assert cell.name == "afe"
    assert sorted(reference.cell.name for reference in cell.references) == ["bias", "csa", "shaper"]


def test_every_port_has_a_pin_on_metal(library):
    cell = top(library)
    ports = afe(KIT).port_names
    assert len(ports) == 10
    for port in ports:
        labels = [label for label in cell.labels if label.text == port]
        assert len(labels) == 1, f"{len(labels)} labels {port}"
        assert on_its_pin(cell, labels[0]), f"label {port} is not on its pin"


def test_csa_out_and_vref_are_labelled_on_metal(library):
    cell = top(library)
    number, datatype = KIT.LAYERS["met4"]
    trunks = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    for net in ("csa_out", "vref"):
        (label,) = [label for label in cell.labels if label.text == net]
        assert (label.layer, label.texttype) == KIT.LABELS["met4"]
        assert any(trunk.contain(label.origin) for trunk in trunks), f"label {net} is not on its trunk"


def test_the_in_pad_is_near_the_csa_in_bar(library):
    cell = top(library)
    (reference,) = [reference for reference in cell.references if reference.cell.name == "csa"]
    (inner,) = [label for label in reference.cell.labels if label.text == "in"]
    (outer,) = [label for label in cell.labels if label.text == "in"]
    bar = (inner.origin[0] + reference.origin[0], inner.origin[1] + reference.origin[1])
    assert math.dist(bar, outer.origin) < IN_REACH


# the floorplan as data

@pytest.mark.parametrize("case", sorted(REFUSED))
def test_a_bad_floorplan_is_refused(case):
    floorplan, error = REFUSED[case]
    with pytest.raises(DescriptionError, match=error):
        draw_floorplan(afe(KIT), KIT, floorplan)
