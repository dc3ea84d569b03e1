import fcntl
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


class SharedBuildError(RuntimeError):
    pass


def shared_root(tmp_path_factory) -> Path:
    """The folder every xdist worker of this session can see; the session's own folder without xdist."""
    base = tmp_path_factory.getbasetemp()
    root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "shared"
    root.mkdir(exist_ok=True)
    return root


def once(root: Path, name: str, make, wait: bool = True) -> bool:
    """Run make() once per session across the workers; False if another worker holds it and wait is off."""
    done = root / f"{name}.done"
    failed = root / f"{name}.failed"
    with open(root / f"{name}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False

        # a failure is kept, so every worker reports it instead of each building again
        if failed.exists():
            raise SharedBuildError(f"{name} failed on another worker: {failed.read_text()}")
        if not done.exists():
            try:
                make()
            except Exception as error:
                failed.write_text(f"{type(error).__name__}: {error}")
                raise
            done.touch()
    return True


@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    """A function giving a named folder that make(folder) fills once per session, for every worker."""
    root = shared_root(tmp_path_factory)

    def made(name: str, make) -> Path:
        folder = root / name
        once(root, name, lambda: make(folder))
        return folder

    return made


@pytest.fixture(scope="session")
def cell_views(tmp_path_factory):
    """A function giving the folder that holds the sky130 views of the cells named, each built once."""
    from eupyx.build import build

    root = shared_root(tmp_path_factory)
    out = root / "sky130"

    def ready(*cells: str) -> Path:
        # cells another worker is building are left to it until the end, so two workers
        # asking for every view build the two long cells (bias and afe) side by side
        left = [cell for cell in cells
                if not once(root, f"sky130_{cell}", lambda cell=cell: build("sky130", out, [cell]), wait=False)]
        for cell in left:
            once(root, f"sky130_{cell}", lambda cell=cell: build("sky130", out, [cell]))
        return out

    return ready


@pytest.fixture(scope="session")
def built(cell_views):
    """Every view of sky130, built fresh for the tests."""
    from eupyx.build import catalogue

    return cell_views(*catalogue())
