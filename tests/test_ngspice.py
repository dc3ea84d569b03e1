import pytest

from eupyx.ngspice import SimulationError, figures


def test_figures_are_read():
    text = "Circuit: x\ngm_ms = 2.283662e+00\n  cgg_pf = 7.61e-01\nother = 4\n"
    assert figures(text, ["gm_ms", "cgg_pf"]) == {"gm_ms": 2.283662, "cgg_pf": 0.761}


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="cgg_pf was not printed"):
        figures("gm_ms = 2.2\n", ["gm_ms", "cgg_pf"])


@pytest.mark.parametrize("value", ["nan", "inf", "2.2mS", "-"])
def test_garbled_figure_fails(value):
    with pytest.raises(SimulationError, match="gm_ms"):
        figures(f"gm_ms = {value}\n", ["gm_ms"])


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError, match="printed 2 times"):
        figures("gm_ms = 2.2\ngm_ms = 2.3\n", ["gm_ms"])
