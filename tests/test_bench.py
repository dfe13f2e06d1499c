# ============================================================================
# test_bench.py   whole-run benchmark steps and their logs
# ============================================================================

import pytest

from utcap import UtcapError
from utcap.bench import run_step, written_counts

LINE = "corner tt: 19 cells written, 0 cells failed, 463 runs a method in 301 s on 8 workers\n"


def test_counts_read():
    assert written_counts("calibration: 2 decks\n" + LINE, "log") == (19, 463)


def test_counts_missing():
    with pytest.raises(UtcapError, match="no line of cells written"):
        written_counts("calibration: 2 decks\n", "characterise.log")


def test_counts_garbled():
    with pytest.raises(UtcapError, match="no line of cells written"):
        written_counts(LINE.replace("19 cells", "many cells"), "characterise.log")


def test_failed_cell_is_no_whole_run():
    with pytest.raises(UtcapError, match="1 cells failed"):
        written_counts(LINE.replace("0 cells failed", "1 cells failed"), "characterise.log")


def test_step_that_fails(tmp_path):
    log = tmp_path / "step.log"
    with pytest.raises(UtcapError) as error:
        run_step("nocommand", ["nocommand"], log)
    assert "exited with 2" in str(error.value)
    assert str(log) in str(error.value)
    assert "invalid choice" in log.read_text()


def test_step_timed(tmp_path):
    step = run_step("kit-check", ["kit-check", "--corner", "tt"], tmp_path / "step.log")
    assert step.wall_s > 0
    assert step.core_s > 0
