# ============================================================================
# test_step_study.py   step study sweep grows at the halved steps
# ============================================================================

import re
from types import SimpleNamespace

import pytest

from utcap import UtcapError, flow
from utcap.flow import Build, Sweep, characterise, grow_sweep
from utcap.match import SWEEP_COUNT, SweepError, sweep_values
from utcap.states import EDGES

CELL = "ICGx4_ASAP7_75t_SL"
STATES = (("ENA=0 SE=0 IQ=0", "entered"), ("ENA=1 SE=0 IQ=1", "toggled"))


# ----------------------------------------------------------------------------
# Sessions without ngspice
# ----------------------------------------------------------------------------

def delay_of(capacitance_f):
    """Delay of the ideal sweep, 10 ps plus 10 ps a fF."""
    return 10e-12 + capacitance_f * 1e4


def sweep_record(edge, capacitance_f):
    return {"ok": True, "method": "sweep", "edge": edge, "capacitance_f": capacitance_f,
            "delay_s": delay_of(capacitance_f)}


def pin_record(method, edge, label, history, capacitance_f):
    return {"ok": True, "method": method, "cell": CELL, "pin": "CLK", "edge": edge, "label": label,
            "history": history, "capacitance_f": capacitance_f, "delay_s": delay_of(capacitance_f),
            "transition_s": 20e-12}


def fake_simulate(calls, matched_f):
    """Stands in for simulate: every driven state matches matched_f, and
    each call's refine is kept in calls."""

    def simulate(tasks, prepared, build, workers, progress=None, refine=1, command="characterise", cache=None):
        calls.append(refine)
        found = {}
        for task in tasks:
            method = "charge" if task.key.endswith(".charge") else "driven"
            value = 2.0e-15 if method == "charge" else matched_f
            sweeps = [item for item in task.items if isinstance(item, Sweep)]
            records = pin_records(method, value) if len(sweeps) < len(task.items) else []
            records += [sweep_record(edge, capacitance) for sweep in sweeps for edge in EDGES
                        for capacitance in sweep.values]
            found[task.key] = records
        return found

    return simulate


def pin_records(method, capacitance_f):
    return [pin_record(method, edge, label, history, capacitance_f) for edge in EDGES for label, history in STATES]


def first_sweep():
    return [sweep_record(edge, capacitance) for edge in EDGES for capacitance in sweep_values(SWEEP_COUNT)]


def test_step_study_grows_its_sweep_at_halved_steps(monkeypatch, tmp_path):
    matched_f = 1.6e-15
    calls = []
    monkeypatch.setattr(flow, "simulate", fake_simulate(calls, matched_f))
    plans = {CELL: SimpleNamespace(runs=[SimpleNamespace(pin="CLK")])}
    prepared = {CELL: {"cell": SimpleNamespace(inputs=["CLK", "ENA", "SE"])}}
    records = {f"{CELL}.charge": pin_records("charge", 2.0e-15)}
    summaries = {CELL: {"matched": [dict(r, method="matched") for r in pin_records("driven", matched_f)]}}
    study, note = flow._step_study(CELL, plans, prepared, records, summaries, "tt", Build(tmp_path), 1,
                                   lambda line: None, tmp_path)
    assert calls == [2, 2] and note == ""
    assert study == (0.0, pytest.approx(0.0, abs=1e-9), 0.0)


def test_grown_sessions_keep_the_refine_given(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(flow, "simulate", fake_simulate(calls, 1.6e-15))
    records = {"study": pin_records("driven", 1.6e-15) + first_sweep()}
    grow_sweep(CELL, records, {}, "tt", Build(tmp_path), 1, lambda line: None, key="study", refine=2)
    assert calls == [2]
    assert max(r["capacitance_f"] for r in records["study"] if r["method"] == "sweep") > 1.6e-15


def test_grown_sessions_default_to_the_main_steps(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(flow, "simulate", fake_simulate(calls, 1.6e-15))
    records = {f"{CELL}.match": pin_records("driven", 1.6e-15) + first_sweep()}
    grow_sweep(CELL, records, {}, "tt", Build(tmp_path), 1, lambda line: None)
    assert calls == [1]


def test_study_past_every_round_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(flow, "simulate", fake_simulate(calls, 9e-15))
    records = {"study": pin_records("driven", 9e-15) + first_sweep()}
    with pytest.raises(UtcapError, match="does not bracket"):
        grow_sweep(CELL, records, {}, "tt", Build(tmp_path), 1, lambda line: None, key="study", refine=2)
    assert calls == [2, 2, 2]


def test_study_below_the_sweep_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(flow, "simulate", fake_simulate(calls, -1e-15))
    records = {"study": pin_records("driven", -1e-15) + first_sweep()}
    with pytest.raises(SweepError):
        grow_sweep(CELL, records, {}, "tt", Build(tmp_path), 1, lambda line: None, key="study", refine=2)
    assert calls == []


# ----------------------------------------------------------------------------
# Clock gate characterised alone
# ----------------------------------------------------------------------------

def test_clock_gate_alone_is_written(tmp_path):
    written, failed = characterise(corner="tt", cells=[CELL], build_root=tmp_path, progress=lambda line: None)
    assert written == [CELL] and not failed
    assert (tmp_path / "lib" / "tt" / f"{CELL}.lib").is_file()
    summary = (tmp_path / "reports" / "tt" / "summary.txt").read_text()
    assert re.search(rf"^numerical resolution = \d+\.\d{{5}} fF charge, \d+\.\d{{5}} fF matched \({CELL} CLK,",
                     summary, re.M), summary
