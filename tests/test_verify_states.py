# ============================================================================
# test_verify_states.py   verify's states and histories by hand values
# ============================================================================

import dataclasses

import pytest

from utcap import UtcapError
from utcap.catalogue import load_catalogue
from utcap.verify_states import (
    NO_ENTERED,
    NO_TOGGLED,
    TRANSPARENT,
    derive,
    direct_runs,
    sequence_words,
)

CATALOGUE = load_catalogue()

# kept combinations and runs of each flavour
COUNTS = {
    "DFFHQNx3_ASAP7_75t_R":    (26, 12),
    "SDFLx2_ASAP7_75t_R":      (216, 96),
    "DHLx2_ASAP7_75t_R":       (20, 10),
    "DLLx1_ASAP7_75t_R":       (20, 10),
    "ICGx4_ASAP7_75t_R":       (60, 28),
    "DFFASRHQNx1_ASAP7_75t_R": (146, 76),
    "INVx1_ASAP7_75t_R":       (4, 2),
}


def find(combinations, pin, edge, label, history):
    found = [c for c in combinations
             if (c.pin, c.edge, c.label, c.history) == (pin, edge, label, history)]
    assert len(found) == 1
    return found[0]


def test_sequence_words():
    vectors = [{"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}, {"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}]
    assert sequence_words(vectors, 3) == "CLK=1,D=0 200:CLK=0 600:D=1*"
    assert sequence_words(None, None) == ""


def test_scan_flop_data_fall():
    cell = CATALOGUE.cell("SDFLx2_ASAP7_75t_R")
    combinations = derive(cell)
    label = "CLK=0 SE=0 SI=0 IQ=1"

    entered = find(combinations, "D", "fall", label, "entered")
    assert entered.sequence == "CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0*"
    assert entered.step == 5

    toggled = find(combinations, "D", "fall", label, "toggled")
    assert toggled.sequence == "CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0 1200:D=1 1400:D=0*"

    # the toggled fall is the third edge of the entered fall's own run
    run = next(run for run in direct_runs(cell, combinations) if run.pin == "D" and any(
        (m.edge, m.state, m.history) == ("fall", entered.state, "entered") for m in run.measures))
    assert [(m.edge, m.step, m.history) for m in run.measures] == [
        ("fall", 5, "entered"), ("rise", 6, "toggled"), ("fall", 7, "toggled")]
    assert len(run.steps) == 8


def test_flop_data_rise_reached_only_by_toggling():
    combinations = derive(CATALOGUE.cell("DFFHQNx3_ASAP7_75t_R"))
    entered = find(combinations, "D", "rise", "CLK=0 IQ=1", "entered")
    toggled = find(combinations, "D", "rise", "CLK=0 IQ=1", "toggled")
    assert not entered.kept and entered.reason == NO_ENTERED
    assert entered.sequence == ""
    assert toggled.kept
    assert toggled.sequence == "CLK=0,D=1 200:CLK=1 400:CLK=0 1200:D=0 1400:D=1*"
    assert toggled.step == 7


def test_flop_clock_fall_not_toggled():
    combinations = derive(CATALOGUE.cell("DFFHQNx3_ASAP7_75t_R"))
    assert find(combinations, "CLK", "fall", "D=1 IQ=0", "toggled").reason == NO_TOGGLED
    entered = find(combinations, "CLK", "fall", "D=1 IQ=0", "entered")
    assert entered.sequence == "CLK=0,D=0 200:CLK=1 400:D=1 1000:CLK=0*"


def test_transparent_latch_state_dropped():
    combinations = derive(CATALOGUE.cell("DLLx1_ASAP7_75t_R"))
    for history in ("entered", "toggled"):
        combination = find(combinations, "D", "rise", "CLK=0 IQ=1", history)
        assert combination.reason == TRANSPARENT
        assert combination.vectors is None and combination.step is None


def test_inverter():
    cell = CATALOGUE.cell("INVx1_ASAP7_75t_R")
    combinations = derive(cell)
    found = {(c.edge, c.history): c.sequence for c in combinations}
    assert found == {
        ("rise", "entered"): "A=0 200:A=1*",
        ("rise", "toggled"): "A=1 200:A=0 400:A=1*",
        ("fall", "entered"): "A=1 200:A=0*",
        ("fall", "toggled"): "A=0 200:A=1 400:A=0*",
    }
    assert all(c.label == "" for c in combinations)
    runs = direct_runs(cell, combinations)
    assert [[(m.edge, m.step) for m in run.measures] for run in runs] == [
        [("rise", 1), ("fall", 2)], [("fall", 1), ("rise", 2)]]
    assert runs[0].measures[0].expect == {"Y": 1}


@pytest.mark.parametrize("name", COUNTS)
def test_counts(name):
    cell = CATALOGUE.cell(name)
    combinations = derive(cell)
    kept = [c for c in combinations if c.kept]
    runs = direct_runs(cell, combinations)
    assert (len(kept), len(runs)) == COUNTS[name]
    assert sum(len(run.measures) for run in runs) == len(kept)


@pytest.mark.parametrize("name", COUNTS)
def test_replay_reaches_state(name):
    cell = CATALOGUE.cell(name)
    storage = cell.storage
    for combination in derive(cell):
        if not combination.kept:
            continue
        vectors, step = combination.vectors, combination.step
        assert len(vectors) == step + 1
        stored = storage.forced(vectors[0])
        for before, after in zip(vectors[:step - 1], vectors[1:step]):
            stored = storage.step(stored, before, after)
        assert stored == combination.stored
        assert vectors[step - 1] == combination.inputs
        changed = {pin for pin in cell.inputs if vectors[step - 1][pin] != vectors[step][pin]}
        assert changed == {combination.pin}
        assert vectors[step][combination.pin] == (1 if combination.edge == "rise" else 0)


def test_window_too_small():
    cell = CATALOGUE.cell("SDFLx2_ASAP7_75t_R")
    narrow = dataclasses.replace(cell, sequence=dataclasses.replace(cell.sequence, window=1))
    with pytest.raises(UtcapError, match="SDFLx2_ASAP7_75t_R.*window"):
        derive(narrow)
