"""The start-up study's list of the bias cell's nets, read from small netlists in tests/cases."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NODES = ROOT / "studies" / "startup" / "nodes.py"
CASES = ROOT / "tests" / "cases"


def nodes(netlist: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(NODES), str(netlist)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def listed() -> list[str]:
    result = nodes(CASES / "startup_afe.spice")
    assert result.returncode == 0, result.stderr
    names = []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\.ic v\(([\w.]+)\)=\{vdd\}", line)
        assert match, f"not an .ic line at vdd: {line!r}"
        names.append(match[1])
    return names


def test_the_bias_cell_nets_are_listed_once_each(listed):
    assert listed == ["xdut.xbias.ra", "xdut.xbias.rb", "xdut.xbias.pb", "xdut.xbias.su", "xdut.ibias_csa",
                      "xdut.vref"]


def test_a_port_takes_the_afe_net_it_is_wired_to(listed):
    assert "xdut.ibias_csa" in listed
    assert "xdut.xbias.ibias_csa" not in listed


def test_supplies_and_the_afe_ports_are_left_out(listed):
    for net in ("vdd", "vss", "pd"):
        assert not [name for name in listed if name.split(".")[-1] == net]


def test_a_netlist_without_a_bias_cell_fails():
    result = nodes(CASES / "startup_nobias.spice")
    assert result.returncode != 0
    assert "no .subckt bias" in result.stderr
    assert result.stdout == ""


def test_a_missing_netlist_fails(tmp_path):
    result = nodes(tmp_path / "afe.spice")
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert result.stdout == ""
