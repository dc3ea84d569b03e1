import math

import pytest

from eupyx.circuit import Cell, DescriptionError, Instance, Mos, Port, Ring
from eupyx.kits import KitError, load
from frontend.csa_input import csa_input, sized


def mos(**changes):
    values = dict(name="M1", device="pfet", drain="d", gate="g", source="s", body="b",
                  width=7.5e-6, length=0.5e-6, fingers=40, dummies=1)
    values.update(changes)
    return Mos(**values)


def test_input_device_matches_the_sizing_record():
    cell = csa_input(load("sky130"))
    device = cell.devices[0]
    size = sized("sky130")
    assert device.fingers == size["fingers"]
    assert math.isclose(device.total_width, size["fingers"] * size["finger_width_um"] * 1e-6)
    assert math.isclose(device.length, size["length_um"] * 1e-6)
    assert cell.port_names == ("gate", "drain", "source", "vdd", "vss")


@pytest.mark.parametrize("changes, message", [
    ({"width": -1e-6}, "width"),
    ({"width": 7.5}, "outside"),
    ({"length": float("nan")}, "finite"),
    ({"length": "0.5u"}, "finite"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 2.0}, "fingers"),
    ({"dummies": 5}, "dummies"),
    ({"gate": "in put"}, "not a valid name"),
])
def test_bad_values_are_refused(changes, message):
    with pytest.raises(DescriptionError, match=message):
        mos(**changes)


def test_port_named_twice_is_refused():
    with pytest.raises(DescriptionError, match="named twice"):
        Cell("c", (Port("a"), Port("a")), (mos(),))


def test_ring_on_a_net_that_is_not_a_port_is_refused():
    with pytest.raises(DescriptionError, match="not a port"):
        Cell("c", (Port("a"),), (mos(),), rings=(Ring("nwell", "vdd"),))


def test_instance_with_wrong_net_count_is_refused():
    cell = Cell("c", (Port("a"), Port("b")), ())
    with pytest.raises(DescriptionError, match="has 1 nets for 2 ports"):
        Instance("x1", cell, ("a",))


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load("nokit")
