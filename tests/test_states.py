# ============================================================================
# test_states.py   reachable pin states and measurement runs
# ============================================================================

import dataclasses

import pytest

from utcap import UtcapError
from utcap.states import plan_cell, sequence_to

PLANNED = [
    "DLLx1_ASAP7_75t_R",
    "DHLx2_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_L",
    "SDFLx2_ASAP7_75t_R",
    "DFFASRHQNx1_ASAP7_75t_R",
    "ICGx4_ASAP7_75t_R",
]


@pytest.fixture(scope="module")
def plans(catalogue):
    return {name: plan_cell(catalogue.cell(name)) for name in PLANNED}


def stored(cell, state):
    return state[cell.storage.variables[0]]


def replay(cell, steps):
    """Stored value after every step, from the first vector."""
    values = [cell.storage.forced(steps[0])]
    for before, after in zip(steps, steps[1:]):
        values.append(cell.storage.step(values[-1], before, after))
    return values


# ----------------------------------------------------------------------------
# Low latch
# ----------------------------------------------------------------------------

def test_latch_counts(plans):
    plan = plans["DLLx1_ASAP7_75t_R"]
    assert (len(plan.runs), len(plan.measures), len(plan.dropped)) == (7, 12, 4)


def test_latch_transparent_states_dropped(plans):
    dropped = {(item.pin, item.edge, item.label): item.reason for item in plans["DLLx1_ASAP7_75t_R"].dropped}
    for key in (("D", "rise", "CLK=0 IQ=1"), ("D", "fall", "CLK=0 IQ=0")):
        assert key in dropped
        assert "transparent" in dropped[key]


def test_latch_kept_states_follow_data(plans):
    for measure in plans["DLLx1_ASAP7_75t_R"].measures:
        if measure.pin == "D" and measure.state["CLK"] == 0:
            data_before = 0 if measure.edge == "rise" else 1
            assert measure.state["IQ"] == data_before, measure.label


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

def test_flop_counts(plans):
    plan = plans["DFFHQNx3_ASAP7_75t_L"]
    assert len(plan.measures) == 16
    assert plan.dropped == []


def test_flop_clock_rise_stores_data(plans):
    found = False
    for run in plans["DFFHQNx3_ASAP7_75t_L"].runs:
        if run.pin != "CLK":
            continue
        for position, measure in enumerate(run.measures):
            if measure.edge == "rise" and measure.state == {"D": 0, "IQ": 1}:
                found = True
                later = run.measures[position + 1:]
                assert len(run.measures) == 1 or all(item.state["IQ"] == 0 for item in later)
    assert found


# ----------------------------------------------------------------------------
# Every planned cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", PLANNED)
def test_expect_every_output(catalogue, plans, name):
    cell = catalogue.cell(name)
    for measure in plans[name].measures:
        for output in cell.outputs:
            assert measure.expect.get(output) in (0, 1), f"{name} {measure.pin} {measure.edge} {measure.label}"


@pytest.mark.parametrize("name", PLANNED)
def test_fall_follows_rise(catalogue, plans, name):
    cell = catalogue.cell(name)
    for run in plans[name].runs:
        edges = [measure.edge for measure in run.measures]
        if edges != ["rise", "fall"]:
            continue
        rise, fall = run.measures
        before, after = run.steps[rise.step - 1], run.steps[rise.step]
        assert fall.step == rise.step + 1
        assert stored(cell, fall.state) == cell.storage.step(stored(cell, rise.state), before, after)
        assert all(fall.state[pin] == after[pin] for pin in cell.inputs if pin != run.pin)


@pytest.mark.parametrize("name", PLANNED)
def test_runs_reach_their_states(catalogue, plans, name):
    cell = catalogue.cell(name)
    for run in plans[name].runs:
        values = replay(cell, run.steps)
        for measure in run.measures:
            before = run.steps[measure.step - 1]
            after = run.steps[measure.step]
            where = f"{name} {run.pin} {measure.edge} {measure.label}"
            assert values[measure.step - 1] == stored(cell, measure.state), where
            assert all(before[pin] == measure.state[pin] for pin in cell.inputs if pin != run.pin), where
            assert before[run.pin] == (0 if measure.edge == "rise" else 1), where
            assert {pin for pin in cell.inputs if before[pin] != after[pin]} == {run.pin}, where
            expect = cell.storage.output_values(values[measure.step - 1], before)
            assert {pin: measure.expect[pin] for pin in cell.outputs} == expect, where


