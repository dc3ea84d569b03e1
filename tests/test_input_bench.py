"""The input bench's gm and Cgg against a second simulation and a hand calculation, at tt on the schematic."""

import math
from pathlib import Path

import pytest

from eupyx import ngspice
from eupyx.kits import load
from frontend.csa_input import sized
from tests.cases import input_op

ROOT = Path(__file__).resolve().parents[1]
KIT = load("sky130")

# pfet_01v8 model card: toxe 4.23 nm, cgso = cgdo = 52.5 pF/m
COX = 3.9 * 8.854e-12 / 4.23e-9
OVERLAP = 2 * 52.5e-12


@pytest.fixture(scope="module")
def bench(cell_views, tmp_path_factory):
    head = ngspice.header(KIT, includes=[cell_views("csa_input") / "spice" / "csa_input.spice"])
    deck = ngspice.with_header(ROOT / "benches" / "input.sp", head)
    folder = tmp_path_factory.mktemp("input")
    return ngspice.run(deck, folder, ["idrain_ua", "vsg_v", "gm_ms", "cgg_pf"])


@pytest.fixture(scope="module")
def second(cell_views, bench, tmp_path_factory):
    head = ngspice.header(KIT, includes=[cell_views("csa_input") / "spice" / "csa_input.spice"])
    deck = input_op.deck(KIT.SUPPLY, bench["vsg_v"])
    title, _, rest = deck.partition("\n")
    folder = tmp_path_factory.mktemp("input_op")
    return ngspice.run(f"{title}\n{head}{rest}", folder, ["op_gm_ms", "op_cgg_pf", "sweep_gm_ms"])


def test_bench_sits_at_the_sized_operating_point(bench):
    assert bench["idrain_ua"] == pytest.approx(sized("sky130")["current_ua"], rel=0.01)


def test_gm_agrees_with_the_device_and_a_dc_sweep(bench, second):
    assert bench["gm_ms"] == pytest.approx(second["op_gm_ms"], rel=0.02)
    assert bench["gm_ms"] == pytest.approx(second["sweep_gm_ms"], rel=0.02)


def test_cgg_agrees_with_the_device(bench, second):
    # the model's operating-point cgg reads about 6 % under the AC figure, which takes every gate capacitance
    assert bench["cgg_pf"] == pytest.approx(second["op_cgg_pf"], rel=0.1)


def test_cgg_agrees_with_a_hand_calculation(bench):
    # saturation: two thirds of the channel plus both overlaps, 300 um by 0.7 um as sized
    size = sized("sky130")
    width, length = size["fingers"] * size["finger_width_um"] * 1e-6, size["length_um"] * 1e-6
    assert (width, length) == pytest.approx((300e-6, 0.7e-6))
    hand = (2 / 3 * COX * width * length + OVERLAP * width) * 1e12
    assert math.isclose(hand, 1.17, rel_tol=0.01)
    assert bench["cgg_pf"] == pytest.approx(hand, rel=0.3)
