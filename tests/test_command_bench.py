"""The command bench runner: its deck, its figures and its failures."""

import pytest

from eupyx import command_bench

DECK = """* tiny bench
Vdd vdd 0 {vdd}
Xdut vdd mid 0 divider
.control
op
let half_v = v(mid)
print half_v
.endc
.end
"""

NETLIST = """.subckt divider top mid bottom
XR1 top mid bottom sky130_fd_pr__res_xhigh_po_0p35 L=10
XR2 mid bottom bottom sky130_fd_pr__res_xhigh_po_0p35 L=10
.ends divider
"""


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    import os

    pdk = os.environ["PDK_ROOT"]
    header = tmp_path / "header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    bench = tmp_path / "bench.sp"
    bench.write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return bench


def test_the_figure_is_printed_once_with_the_noisy_resistor_in(signoff_run, tmp_path, capsys):
    assert command_bench.main([str(signoff_run), "half_v"]) == 0
    name, equals, value = capsys.readouterr().out.strip().partition(" = ")
    # two equal strips halve the supply, less their voltage coefficient
    assert (name, equals) == ("half_v", " = ") and float(value) == pytest.approx(0.9, rel=1e-3)
    deck = (tmp_path / "run" / "noisy" / "deck.sp").read_text()
    # the wrapper comes before the header, so its subcircuit is the one ngspice keeps
    assert deck.index("xhigh_po_0p35_noisy.spice") < deck.index("header.spice") < deck.index("cells.spice")
    body = (tmp_path / "run" / "xhigh_po_noisy.spice").read_text()
    assert "noisy=1" in body and "r = {max(1e-3*rbody, rbody*(1-bp2" in body


def test_a_figure_the_deck_does_not_print_fails(signoff_run, capsys):
    assert command_bench.main([str(signoff_run), "quarter_v"]) == 1
    assert "figure quarter_v was not printed" in capsys.readouterr().err


def test_a_failing_simulation_fails(signoff_run, capsys):
    signoff_run.write_text(DECK.replace("divider", "nosuchcell"))
    assert command_bench.main([str(signoff_run), "half_v"]) == 1
    assert "ngspice" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_missing_signoff_variable_fails(signoff_run, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert command_bench.main([str(signoff_run), "half_v"]) == 1
    assert f"${missing} is not set" in capsys.readouterr().err


def test_a_header_that_is_not_there_fails(signoff_run, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "gone.spice"))
    assert command_bench.main([str(signoff_run), "half_v"]) == 1
    assert "which is missing" in capsys.readouterr().err


def test_a_missing_bench_or_no_figure_fails(tmp_path, capsys):
    assert command_bench.main([str(tmp_path / "none.sp"), "half_v"]) == 1
    assert "is missing" in capsys.readouterr().err
    assert command_bench.main([str(tmp_path / "none.sp")]) == 2


def test_a_rows_parameter_replaces_the_benchs_default():
    from eupyx.command_bench import row_parameters, with_parameters

    parameters = row_parameters({"SIGNOFF_CD": "100p", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "/tmp", "PATH": "/bin"})
    assert parameters == {"cd": "100p"}
    text = with_parameters("* t\n.param cd=10p qin=20f\nCd in 0 {cd}\n", parameters)
    assert ".param cd=100p qin=20f" in text


def test_a_parameter_the_bench_does_not_set_fails():
    from eupyx.command_bench import BenchError, with_parameters

    with pytest.raises(BenchError, match="cload"):
        with_parameters("* t\n.param cd=10p\n", {"cload": "4p"})


PROBED = """* probed bench
Xdut in out vdd vss afe
.nodeset v(xdut.xshaper.vg)=1.25 v(out)=1.25
.nodeset v(XDUT.xbias.done1)=1.8
.end
"""

HIERARCHICAL = """.subckt afe in out vdd vss
Xshaper in out vdd vss shaper
Xbias vdd vss bias
.ends
"""

FLAT = """* afe, extracted by Magic
.subckt afe in out vdd vss
X0 xshaper_vg__a_1_2t0 xshaper_vg vss
+ vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 xbias_done1 xbias_done1__a_3_4t0 12.5
.ends
"""


def test_a_probe_into_an_instance_is_kept():
    assert command_bench.flat_probes(PROBED, HIERARCHICAL) == PROBED


def test_a_probe_into_a_flat_extracted_cell_takes_the_flat_net():
    deck = command_bench.flat_probes(PROBED, FLAT)
    assert ".nodeset v(xdut.xshaper_vg)=1.25 v(out)=1.25" in deck
    assert ".nodeset v(xdut.xbias_done1)=1.8" in deck


def test_a_probe_of_a_net_the_flat_cell_lacks_fails():
    with pytest.raises(command_bench.BenchError, match="xshaper.vg.*flat net xshaper_vg"):
        command_bench.flat_probes(PROBED, FLAT.replace("xshaper_vg ", "xshaper_vh "))


@pytest.mark.parametrize("netlist, says", [
    (FLAT.replace(".subckt afe", ".subckt other"), "no subcircuit afe"),
    (FLAT.replace(".ends\n", ""), "has no .ends"),
    ("", "no subcircuit afe"),
])
def test_a_missing_or_garbled_netlist_fails(netlist, says):
    with pytest.raises(command_bench.BenchError, match=says):
        command_bench.flat_probes(PROBED, netlist)


def test_a_probed_bench_without_its_cell_fails():
    with pytest.raises(command_bench.BenchError, match="no Xdut line"):
        command_bench.flat_probes(PROBED.replace("Xdut", "Xother"), FLAT)


def test_a_bench_without_probes_reads_no_netlist():
    assert command_bench.flat_probes(DECK, "") == DECK