@pytest.mark.parametrize("name", PLANNED)
def test_each_combination_planned_once(catalogue, plans, name):
    cell = catalogue.cell(name)
    kept = [(measure.pin, measure.edge, measure.label) for measure in plans[name].measures]
    dropped = [(item.pin, item.edge, item.label) for item in plans[name].dropped]
    assert len(set(kept)) == len(kept)
    assert not set(kept) & set(dropped)

    # every other input and the stored value, both edges, every pin
    assert len(kept) + len(dropped) == len(cell.inputs) * 2 * 2 ** len(cell.inputs)


# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

def test_clock_gate_needs_storage_node(catalogue):
    cell = dataclasses.replace(catalogue.cell("ICGx4_ASAP7_75t_R"), storage_node="")
    with pytest.raises(UtcapError) as error:
        plan_cell(cell)
    assert "ICGx4_ASAP7_75t_R" in str(error.value)
    assert "storage_node" in str(error.value)


def test_clock_gate_clock_keeps_the_latched_enable(plans):
    # while CLK is low the latch follows ENA or SE, so the CLK rise sees that value
    rises = [m for m in plans["ICGx4_ASAP7_75t_R"].measures if m.pin == "CLK" and m.edge == "rise"]
    assert sorted(m.label for m in rises) == ["ENA=0 SE=0 IQ=0", "ENA=0 SE=1 IQ=1", "ENA=1 SE=0 IQ=1",
                                              "ENA=1 SE=1 IQ=1"]
    for measure in rises:
        assert measure.state["IQ"] == (measure.state["ENA"] | measure.state["SE"])


def test_clock_gate_checks_the_storage_node_while_clock_is_low(plans):
    for measure in plans["ICGx4_ASAP7_75t_R"].measures:
        if measure.pin != "CLK" and measure.state["CLK"] == 0:
            assert measure.expect["storage:N_M8_g"] == measure.state["IQ"], measure.label


def test_clock_gate_transparent_states_dropped(plans):
    dropped = {(item.pin, item.edge, item.label): item.reason for item in plans["ICGx4_ASAP7_75t_R"].dropped}
    assert "transparent" in dropped[("CLK", "rise", "ENA=1 SE=0 IQ=0")]
    assert "transparent" in dropped[("SE", "rise", "CLK=0 ENA=0 IQ=1")]
    assert ("CLK", "rise", "ENA=1 SE=0 IQ=1") not in dropped


# ----------------------------------------------------------------------------
# Flip-flop with asynchronous set and reset
# ----------------------------------------------------------------------------

def test_async_flop_reset_with_a_stored_one_dropped(plans):
    dropped = {(item.pin, item.edge, item.label): item.reason for item in plans["DFFASRHQNx1_ASAP7_75t_R"].dropped}
    reason = dropped[("D", "rise", "CLK=0 RESETN=0 SETN=1 IQ=1")]
    assert "clear (!RESETN) is asserted" in reason


def test_async_flop_set_wins_when_both_are_low(plans):
    kept = {(m.pin, m.edge, m.label) for m in plans["DFFASRHQNx1_ASAP7_75t_R"].measures}
    dropped = {(item.pin, item.edge, item.label) for item in plans["DFFASRHQNx1_ASAP7_75t_R"].dropped}
    assert ("D", "rise", "CLK=0 RESETN=0 SETN=0 IQ=1") in kept
    assert ("D", "rise", "CLK=0 RESETN=0 SETN=0 IQ=0") in dropped


def test_async_flop_reset_and_set_are_measured_pins(plans):
    pins = {m.pin for m in plans["DFFASRHQNx1_ASAP7_75t_R"].measures}
    assert pins == {"CLK", "D", "RESETN", "SETN"}


def test_sequence_to_unreachable_value(catalogue):
    # the low latch is transparent at CLK=0, so D=0 cannot hold a 1
    cell = catalogue.cell("DLLx1_ASAP7_75t_R")
    assert sequence_to(cell, {"CLK": 0, "D": 0}, 1) is None
    steps = sequence_to(cell, {"CLK": 1, "D": 0}, 1)
    assert steps[-1] == {"CLK": 1, "D": 0}
    assert replay(cell, steps)[-1] == 1
