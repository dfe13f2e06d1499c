# ============================================================================
# test_runs.py   charge method and run rules in real ngspice runs
# ============================================================================

from pathlib import Path

import pytest

from utcap import UtcapError
from utcap import calibration, flow
from utcap.catalogue import Cell, Pin, load_catalogue
from utcap.charge import charge_job
from utcap.kit import prepare_netlist, subcircuit_ports
from utcap.spice import run_jobs
from utcap.states import Measure, Run, plan_pin

CASES = Path(__file__).parent / "cases"
DLL = "DLLx1_ASAP7_75t_R"

def records_of(results):
    return [record for result in results for record in result["records"]]


# ----------------------------------------------------------------------------
# Hand-calculated test pin
# ----------------------------------------------------------------------------

def test_test_pin_rise_exceeds_fall(kit, header, tmp_path):
    # rise sees 0.3 fF + 0.2 fF behind the diode, fall only the 0.3 fF
    pin = Cell("UTCAP_TEST_PIN", "test pin", [Pin("A", "input")], storage=None, load=[])
    run = Run(pin.name, "A", [{"A": 0}, {"A": 1}, {"A": 0}])
    run.measures = [Measure("A", "rise", {}, {}, 1), Measure("A", "fall", {}, {}, 2)]
    job = charge_job(pin, ["VSS", "VDD", "A"], [run], header, kit.models("tt"),
                     (CASES / "test_pin.sp").resolve(), kit.osdi(), name="test_pin")
    records = records_of(run_jobs([job], workers=1, runs_folder=tmp_path))
    assert all(record["ok"] for record in records), records
    values = {record["edge"]: record["capacitance_f"] for record in records}
    assert values["rise"] == pytest.approx(0.5e-15, rel=0.01, abs=0)
    assert values["fall"] == pytest.approx(0.3e-15, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Calibration decks
# ----------------------------------------------------------------------------

def test_calibration_figures_within_limit(tmp_path):
    figures = flow.calibrate(flow.Build(tmp_path), workers=2)
    assert {figure.name for figure in figures} == set(calibration.EXACT)
    for figure in figures:
        assert figure.passed, f"{figure.name} = {figure.value}"


# ----------------------------------------------------------------------------
# States in real runs (DR-1)
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch(kit, tmp_path_factory):
    cell = load_catalogue().cell(DLL)
    netlist = prepare_netlist(kit, DLL, tmp_path_factory.mktemp("netlists")).resolve()
    return cell, netlist, subcircuit_ports(kit, DLL)


def test_every_kept_state_of_latch_d_passes_its_check(kit, header, latch, tmp_path):
    cell, netlist, ports = latch
    runs, dropped = plan_pin(cell, "D")
    assert {(item.edge, item.label, item.history) for item in dropped} == {
        ("rise", "CLK=0 IQ=1", ""), ("fall", "CLK=0 IQ=0", ""), ("rise", "CLK=1 IQ=1", "entered"),
        ("fall", "CLK=1 IQ=0", "entered")}
    job = charge_job(cell, ports, runs, header, kit.models("tt"), netlist, kit.osdi(), name="latch_d")
    records = records_of(run_jobs([job], workers=1, runs_folder=tmp_path))
    assert len(records) == 10 and all(record["ok"] for record in records)
    for record in records:
        expected = record["state"]["IQ"] * 0.7
        assert abs(record["checked_v"]["Q"] - expected) < 0.07


def test_wrong_state_fails_its_check(kit, header, latch, tmp_path):
    cell, netlist, ports = latch
    runs, _ = plan_pin(cell, "D")
    run = runs[0]
    run.measures = run.measures[:1]
    run.measures[0].expect = {"Q": 1 - run.measures[0].expect["Q"]}
    job = charge_job(cell, ports, [run], header, kit.models("tt"), netlist, kit.osdi(), name="latch_wrong")
    records = records_of(run_jobs([job], workers=1, runs_folder=tmp_path))
    assert not records[0]["ok"]
    assert any("state check failed" in fault for fault in records[0]["faults"])
    assert Path(records[0]["log"]).is_file() and Path(records[0]["deck"]).is_file()


def test_ngspice_error_fails_the_run(kit, header, latch, tmp_path):
    cell, _, ports = latch
    runs, _ = plan_pin(cell, "CLK")
    job = charge_job(cell, ports, runs[:2], header, kit.models("tt"), tmp_path / "nonexistent.sp", kit.osdi(),
                     name="no_netlist")
    records = records_of(run_jobs([job], workers=1, runs_folder=tmp_path))
    assert len(records) == 2 and not any(record["ok"] for record in records)
    assert all(record["faults"] for record in records)


# ----------------------------------------------------------------------------
# Whole flow: failed calibration and a failed cell
# ----------------------------------------------------------------------------

def test_failed_calibration_writes_no_liberty(monkeypatch, tmp_path):
    monkeypatch.setitem(calibration.EXACT, "rc_delay_ps", 60.0)
    with pytest.raises(UtcapError, match="calibration failed"):
        flow.characterise("tt", [DLL], tmp_path / "build", workers=2, progress=lambda line: None)
    assert not (tmp_path / "build" / "lib").exists()


def test_failed_cell_leaves_no_old_file_in_the_library(monkeypatch, tmp_path):
    # an earlier library holds the cell; today's runs of it fail
    build = tmp_path / "build"
    old = build / "lib" / "tt"
    old.mkdir(parents=True)
    (old / f"{DLL}.lib").write_text("earlier library\n")

    def broken(*arguments, **keywords):
        job = charge_job(*arguments, **keywords)
        job["deck"] = job["deck"].replace(".include", ".include missing_", 2)
        return job

    monkeypatch.setattr(flow, "charge_job", broken)
    written, failures = flow.characterise("tt", [DLL], build, workers=2, progress=lambda line: None)
    assert written == [] and failures and DLL in failures[0]
    assert not (build / "lib" / "tt" / f"{DLL}.lib").exists()
    assert (build / "lib" / "tt.previous" / f"{DLL}.lib").read_text() == "earlier library\n"
