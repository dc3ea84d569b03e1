"""The reference current against temperature at ff, 1.62 V, 85 C with R low: Rref calculated from
the kit's sheet resistances and coefficients, MR1's Vgs from the operating point, held against
the supply bench's idd_ua there."""

import re
from pathlib import Path

import pytest

from eupyx import ngspice
from frontend import bias
from tests.cases.sky130_models import CONTINUOUS, header

ROOT = Path(__file__).resolve().parents[1]


def sheet(path: Path, name: str) -> float:
    """A corner's value of one of the kit's sheet parameters, {nominal + corner_factor * shift}."""
    text = path.read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}}", text, re.M)
    if not found:
        raise ValueError(f"{path.name}: no line for {name} in the form nominal + corner_factor * shift")
    return float(found.group(1)) + float(found.group(2))


def pobody(temp: float) -> float:
    """high_po's body against its tnom of 30 C, with the kit's generic poly body coefficients."""
    text = (CONTINUOUS / "models_resistors.spice").read_text()
    tc1 = float(re.search(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*([-0-9.e]+)", text).group(1))
    tc2 = float(re.search(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*([-0-9.e]+)", text).group(1))
    return 1 + tc1 * (temp - 30) + tc2 * (temp - 30) ** 2


def reference_resistance(passives: str, temp: float) -> float:
    """Rref calculated from the sheets; ngspice's xhigh_po body does not follow the temperature, high_po does."""
    parameters = CONTINUOUS / f"parameters_res_{passives}.spice"
    high = bias.REFERENCE_RESISTANCE * bias.HIGH_PO_SHARE
    xhigh = bias.REFERENCE_RESISTANCE - high
    nominal = CONTINUOUS / "parameters_res_nom.spice"
    xhigh_ratio = sheet(parameters, "sw_sky130_fd_pr__res_xhigh_po_rs") / sheet(nominal, "sw_sky130_fd_pr__res_xhigh_po_rs")
    high_ratio = sheet(parameters, "sw_sky130_fd_pr__res_high_po_rs") / sheet(nominal, "sw_sky130_fd_pr__res_high_po_rs")
    return xhigh * xhigh_ratio + high * high_ratio * pobody(temp) / pobody(27)


def operating_point(tmp_path, process, temp, vdd, passives):
    head = header(process, temp, vdd, passives) + [f".include {ROOT / 'views/sky130/afe.spice'}"]
    deck = ngspice.with_header(ROOT / "benches" / "supply.sp", "\n".join(head) + "\n")
    deck = deck.replace("print idd_ua baseline_v", "let rb = v(xdut.xbias.rb)\nprint idd_ua baseline_v rb")
    return ngspice.run(deck, tmp_path / f"{process}_{temp}", ["idd_ua", "rb"])


def test_supply_current_follows_vgs_over_rref_at_the_hot_low_r_crossing(tmp_path):
    typical = operating_point(tmp_path, "tt", 27, 1.8, "typical")
    hot = operating_point(tmp_path, "ff", 85, 1.62, "low")
    resistance = reference_resistance("low", 85) / reference_resistance("nom", 27)
    assert resistance == pytest.approx(0.876, abs=0.005)
    hand = typical["idd_ua"] * (hot["rb"] / typical["rb"]) / resistance
    print(f"idd at tt {typical['idd_ua']:.1f} uA, rb {typical['rb']:.4f} V; at ff 85 C R low {hot['idd_ua']:.1f} uA, "
          f"rb {hot['rb']:.4f} V, Rref ratio {resistance:.4f}, calculated {hand:.1f} uA")
    assert hot["idd_ua"] == pytest.approx(hand, rel=0.05)


def test_a_sheet_parameter_reads_its_corner(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param sw_x_rs = {2000.0+corner_factor*-300.0} + process_mc_factor*0\n")
    assert sheet(path, "sw_x_rs") == pytest.approx(1700.0)


def test_a_garbled_or_missing_sheet_parameter_fails(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param sw_x_rs = 2000.0\n")
    with pytest.raises(ValueError, match="sw_x_rs"):
        sheet(path, "sw_x_rs")
    with pytest.raises(ValueError, match="sw_y_rs"):
        sheet(path, "sw_y_rs")
