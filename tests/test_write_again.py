# ============================================================================
# test_write_again.py   utcap write: Liberty again from stored results
# ============================================================================

import json

import pytest

from utcap import UtcapError
from utcap.flow import write_again
from utcap.match import DRIVER

DLL = "DLLx1_ASAP7_75t_R"


def test_driver_is_refused(tmp_path):
    with pytest.raises(UtcapError, match="timing tables"):
        write_again("tt", [DRIVER], tmp_path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(UtcapError, match=f"{DLL} has no results"):
        write_again("tt", [DLL], tmp_path)


def test_garbled_results_fail(tmp_path):
    folder = tmp_path / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{DLL}.json").write_text('{"charge": [')
    with pytest.raises(UtcapError, match="cannot be read"):
        write_again("tt", [DLL], tmp_path)


def test_failed_runs_are_not_written(tmp_path):
    folder = tmp_path / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{DLL}.json").write_text(json.dumps({"charge": [{"ok": False}], "fast": [], "match": [],
                                                     "pin_slew": []}))
    with pytest.raises(UtcapError, match="1 failed runs"):
        write_again("tt", [DLL], tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(UtcapError, match="nokit_cell"):
        write_again("tt", ["nokit_cell"], tmp_path)
