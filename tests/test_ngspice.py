import pytest

from eupyx.ngspice import SimulationError, failed_line, figures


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


def test_header_without_pdk_root_fails(monkeypatch):
    from eupyx.kits import load
    from eupyx.ngspice import header

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        header(load("sky130"))


def test_header_with_a_wrong_pdk_root_fails(monkeypatch, tmp_path):
    from eupyx.kits import load
    from eupyx.ngspice import header

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="model file .* is missing"):
        header(load("sky130"))


def test_osdi_models_under_a_wrong_pdk_root_fail(monkeypatch, tmp_path):
    from eupyx.kits import load
    from eupyx.ngspice import init_lines

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="model file .*cornerMOSlv.lib is missing"):
        init_lines(load("sg13g2"))


def test_sg13g2_loads_its_transistor_models_before_the_deck(tmp_path):
    from eupyx.kits import load
    from eupyx.ngspice import header, init_lines, run

    kit = load("sg13g2")
    deck = ("* sg13g2 models\n" + header(kit) + "Vd d 0 0.6\nVg g 0 0.6\nX1 d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            ".control\nop\nlet id_ua = -i(vd) * 1e6\nprint id_ua\n.endc\n.end\n")
    assert run(deck, tmp_path / "run", ["id_ua"], init_lines(kit))["id_ua"] > 10


def test_deck_that_ngspice_rejects_fails(tmp_path):
    from eupyx.ngspice import run

    # the figure is printed, so only the rejected instance can fail the run
    deck = ("* broken deck\nR1 a 0 1k\nXmissing a b nosuchcell\n"
            ".control\necho \"anything = 1\"\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="ngspice"):
        run(deck, tmp_path / "run", ["anything"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-12, timestep = 1.25e-22: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(out)",
])
def test_an_analysis_that_stops_early_is_a_failure(line):
    assert failed_line(f"Circuit: deck\n{line}\nonoise_total = 1e-4\n") == line.strip()


def test_a_clean_run_has_no_failed_line():
    assert failed_line("Circuit: deck\nNo. of Data Rows : 20001\nonoise_total = 1e-4\n") is None
