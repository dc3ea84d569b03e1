from pathlib import Path

import pytest

from studies.extraction.count import CountError, count, main, net_of, table

CASE = Path(__file__).parent / "cases" / "extracted_small.spice"


def test_the_small_netlist_counts_as_read():
    counts = count(CASE)
    assert counts.cell == "small"
    assert (counts.resistors, counts.capacitors, counts.devices) == (5, 2, 2)
    assert counts.by_net == {"vss": 3, "vdd": 1, "out": 1}


def test_a_piece_belongs_to_its_net():
    assert net_of("vss__label11xt154") == "vss"
    assert net_of("xcsa_fold__a_873_713t116") == "xcsa_fold"
    assert net_of("in") == "in"


@pytest.mark.parametrize("vss, vdd", [(3, 1), (1, 3)])
def test_each_supply_keeps_its_own_count(tmp_path, vss, vdd):
    lines = [".subckt cell vdd vss"]
    lines += [f"R{index} vss vss__a_{index}t0 1" for index in range(vss)]
    lines += [f"R{vss + index} vdd vdd__a_{index}t0 1" for index in range(vdd)]
    path = tmp_path / "cell.spice"
    path.write_text("\n".join([*lines, ".ends"]) + "\n")
    row = table([count(path)]).splitlines()[-1]
    assert row == f"| cell | {vss + vdd} | 0 | 0 | {vss} | {vdd} | 0 |"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CountError, match="no such netlist"):
        count(tmp_path / "absent.spice")


def test_a_netlist_without_its_subcircuit_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("R0 a a__x 1\n")
    with pytest.raises(CountError, match="one .subckt"):
        count(path)


def test_a_line_that_is_no_element_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("C1 in out 0.2f", "Q1 in out"))
    with pytest.raises(CountError, match="cannot read"):
        count(path)


def test_a_resistor_between_two_nets_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(CASE.read_text().replace("Rw4 out out__a_5_6t0", "Rw4 out in__a_5_6t0"))
    with pytest.raises(CountError, match="joins nets out and in"):
        count(path)


def test_the_command_fails_on_a_bad_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
