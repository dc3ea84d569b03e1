import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every view of sky130, built fresh for the tests."""
    from eupyx.build import build

    out = tmp_path_factory.mktemp("build")
    build("sky130", out)
    return out
