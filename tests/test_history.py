# ============================================================================
# test_history.py   entry sequences of the history study
# ============================================================================

import json

import pytest

from utcap import UtcapError
from utcap.history import SAMPLE, sensitive_states, variants
from utcap.states import ENTERED, TOGGLED, plan_cell, sequence_text

SCAN = "SDFLx2_ASAP7_75t_R"


def rule(cell, pin, edge, label):
    plan = plan_cell(cell)
    return next(sequence_text(run.steps, m.step) for run in plan.runs for m in run.measures
                if (m.pin, m.edge, m.label, m.history) == (pin, edge, label, ENTERED))


# ----------------------------------------------------------------------------
# Sequences of one state
# ----------------------------------------------------------------------------

def test_scan_data_loads_through_data_and_scan_input(catalogue):
    # through D, through SI with SE and SI lowered in both orders, and SI set and lowered
    cell = catalogue.cell(SCAN)
    found = variants(cell, "D", "fall", "CLK=0 SE=0 SI=0 IQ=1")
    assert set(found) == {
        "CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0*",
        "CLK=1,SE=1,D=1,SI=1 200:CLK=0 400:SE=0 600:SI=0 1000:D=0*",
        "CLK=1,SE=1,D=1,SI=1 200:CLK=0 400:SI=0 600:SE=0 1000:D=0*",
        "CLK=1,SE=0,D=1,SI=1 200:CLK=0 400:SI=0 1000:D=0*",
    }
    assert rule(cell, "D", "fall", "CLK=0 SE=0 SI=0 IQ=1") in found


def test_every_order_of_three_inputs(catalogue):
    cell = catalogue.cell(SCAN)
    found = variants(cell, "CLK", "fall", "D=1 SE=1 SI=1 IQ=0")
    default = [text for text in found if text.startswith("CLK=1,SE=0,SI=0,D=0")]
    assert len(default) == 6


def test_every_sampled_state_holds_its_rule(catalogue):
    for name, pin, edge, label in SAMPLE:
        cell = catalogue.cell(name)
        found = variants(cell, pin, edge, label)
        assert rule(cell, pin, edge, label) in found, f"{name} {pin} {edge} {label}"
        for run in found.values():
            assert [m.step for m in run.measures] == [len(run.steps) - 1]


def test_reset_under_set_in_both_orders_of_data_and_set(catalogue):
    cell = catalogue.cell("DFFASRHQNx1_ASAP7_75t_L")
    label = "CLK=0 D=0 SETN=0 IQ=1"
    found = variants(cell, "RESETN", "fall", label)
    data_first = "CLK=0,D=1,RESETN=1,SETN=1 200:CLK=1 400:CLK=0 600:D=0 800:SETN=0 1200:RESETN=0*"
    set_first = "CLK=0,D=1,RESETN=1,SETN=1 200:CLK=1 400:CLK=0 600:SETN=0 800:D=0 1200:RESETN=0*"
    assert {data_first, set_first} <= set(found)
    assert rule(cell, "RESETN", "fall", label) == data_first
    assert ("DFFASRHQNx1_ASAP7_75t_L", "RESETN", "fall", label) in SAMPLE


def test_state_of_other_pins_fails(catalogue):
    with pytest.raises(UtcapError, match="is not a state of its other inputs"):
        variants(catalogue.cell(SCAN), "D", "fall", "CLK=0 SE=0 IQ=1")


def test_unreachable_state_fails(catalogue):
    # the low latch is transparent with CLK low, so D high cannot hold a 0
    with pytest.raises(UtcapError, match="no load of the catalogue reaches the state"):
        variants(catalogue.cell("DLLx1_ASAP7_75t_R"), "D", "fall", "CLK=0 IQ=0")


# ----------------------------------------------------------------------------
# Most history-sensitive states
# ----------------------------------------------------------------------------

def _record(pin, label, history, femto, cell="C", edge="fall", ok=True):
    return {"ok": ok, "cell": cell, "pin": pin, "edge": edge, "label": label, "history": history,
            "capacitance_f": femto * 1e-15}


def _results(folder, records):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "C.json").write_text(json.dumps({"charge": records}))
    (folder / "ranges.json").write_text("{}")
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_largest_differences_first_in_both_orders(tmp_path, order):
    # s1 differs by 0.08 fF, s2 by 0.02 fF, s3 by 0.05 fF (toggled larger)
    records = [_record("D", "s1", ENTERED, 0.50), _record("D", "s1", TOGGLED, 0.42),
               _record("D", "s2", ENTERED, 0.40), _record("D", "s2", TOGGLED, 0.38),
               _record("D", "s3", ENTERED, 0.40), _record("D", "s3", TOGGLED, 0.45)][::order]
    found = sensitive_states(_results(tmp_path / "results", records), count=2)
    assert [row[4] for row in found] == ["s1", "s3"]
    assert found[0][0] == pytest.approx(0.08, rel=1e-9, abs=0)
    assert found[1][5:] == pytest.approx((0.40, 0.45), rel=1e-9, abs=0)


def test_state_of_one_history_is_not_ranked(tmp_path):
    records = [_record("D", "s1", ENTERED, 0.50), _record("D", "s2", ENTERED, 0.40), _record("D", "s2", TOGGLED, 0.39)]
    assert [row[4] for row in sensitive_states(_results(tmp_path / "results", records))] == ["s2"]


def test_failed_run_in_the_results_fails(tmp_path):
    records = [_record("D", "s1", ENTERED, 0.50), _record("D", "s1", TOGGLED, 0.42, ok=False)]
    with pytest.raises(UtcapError, match="holds a failed run"):
        sensitive_states(_results(tmp_path / "results", records))


def test_garbled_results_fail(tmp_path):
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / "C.json").write_text('{"charge": [')
    with pytest.raises(UtcapError, match="cannot be read as results"):
        sensitive_states(folder)


def test_missing_results_fail(tmp_path):
    with pytest.raises(UtcapError, match="holds no results"):
        sensitive_states(tmp_path / "results")


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

def test_command_writes_the_study_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    from utcap import history
    from utcap.cli import main

    lines = ["# history study", "history_states = 12", "spread of one state 0.004 fF"]
    monkeypatch.setattr(history, "study", lambda *arguments: lines)
    assert main(["--build", str(tmp_path), "history-study", "--corner", "tt"]) == 0
    assert (tmp_path / "reports" / "tt" / "history.txt").read_text() == "\n".join(lines) + "\n"
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "history_states = 12"
    assert printed[-1].startswith("note: ") and printed[-1].endswith("history.txt gates nothing")
