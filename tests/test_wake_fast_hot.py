"""The wake bench on the afe schematic at ff, 1.98 V, 85 C with R and C low and trim 2, after a
power-down from its operating point and after one of 1 us: the fine reset must open and the
20 fC pulse after it must read inside the gain window."""

from pathlib import Path

import pytest

from eupyx import ngspice
from tests.cases.sky130_models import header

ROOT = Path(__file__).resolve().parents[1]
DEFAULTS = ".param cd=10p qin=20f code=1 trim=3 tpd=0.1u tinj=90u\n"


@pytest.mark.parametrize("tdown", ["0", "1u"])
def test_the_channel_wakes_at_ff_high_supply_and_85_c(tmp_path, tdown):
    head = header("ff", 85, 1.98, "low") + [".option klu", f".include {ROOT / 'views/sky130/afe.spice'}"]
    deck = ngspice.with_header(ROOT / "benches" / "wake.sp", "\n".join(head) + "\n")
    assert DEFAULTS in deck and ".param tdown=0\n" in deck
    deck = deck.replace(DEFAULTS, DEFAULTS.replace("trim=3", "trim=2")).replace(".param tdown=0\n", f".param tdown={tdown}\n")
    figures = ngspice.run(deck, tmp_path / "run", ["gain_mv_fc", "release_us", "wake_us"])
    print(f"tdown {tdown}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    assert 3 < figures["gain_mv_fc"] < 6
    assert figures["wake_us"] <= 5
