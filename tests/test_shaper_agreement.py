"""The shaper's agreement: reading signoff's figures and the extracted netlist, the network alone
against the kit's formulas, and the loop break."""

import pytest

from eupyx.kits import load
from eupyx.sizing import SizingError
from eupyx.sizing import shaper_agreement as agreement

KIT = load("sky130")
HEAD = "row,where,netlist,value\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + text)
    return path


def test_rows_of_the_layout_are_read_and_others_left(tmp_path):
    path = values(tmp_path, "shaper_gain,tt,layout,3.02\nshaper_gain,tt,schematic,3.1\ncsa_gain,tt,layout,1.1\n")
    assert agreement.layout_rows(path, ("shaper_gain",)) == {("shaper_gain", "tt"): 3.02}


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        agreement.layout_rows(tmp_path / "none.csv", ("shaper_gain",))
    with pytest.raises(SizingError, match="unreadable value"):
        agreement.layout_rows(values(tmp_path, "shaper_gain,tt,layout,three\n"), ("shaper_gain",))


def netlist(tmp_path, lines):
    path = tmp_path / "shaper.spice"
    path.write_text(".subckt shaper in out vref vdd vss\n" + "\n".join(lines) + "\n.ends shaper\n")
    return path


def test_extracted_sizes_are_read_in_either_case(tmp_path):
    path = netlist(tmp_path, ["X1 a b sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8",
                              "X2 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=55.955"])
    found = agreement.extracted_sizes(path)
    assert found[agreement.MIM] == [(16.8, 16.8)] and found[agreement.XHIGH_PO] == [(55.955,)]


def test_a_mim_without_its_length_fails(tmp_path):
    with pytest.raises(SizingError, match="no w and l"):
        agreement.extracted_sizes(netlist(tmp_path, ["X1 a b sky130_fd_pr__cap_mim_m3_1 w=16.8"]))


@pytest.mark.parametrize("length, found", [(55.955 * 1.009, True), (55.955 * 0.991, True),
                                            (55.955 * 1.011, False), (55.955 * 0.989, False)])
def test_a_size_matches_within_one_percent_either_way(tmp_path, length, found):
    path = tmp_path / "x.spice"
    if found:
        assert agreement._matching([(length,)], (55.955,), "R330", path) == (length,)
    else:
        with pytest.raises(SizingError, match="no device of R330's size"):
            agreement._matching([(length,)], (55.955,), "R330", path)


def test_the_network_alone_agrees_with_the_kits_formulas(tmp_path):
    sizes = {"c3": (16.8, 16.8), "r330": (55.955,)}
    from eupyx import ngspice

    measured = ngspice.run(agreement.network_deck(KIT, "tt", sizes), tmp_path, ["c_c3", "r_r330"])
    assert measured["c_c3"] == pytest.approx(KIT.mim_capacitance(16.8e-6, 16.8e-6), rel=0.02)
    assert measured["r_r330"] == pytest.approx(KIT.xhigh_po_resistance(55.955e-6), rel=0.01)


def test_the_loop_break_moves_the_inverting_gates_only(tmp_path):
    source = netlist(tmp_path, ["XMminus_0 fold_minus vg tail vss sky130_fd_pr__nfet_01v8_lvt W=7.5 L=1",
                                "XMplus_0 fold_plus vref tail vss sky130_fd_pr__nfet_01v8_lvt W=7.5 L=1",
                                "XR750 vg rint_mid vss sky130_fd_pr__res_xhigh_po_0p35 L=127.13"])
    text = agreement.loop_netlist(source, tmp_path / "loop").read_text()
    assert ".subckt shaper_loop in out y vg" in text and ".ends shaper_loop" in text
    assert "XMminus_0 fold_minus y tail" in text and "XR750 vg rint_mid" in text


def test_a_netlist_without_the_shaper_or_its_input_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt csa in out\n.ends csa\n")
    with pytest.raises(SizingError, match="holds no shaper subcircuit"):
        agreement.loop_netlist(path, tmp_path / "loop")
    with pytest.raises(SizingError, match="inverting input was not found"):
        agreement.loop_netlist(netlist(tmp_path, ["XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=1"]), tmp_path / "l")


def test_the_equations_with_a_fast_amplifier_give_the_ideal_cr_rc(tmp_path):
    # C2/C3 = 4.75 and td = 35 ns, ti = 450 ns: an ideal CR-RC after a 2 us decay peaks near
    # 0.78 of C2/C3 (our own study's ngspice run of the same network gave 3.699 and 336 ns)
    network = {"c2": 3.8e-12, "c3": 0.8e-12, "r2": 9.211e3, "r_int": 562.5e3}
    gain, fwhm = agreement.predicted_pulse(network, 1e12, 0.8e-12, 2e-6)
    assert gain == pytest.approx(3.699, rel=0.01)
    assert fwhm == pytest.approx(336.3, rel=0.01)
