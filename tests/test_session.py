# ============================================================================
# test_session.py   run rules of one session, with a stand-in ngspice
# ============================================================================

import os
import stat

import pytest

from utcap.calibration import measure_rc
from utcap.spice import run_session
from utcap.flow import Sweep, session_parts

LOG = """Circuit: * stand-in
UTCAP point 0 begin
doAnalyses: TRAN:  Timestep too small; time = 6.755e-10, timestep = 2.5e-23: trouble with node "x1.n_m0_g"
tran simulation(s) aborted
UTCAP point 0 end
UTCAP point 1 begin
Error: incomplete or empty netlist
UTCAP point 1 end
UTCAP point 2 begin
UTCAP point 2 end
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a given log and exits with a given status."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(log, status):
        (folder / "log.txt").write_text(log)
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)

    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


def job(tmp_path, count):
    points = [{"index": index, "measure": measure_rc, "data": f"run{index}.dat", "stop": 1e-9} for index in range(count)]
    return {"name": "stand_in", "deck": "* stand-in\n.end\n", "spiceinit": "", "points": points, "level": 0,
            "runs_folder": str(tmp_path / "runs")}


def test_first_failed_run_fails_and_the_rest_are_lost(stand_in, tmp_path):
    stand_in(LOG, 1)
    records = run_session(job(tmp_path, 3))["records"]
    assert [record["ok"] for record in records] == [False, False, False]
    assert [record["lost"] for record in records] == [False, True, True]
    assert any("Timestep too small" in fault for fault in records[0]["faults"])
    assert any("exited with status 1" in fault for fault in records[0]["faults"])
    assert (tmp_path / "runs" / "failed" / "stand_in" / "session.log").is_file()


def test_failure_outside_every_run_fails_them_all(stand_in, tmp_path):
    stand_in("Error on line 3: unknown model\n", 0)
    records = run_session(job(tmp_path, 2))["records"]
    assert all(not record["ok"] and not record["lost"] for record in records)
    assert all("never started" in " ".join(record["faults"]) for record in records)


def test_zero_exit_with_no_message_still_needs_the_waveform(stand_in, tmp_path):
    stand_in("UTCAP point 0 begin\nUTCAP point 0 end\n", 0)
    record = run_session(job(tmp_path, 1))["records"][0]
    assert not record["ok"] and "was not written" in " ".join(record["faults"])


# ----------------------------------------------------------------------------
# Sessions of a cell and method
# ----------------------------------------------------------------------------

def test_parts_of_many_runs():
    runs = list(range(64))
    parts = session_parts(runs + [Sweep([1e-15])])
    assert [len(part) for part in parts] == [17, 16, 16, 16]
    assert isinstance(parts[0][-1], Sweep)
    assert [item for part in parts for item in part if not isinstance(item, Sweep)] == runs


def test_parts_even_out():
    # 17 runs make two sessions of 9 and 8, not 16 and 1
    assert [len(part) for part in session_parts(list(range(17)))] == [9, 8]


def test_parts_just_at_the_limit():
    assert [len(part) for part in session_parts(list(range(16)))] == [16]


def test_parts_of_a_sweep_alone():
    sweep = Sweep([1e-15])
    assert session_parts([sweep]) == [[sweep]]
    assert session_parts([]) == []
