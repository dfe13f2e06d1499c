# ============================================================================
# states.py   reachable pin states and the runs that measure them
# ============================================================================

import itertools
from collections import deque
from dataclasses import dataclass, field

from . import UtcapError

EDGES = ("rise", "fall")


@dataclass
class Measure:
    """One measured edge of a pin in one state."""

    pin: str
    edge: str
    state: dict
    expect: dict
    step: int = 0
    slew: float = None

    @property
    def label(self):
        return state_label(self.state)


@dataclass
class Run:
    """One transient: input vectors applied in order, with measured edges."""

    cell: str
    pin: str
    steps: list
    measures: list = field(default_factory=list)


@dataclass
class Dropped:
    pin: str
    edge: str
    state: dict
    reason: str

    @property
    def label(self):
        return state_label(self.state)


@dataclass
class Plan:
    cell: str
    runs: list
    dropped: list

    @property
    def measures(self):
        return [measure for run in self.runs for measure in run.measures]


def state_label(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


# ----------------------------------------------------------------------------
# Search for a holding sequence
# ----------------------------------------------------------------------------

def _loaded(cell, value):
    steps = cell.load_steps(value)
    vectors = [dict(steps[0])]
    state = cell.storage.forced(vectors[0])
    for step in steps[1:]:
        after = {**vectors[-1], **step}
        state = cell.storage.step(state, vectors[-1], after)
        vectors.append(after)
    return vectors, state


def sequence_to(cell, target, stored):
    """Input vectors that load a value and reach the target inputs with the
    stored value known and equal to stored; None when no sequence does."""
    order = cell.inputs
    best = None
    for value in (0, 1):
        vectors, state = _loaded(cell, value)
        start = (tuple(vectors[-1][pin] for pin in order), state)
        goal = (tuple(target[pin] for pin in order), stored)
        parents = {start: None}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            if node == goal:
                break
            inputs = dict(zip(order, node[0]))
            for pin in order:
                after = {**inputs, pin: 1 - inputs[pin]}
                state_after = cell.storage.step(node[1], inputs, after)
                if state_after is None:
                    continue
                child = (tuple(after[name] for name in order), state_after)
                if child not in parents:
                    parents[child] = node
                    queue.append(child)
        if goal not in parents:
            continue
        path, node = [], goal
        while node is not None and node != start:
            path.append(dict(zip(order, node[0])))
            node = parents[node]
        path.reverse()
        candidate = vectors + path
        if best is None or len(candidate) < len(best):
            best = candidate
    return best


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def expected_outputs(cell, inputs, stored):
    expect = cell.storage.output_values(stored, inputs)
    if not cell.storage.is_async(inputs) and not cell.storage.state_visible(inputs):
        if not cell.storage_node:
            raise UtcapError(
                f"{cell.name}: the stored value is not visible at an output at "
                f"{state_label(inputs)}, and the catalogue names no storage_node to check"
            )
        expect[f"storage:{cell.storage_node}"] = stored
    return expect


def plan_combinational(cell, pin, others):
    """One run a combination of the other inputs: the rise, then the fall."""
    runs = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = {name: state.get(name, 0) for name in cell.inputs}
        high = {**low, pin: 1}
        run = Run(cell.name, pin, [low])
        run.measures.append(Measure(pin, "rise", state, cell.storage.output_values(None, low), 1))
        run.measures.append(Measure(pin, "fall", state, cell.storage.output_values(None, high), 2))
        run.steps += [high, dict(low)]
        runs.append(run)
    return runs, []


def plan_pin(cell, pin):
    """Runs and dropped combinations for one input pin."""
    if pin not in cell.inputs:
        raise UtcapError(f"{cell.name} has no input pin {pin}")
    others = [name for name in cell.inputs if name != pin]
    if cell.storage.kind == "none":
        return plan_combinational(cell, pin, others)
    wanted, dropped = {}, []

    for edge in EDGES:
        before = 0 if edge == "rise" else 1
        for bits in itertools.product((0, 1), repeat=len(others) + 1):
            state = dict(zip(others, bits[:-1]))
            state[cell.storage.variables[0]] = bits[-1]
            inputs = {**{name: state[name] for name in others}, pin: before}
            inputs = {name: inputs[name] for name in cell.inputs}
            stored = bits[-1]
            forced = cell.storage.forced(inputs)
            if forced is not None and forced != stored:
                dropped.append(Dropped(pin, edge, state, cell.storage.force_reason(inputs)))
                continue
            vectors = sequence_to(cell, inputs, stored)
            if vectors is None:
                dropped.append(Dropped(pin, edge, state, "no sequence of input changes holds this value here"))
                continue
            wanted[(edge, tuple(bits))] = (state, inputs, stored, vectors)

    runs = []
    done = set()
    for key in [key for key in wanted if key[0] == "rise"]:
        state, inputs, stored, vectors = wanted[key]
        run = Run(cell.name, pin, [dict(vector) for vector in vectors])
        run.measures.append(Measure(pin, "rise", state, expected_outputs(cell, inputs, stored), len(run.steps)))
        after = {**inputs, pin: 1}
        run.steps.append(after)
        done.add(key)

        # the fall of the same run, where the rise left its state in place
        stored_after = cell.storage.step(stored, inputs, after)
        fall_key = ("fall", tuple(after[name] for name in others) + (stored_after,))
        if stored_after is not None and fall_key in wanted and fall_key not in done:
            fall_state = wanted[fall_key][0]
            run.measures.append(
                Measure(pin, "fall", fall_state, expected_outputs(cell, after, stored_after), len(run.steps))
            )
            run.steps.append({**after, pin: 0})
            done.add(fall_key)
        runs.append(run)

    for key in [key for key in wanted if key[0] == "fall" and key not in done]:
        state, inputs, stored, vectors = wanted[key]
        run = Run(cell.name, pin, [dict(vector) for vector in vectors])
        run.measures.append(Measure(pin, "fall", state, expected_outputs(cell, inputs, stored), len(run.steps)))
        run.steps.append({**inputs, pin: 0})
        runs.append(run)
    return runs, dropped


def plan_cell(cell, pins=None):
    runs, dropped = [], []
    for pin in pins or cell.inputs:
        pin_runs, pin_dropped = plan_pin(cell, pin)
        runs += pin_runs
        dropped += pin_dropped
    return Plan(cell.name, runs, dropped)
