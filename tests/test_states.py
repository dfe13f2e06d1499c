# ============================================================================
# test_states.py   reachable pin states, histories and their runs
# ============================================================================

import dataclasses

import pytest

from utcap import UtcapError
from utcap.catalogue import Sequence
from utcap.states import ENTERED, TOGGLED, entered, measure_key, plan_cell, plan_pin, sequence_text

PLANNED = [
    "DLLx1_ASAP7_75t_R",
    "DHLx2_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_L",
    "SDFLx2_ASAP7_75t_R",
    "DFFASRHQNx1_ASAP7_75t_R",
    "ICGx4_ASAP7_75t_R",
    "INVx1_ASAP7_75t_R",
]


@pytest.fixture(scope="module")
def plans(catalogue):
    return {name: plan_cell(catalogue.cell(name)) for name in PLANNED}


def stored(cell, state):
    return state.get(cell.storage.variables[0]) if cell.storage.variables else None


def replay(cell, steps):
    """Stored value after every step, from the first vector."""
    if cell.storage.kind == "none":
        return [None] * len(steps)
    values = [cell.storage.forced(steps[0])]
    for before, after in zip(steps, steps[1:]):
        values.append(cell.storage.step(values[-1], before, after))
    return values


def sequences(plan):
    return {measure_key(m): sequence_text(run.steps, m.step) for run in plan.runs for m in run.measures}


def dropped_of(plan):
    return {(item.pin, item.edge, item.label, item.history): item.reason for item in plan.dropped}


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, runs, entered_edges, toggled_edges, dropped", [
    ("DLLx1_ASAP7_75t_R", 10, 10, 10, 8),
    ("DHLx2_ASAP7_75t_R", 10, 10, 10, 8),
    ("DFFHQNx3_ASAP7_75t_L", 12, 12, 14, 6),
    ("SDFLx2_ASAP7_75t_R", 96, 96, 120, 40),
    ("DFFASRHQNx1_ASAP7_75t_R", 76, 76, 70, 62),
    ("ICGx4_ASAP7_75t_R", 28, 28, 32, 24),
    ("INVx1_ASAP7_75t_R", 2, 2, 2, 0),
])
def test_counts(plans, name, runs, entered_edges, toggled_edges, dropped):
    plan = plans[name]
    histories = [m.history for m in plan.measures]
    assert (len(plan.runs), histories.count(ENTERED), histories.count(TOGGLED), len(plan.dropped)) == \
        (runs, entered_edges, toggled_edges, dropped)


# ----------------------------------------------------------------------------
# Sequences worked by hand
# ----------------------------------------------------------------------------

def test_scan_flop_data_fall_entered_and_toggled(plans):
    # loaded through D with D high throughout, and the same state after D fell and rose
    found = sequences(plans["SDFLx2_ASAP7_75t_R"])
    state = "CLK=0 SE=0 SI=0 IQ=1"
    assert found[("D", "fall", state, ENTERED)] == "CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0*"
    assert found[("D", "fall", state, TOGGLED)] == "CLK=1,SE=0,SI=0,D=1 200:CLK=0 1000:D=0 1200:D=1 1400:D=0*"


def test_scan_input_loads_through_its_own_path(plans):
    found = sequences(plans["SDFLx2_ASAP7_75t_R"])
    assert found[("SI", "rise", "CLK=0 D=1 SE=0 IQ=0", ENTERED)] == \
        "CLK=1,SE=1,D=0,SI=0 200:CLK=0 400:D=1 600:SE=0 1000:SI=1*"


def test_scan_enable_stores_through_the_multiplexer(plans):
    # SE high at the clock edge selects SI, which the load sets to the other level from D
    found = sequences(plans["SDFLx2_ASAP7_75t_R"])
    assert found[("SE", "fall", "CLK=0 D=0 SI=0 IQ=1", ENTERED)] == \
        "CLK=1,SE=1,D=0,SI=1 200:CLK=0 400:SI=0 1000:SE=0*"


def test_flop_clock_edges_after_the_last_clock_edge(plans):
    found = sequences(plans["DFFHQNx3_ASAP7_75t_L"])
    assert found[("CLK", "rise", "D=1 IQ=0", ENTERED)] == "CLK=0,D=0 200:CLK=1 400:CLK=0 600:D=1 1200:CLK=1*"
    assert found[("CLK", "fall", "D=1 IQ=0", ENTERED)] == "CLK=0,D=0 200:CLK=1 400:D=1 1000:CLK=0*"
    assert found[("CLK", "rise", "D=1 IQ=0", TOGGLED)] == "CLK=0,D=0 200:CLK=1 400:D=1 1000:CLK=0 1200:CLK=1*"


