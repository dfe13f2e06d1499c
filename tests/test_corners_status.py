# ============================================================================
# test_corners_status.py   surrogate waits for the kit corners
# ============================================================================

import threading

import pytest

from utcap import UtcapError
from utcap.surrogate_flow import wait_for_corners


def test_passed_corners_go_on(tmp_path):
    status = tmp_path / "corners.status"
    status.write_text("0\n")
    said = []
    wait_for_corners(status, said.append)
    assert said == ["surrogate: kit corners characterised"]


@pytest.mark.parametrize("text", ["1\n", "2\n", "", "done\n"])
def test_failed_or_garbled_status_stops(tmp_path, text):
    status = tmp_path / "corners.status"
    status.write_text(text)
    with pytest.raises(UtcapError, match="did not|stopped"):
        wait_for_corners(status, lambda line: None)


def test_waits_until_the_status_is_written(tmp_path):
    status = tmp_path / "corners.status"
    said = []
    timer = threading.Timer(0.2, lambda: status.write_text("0\n"))
    timer.start()
    wait_for_corners(status, said.append, poll_s=0.05)
    timer.join()
    assert said[0].startswith("surrogate: waiting for the characterisation")
    assert said[-1] == "surrogate: kit corners characterised"
