import pytest

from eupyx.checks.layout import LayoutError, check_input_device, main
from eupyx.kits import load
from frontend.csa_input import sized
from tests.cases import layout_cases as cases

KIT = load("sky130")


@pytest.fixture(scope="module")
def gds(cell_views):
    return cell_views("csa_input") / "gds" / "csa_input.gds"


def faults(path):
    return check_input_device(path, "csa_input", KIT)


def test_generated_device_passes(gds):
    assert faults(gds) == []
    assert main([str(gds), "--cell", "csa_input", "--kit", "sky130"]) == 0


def test_ring_with_one_grid_gap_fails(gds, tmp_path):
    path = cases.damaged(gds, tmp_path / "gap.gds", cases.ring_gap, 0.005)
    assert faults(path) == ["n-well guard ring is open"]


def test_deleted_ring_fails(gds, tmp_path):
    path = cases.damaged(gds, tmp_path / "deleted.gds", cases.ring_deleted)
    assert "no n-well guard ring" in faults(path)


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_fails(gds, tmp_path, side):
    path = cases.damaged(gds, tmp_path / f"{side}.gds", cases.dummy_removed, side)
    assert faults(path) == [f"no dummy at the {side} end of the device"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_one_grid_longer_fails(gds, tmp_path, side):
    path = cases.damaged(gds, tmp_path / f"{side}.gds", cases.dummy_lengthened, side, 0.005)
    length = sized("sky130")["length_um"]
    assert faults(path) == [f"dummy at the {side} end is {length + 0.005:.3f} um long, the gates {length:.3f} um"]


def test_contacts_just_within_reach_pass(gds, tmp_path):
    # 0.6 um of reach from each side closes a 1.195 um gap
    path = cases.damaged(gds, tmp_path / "within.gds", cases.ring_contacts_spaced, 1.195)
    assert faults(path) == []


def test_contacts_just_past_reach_fail(gds, tmp_path):
    path = cases.damaged(gds, tmp_path / "past.gds", cases.ring_contacts_spaced, 1.21)
    found = faults(path)
    assert len(found) == 1 and found[0].startswith("n-well guard ring has") and "without contacts" in found[0]


@pytest.mark.parametrize("first", [True, False])
def test_device_is_the_largest_diffusion_in_either_order(gds, tmp_path, first):
    path = cases.damaged(gds, tmp_path / "second.gds", cases.second_pmos, first)
    assert faults(path) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no GDS file"):
        faults(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds"), "--cell", "csa_input", "--kit", "sky130"]) == 1


def test_garbled_gds_fails(gds, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds.read_bytes()[:300] + b"\xff" * 64)
    with pytest.raises(LayoutError):
        faults(path)
    assert main([str(path), "--cell", "csa_input", "--kit", "sky130"]) == 1


def test_other_cell_name_fails(gds):
    with pytest.raises(LayoutError, match="has no cell shaper"):
        check_input_device(gds, "shaper", KIT)


def test_unknown_kit_fails(gds):
    assert main([str(gds), "--cell", "csa_input", "--kit", "nokit"]) == 1
