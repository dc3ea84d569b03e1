import fcntl

import pytest

from conftest import SharedBuildError, once


def test_a_folder_is_made_once(tmp_path):
    calls = []
    assert once(tmp_path, "views", lambda: calls.append(1))
    assert once(tmp_path, "views", lambda: calls.append(1))
    assert calls == [1]


def test_a_failure_is_kept_for_the_next_worker(tmp_path):
    def broken():
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        once(tmp_path, "views", broken)
    calls = []
    with pytest.raises(SharedBuildError, match="views failed on another worker: OSError: disk full"):
        once(tmp_path, "views", lambda: calls.append(1))
    assert calls == []


def test_a_held_lock_is_left_to_its_holder_unless_waited_on(tmp_path):
    calls = []
    with open(tmp_path / "views.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert not once(tmp_path, "views", lambda: calls.append(1), wait=False)
    assert calls == []
    assert once(tmp_path, "views", lambda: calls.append(1), wait=False)
    assert calls == [1]
