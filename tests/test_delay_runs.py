# ============================================================================
# test_delay_runs.py   delay method against hand values in ngspice
# ============================================================================

import math
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.catalogue import Cell, Pin
from utcap.driver import collect
from utcap.match import SweepPoint, match_job, matched_capacitance, sweep_values
from utcap.spice import run_jobs
from utcap.states import Measure, Run

CASES = Path(__file__).parent / "cases"
IDEAL = (CASES / "ideal_driver.sp").resolve()
DRIVER = "UTCAP_IDEAL_DRIVER"

# the ideal load of the test case and the driver's resistor
LOAD_FARAD = 0.437e-15
DRIVE_OHM = 4e3


@pytest.fixture
def load_cell():
    return Cell("UTCAP_IDEAL_LOAD", "test load", [Pin("A", "input")], storage=None, load=[])


def edge_run(cell):
    run = Run(cell.name, "A", [{"A": 0}, {"A": 1}, {"A": 0}])
    run.measures = [Measure("A", "rise", {}, {}, 1), Measure("A", "fall", {}, {}, 2)]
    return run


def records(kit, header, cell, tmp_path, **options):
    job = match_job(cell, ["VSS", "VDD", "A"], [edge_run(cell)], header, kit.models("tt"), IDEAL, IDEAL,
                    kit.osdi(), driver=DRIVER, **options)
    return collect(run_jobs([job], workers=1, runs_folder=tmp_path), "ideal driver")


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_ideal_driver_matches_its_capacitor(kit, header, load_cell, tmp_path):
    found = records(kit, header, load_cell, tmp_path, sweep=sweep_values(25))
    sweep = {edge: [SweepPoint(r["capacitance_f"], r["delay_s"]) for r in found
                    if r["method"] == "sweep" and r["edge"] == edge] for edge in ("rise", "fall")}
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    assert set(driven) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        matched = matched_capacitance(driven[edge]["delay_s"], sweep[edge])
        assert matched == pytest.approx(LOAD_FARAD, rel=0.01, abs=0)

        # a step through R into C: ln2 R C to 50 %
        assert driven[edge]["delay_s"] == pytest.approx(math.log(2) * DRIVE_OHM * LOAD_FARAD, rel=0.05, abs=0)


# Listed miss (signoff/pending plan:test:ideal_driver_transition). Until the
# comparisons of this file took abs=0, pytest's default absolute tolerance
# of 1e-12 let this one pass whatever the value. The driven transition is
# 4.08 ps against ln9 R C = 3.84 ps (6.2 %, bound 5 %); with every step
# control halved it is 3.97 ps and quartered 3.94 ps, so most of the miss is
# the driven runs' time step, and the rest is the source switching over
# about 3 ps of its input ramp rather than in a step. It stays in, strict,
# until the driven runs' transition is mended.
@pytest.mark.xfail(strict=True, reason="listed miss plan:test:ideal_driver_transition: the driven runs' step lengthens the transition")
def test_ideal_driver_transition_is_a_step_transition(kit, header, load_cell, tmp_path):
    found = records(kit, header, load_cell, tmp_path)
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    for edge in ("rise", "fall"):
        # a step through R into C: ln9 R C from 10 % to 90 %
        assert driven[edge]["transition_s"] == pytest.approx(math.log(9) * DRIVE_OHM * LOAD_FARAD, rel=0.05, abs=0)


def test_chain_of_two_into_four_loads(kit, header, load_cell, tmp_path):
    # the first stage drives the ideal driver's input, which draws nothing, and
    # the second drives four loads, so the path is ln2 R (4 C) after one step
    found = [r for r in records(kit, header, load_cell, tmp_path, stages=2, fanout=4) if r["method"] == "driven"]
    assert {r["edge"] for r in found} == {"rise", "fall"}
    for record in found:
        first, second = record["stage_delays_s"]
        assert abs(first) < 0.05e-12
        assert second == pytest.approx(math.log(2) * DRIVE_OHM * 4 * LOAD_FARAD, rel=0.05, abs=0)
        assert record["delay_s"] == pytest.approx(first + second, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_failed_driver_run_fails_with_its_deck(kit, header, load_cell, tmp_path):
    job = match_job(load_cell, ["VSS", "VDD", "A"], [edge_run(load_cell)], header, kit.models("tt"), IDEAL,
                    tmp_path / "missing_driver.sp", kit.osdi(), driver=DRIVER, name="no_driver")
    with pytest.raises(UtcapError, match="no_driver failed.*deck"):
        collect(run_jobs([job], workers=1, runs_folder=tmp_path / "runs"), "ideal driver")


def test_missing_ngspice_fails(kit, header, load_cell, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = match_job(load_cell, ["VSS", "VDD", "A"], [edge_run(load_cell)], header, kit.models("tt"), IDEAL, IDEAL,
                    kit.osdi(), driver=DRIVER)
    with pytest.raises(UtcapError, match="ngspice is not on PATH"):
        run_jobs([job], workers=1, runs_folder=tmp_path / "runs")