def test_flop_data_entered_edge_that_the_load_forbids(plans):
    plan = plans["DFFHQNx3_ASAP7_75t_L"]
    dropped = dropped_of(plan)
    assert "no entered sequence holds D at 0" in dropped[("D", "rise", "CLK=0 IQ=1", ENTERED)]
    assert sequences(plan)[("D", "rise", "CLK=0 IQ=1", TOGGLED)] == "CLK=0,D=1 200:CLK=1 400:CLK=0 1200:D=0 1400:D=1*"

    # rise, fall and rise from one load gives both toggled edges of the other state
    assert sequences(plan)[("D", "rise", "CLK=0 IQ=0", TOGGLED)] == \
        "CLK=0,D=0 200:CLK=1 400:CLK=0 1200:D=1 1400:D=0 1600:D=1*"


def test_flop_clock_fall_that_no_rise_leaves(plans):
    dropped = dropped_of(plans["DFFHQNx3_ASAP7_75t_L"])
    assert dropped[("CLK", "fall", "D=1 IQ=0", TOGGLED)].startswith("no toggled sequence")
    assert ("CLK", "fall", "D=1 IQ=0", ENTERED) not in dropped


def test_driver_histories(plans):
    found = sequences(plans["INVx1_ASAP7_75t_R"])
    assert found == {
        ("A", "rise", "", ENTERED): "A=0 200:A=1*",
        ("A", "fall", "", TOGGLED): "A=0 200:A=1 400:A=0*",
        ("A", "fall", "", ENTERED): "A=1 200:A=0*",
        ("A", "rise", "", TOGGLED): "A=1 200:A=0 400:A=1*",
    }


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
def test_runs_reach_their_states(catalogue, plans, name):
    cell = catalogue.cell(name)
    for run in plans[name].runs:
        values = replay(cell, run.steps)
        for measure in run.measures:
            before = run.steps[measure.step - 1]
            after = run.steps[measure.step]
            where = f"{name} {run.pin} {measure.edge} {measure.label} {measure.history}"
            assert values[measure.step - 1] == stored(cell, measure.state), where
            assert all(before[pin] == measure.state[pin] for pin in cell.inputs if pin != run.pin), where
            assert before[run.pin] == (0 if measure.edge == "rise" else 1), where
            assert {pin for pin in cell.inputs if before[pin] != after[pin]} == {run.pin}, where
            expect = cell.storage.output_values(values[measure.step - 1], before)
            assert {pin: measure.expect[pin] for pin in cell.outputs} == expect, where


@pytest.mark.parametrize("name", PLANNED)
def test_histories_follow_the_rule(catalogue, plans, name):
    cell = catalogue.cell(name)
    timing = cell.sequence
    for run in plans[name].runs:
        changes = [index for index in range(1, len(run.steps)) if run.steps[index] != run.steps[index - 1]]
        edges = [index for index in changes if run.steps[index][run.pin] != run.steps[index - 1][run.pin]]
        clock_edges = [index for index in changes if cell.clock and index not in edges
                       and run.steps[index][cell.clock] != run.steps[index - 1][cell.clock]]
        last_clock = clock_edges[-1] if run.pin != cell.clock and clock_edges else None
        if run.pin == cell.clock:
            clock_edges = [index for index in edges if index < edges[-1]]
        for measure in run.measures:
            where = f"{name} {run.pin} {measure.edge} {measure.label} {measure.history}"
            earlier = [index for index in edges if index < measure.step]
            if measure.history == ENTERED:
                assert not earlier or run.pin == cell.clock, where
            else:
                assert earlier and earlier[-1] == measure.step - timing.toggle_after_edge, where

        # the pin's first edge comes a fixed time after the last clock edge
        first = edges[0] if run.pin != cell.clock else None
        if first is not None and last_clock is not None:
            assert first - last_clock == timing.edge_after_clock, f"{name} {run.pin}"
            window = [index for index in changes if last_clock < index < first]
            assert all(index - last_clock <= timing.window for index in window), f"{name} {run.pin}"


@pytest.mark.parametrize("name", PLANNED)
def test_each_state_and_history_planned_once(catalogue, plans, name):
    cell = catalogue.cell(name)
    kept = [measure_key(m) for m in plans[name].measures]
    dropped = []
    for item in plans[name].dropped:
        dropped += [(item.pin, item.edge, item.label, history)
                    for history in ([item.history] if item.history else [ENTERED, TOGGLED])]
    assert len(set(kept)) == len(kept)
    assert len(set(dropped)) == len(dropped)
    assert not set(kept) & set(dropped)

    # every other input and the stored value, both edges, both histories, every pin
    values = 2 if cell.storage.kind != "none" else 1
    assert len(kept) + len(dropped) == len(cell.inputs) * 2 * 2 ** (len(cell.inputs) - 1) * values * 2


# ----------------------------------------------------------------------------
# Entered sequences at their limits
# ----------------------------------------------------------------------------

def test_window_too_short_for_the_changes(catalogue):
    # SDFLx2 CLK with D, SE and SI all moved needs three steps of window
    cell = catalogue.cell("SDFLx2_ASAP7_75t_R")
    short = dataclasses.replace(cell, sequence=Sequence(window=2, edge_after_clock=4, toggle_after_edge=1))
    assert entered(cell, "CLK", 0, {"D": 0, "SE": 1, "SI": 1}, 1) is not None
    with pytest.raises(UtcapError, match="SDFLx2_ASAP7_75t_R: 3 input changes do not fit the window"):
        entered(short, "CLK", 0, {"D": 0, "SE": 1, "SI": 1}, 1)


def test_entered_sequence_that_cannot_store_the_value(catalogue):
    cell = catalogue.cell("DFFHQNx3_ASAP7_75t_R")
    assert entered(cell, "D", 0, {"CLK": 0}, 1) is None
    found = entered(cell, "D", 0, {"CLK": 0}, 0)
    assert found.vectors[0] == {"CLK": 0, "D": 0}
    assert len(found.vectors) == 2 + cell.sequence.edge_after_clock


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
    assert sorted({m.label for m in rises}) == ["ENA=0 SE=0 IQ=0", "ENA=0 SE=1 IQ=1", "ENA=1 SE=0 IQ=1",
                                                "ENA=1 SE=1 IQ=1"]
    for measure in rises:
        assert measure.state["IQ"] == (measure.state["ENA"] | measure.state["SE"])


def test_clock_gate_checks_the_storage_node_while_clock_is_low(plans):
    for measure in plans["ICGx4_ASAP7_75t_R"].measures:
        if measure.pin != "CLK" and measure.state["CLK"] == 0:
            assert measure.expect["storage:N_M8_g"] == measure.state["IQ"], measure.label


def test_clock_gate_transparent_states_dropped(plans):
    dropped = dropped_of(plans["ICGx4_ASAP7_75t_R"])
    assert "transparent" in dropped[("CLK", "rise", "ENA=1 SE=0 IQ=0", "")]
    assert "transparent" in dropped[("SE", "rise", "CLK=0 ENA=0 IQ=1", "")]
    assert not any(key[:3] == ("CLK", "rise", "ENA=1 SE=0 IQ=1") for key in dropped)


# ----------------------------------------------------------------------------
# Flip-flop with asynchronous set and reset
# ----------------------------------------------------------------------------

def test_async_flop_reset_with_a_stored_one_dropped(plans):
    dropped = dropped_of(plans["DFFASRHQNx1_ASAP7_75t_R"])
    assert "clear (!RESETN) is asserted" in dropped[("D", "rise", "CLK=0 RESETN=0 SETN=1 IQ=1", "")]


def test_async_flop_set_wins_when_both_are_low(plans):
    plan = plans["DFFASRHQNx1_ASAP7_75t_R"]
    kept = {measure_key(m) for m in plan.measures}
    assert ("D", "rise", "CLK=0 RESETN=0 SETN=0 IQ=1", ENTERED) in kept
    assert ("D", "rise", "CLK=0 RESETN=0 SETN=0 IQ=0", "") in dropped_of(plan)


def test_async_flop_has_a_clock_edge_while_set_forces_the_value(plans):
    # SETN low from the start: the clock still pulses before the pin's first edge
    found = sequences(plans["DFFASRHQNx1_ASAP7_75t_R"])
    assert found[("SETN", "rise", "CLK=0 D=1 RESETN=1 IQ=1", ENTERED)] == \
        "CLK=0,D=1,RESETN=1,SETN=0 200:CLK=1 400:CLK=0 1200:SETN=1*"


def test_async_flop_reset_and_set_are_measured_pins(plans):
    pins = {m.pin for m in plans["DFFASRHQNx1_ASAP7_75t_R"].measures}
    assert pins == {"CLK", "D", "RESETN", "SETN"}


def test_unknown_pin(catalogue):
    with pytest.raises(UtcapError, match="DLLx1_ASAP7_75t_R has no input pin QN"):
        plan_pin(catalogue.cell("DLLx1_ASAP7_75t_R"), "QN")
