# ============================================================================
# states.py   reachable pin states and the runs that measure them
# ============================================================================

import itertools
from dataclasses import dataclass, field

from . import UtcapError
from .waveform import STEP_TIME

EDGES = ("rise", "fall")
ENTERED = "entered"
TOGGLED = "toggled"
HISTORIES = (ENTERED, TOGGLED)

# edges of the measured pin after its entered sequence: away, back, away
MOST_EDGES = 3


@dataclass
class Measure:
    """One measured edge of a pin in one state and history."""

    pin: str
    edge: str
    state: dict
    expect: dict
    step: int = 0
    slew: float = None
    history: str = ENTERED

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
    """A state, or one history of it, that no sequence of the rule reaches."""

    pin: str
    edge: str
    state: dict
    reason: str
    history: str = ""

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


def record_key(record):
    """Pin, edge, state and history of a measured record."""
    return record["pin"], record["edge"], record["label"], record["history"]


def measure_key(measure):
    return measure.pin, measure.edge, measure.label, measure.history


def sequence_text(steps, step, measured=True):
    """The input sequence of a run up to its step, as the first vector and
    each later change with its start time in ps; the last change is marked
    with * where it is the measured edge."""
    words = [",".join(f"{name}={value}" for name, value in steps[0].items())]
    for index in range(1, step + 1):
        changed = [name for name in steps[index] if steps[index][name] != steps[index - 1][name]]
        for name in changed:
            words.append(f"{round(index * STEP_TIME * 1e12)}:{name}={steps[index][name]}")
    if measured and step > 0:
        words[-1] += "*"
    return " ".join(words)


# ----------------------------------------------------------------------------
# Entered sequences
# ----------------------------------------------------------------------------

@dataclass
class Entry:
    """The entered sequence of a pin held at level from the start, with the
    other inputs and the stored value that it leaves; vectors end on the
    step before the pin's first edge."""

    pin: str
    level: int
    others: dict
    stored: int
    vectors: list


def _advance(storage, stored, before, after):
    return None if storage.kind == "none" else storage.step(stored, before, after)


def load_sequence(cell, pin, level, others, steps, order):
    """Vectors of a load template with pin held at level, the clock brought
    to its state level, and then the other inputs of order set to their
    state values one at a time; with the stored value and the index of the
    last clock edge."""
    clock = cell.clock
    storage = cell.storage
    target = level if pin == clock else others[clock]
    first = dict(steps[0])
    if pin != clock:
        first[pin] = level
    vectors = [first]
    held = storage.forced(first)

    # template up to its loading edge, the first change of the clock
    for step in steps[1:]:
        after = {**vectors[-1], **step}
        held = storage.step(held, vectors[-1], after)
        vectors.append(after)
        if after[clock] != vectors[-2][clock]:
            break
    if vectors[-1][clock] != target:
        after = {**vectors[-1], clock: target}
        held = storage.step(held, vectors[-1], after)
        vectors.append(after)
    last_clock = len(vectors) - 1

    # other inputs one at a time, inside the window
    for name in order:
        if vectors[-1][name] == others[name]:
            continue
        after = {**vectors[-1], name: others[name]}
        held = storage.step(held, vectors[-1], after)
        vectors.append(after)
    if len(vectors) - 1 - last_clock > cell.sequence.window:
        raise UtcapError(f"{cell.name}: {len(vectors) - 1 - last_clock} input changes do not fit the window of "
                         f"{cell.sequence.window} steps after the last clock edge")
    return vectors, held, last_clock


def entered(cell, pin, level, others, stored):
    """The entered sequence that holds pin at level and leaves the other
    inputs at others and the stored value at stored, or None: the load
    through pin's own data path where the catalogue gives one, the other
    inputs in pin order after the last clock edge, and the pin's first edge
    a fixed time after that edge."""
    clock = cell.clock
    if clock is None:
        vector = {name: level if name == pin else others[name] for name in cell.inputs}
        return Entry(pin, level, dict(others), None, [vector])
    order = [name for name in cell.inputs if name not in (pin, clock)]
    for value in (stored, 1 - stored):
        vectors, held, last_clock = load_sequence(cell, pin, level, others, cell.load_steps(value, pin), order)
        if held != stored:
            continue
        while len(vectors) < last_clock + cell.sequence.edge_after_clock:
            vectors.append(dict(vectors[-1]))
        return Entry(pin, level, dict(others), stored, vectors)
    return None


def edges_after(cell, entry, count=MOST_EDGES):
    """The pin's edges after an entered sequence: for each, the step, edge,
    inputs and stored value before it, and the vectors up to it."""
    storage = cell.storage
    vectors = [dict(vector) for vector in entry.vectors]
    stored = entry.stored
    found = []
    for number in range(count):
        if number:
            for _ in range(cell.sequence.toggle_after_edge - 1):
                vectors.append(dict(vectors[-1]))
        before = vectors[-1]
        after = {**before, entry.pin: 1 - before[entry.pin]}
        edge = "rise" if after[entry.pin] else "fall"
        found.append((len(vectors), edge, dict(before), stored))
        stored = _advance(storage, stored, before, after)
        vectors.append(after)
        if storage.kind != "none" and stored is None:
            break
    return found, vectors


def expected_outputs(cell, inputs, stored):
    expect = cell.storage.output_values(stored, inputs)
    if cell.storage.kind == "none":
        return expect
    if not cell.storage.is_async(inputs) and not cell.storage.state_visible(inputs):
        if not cell.storage_node:
            raise UtcapError(
                f"{cell.name}: the stored value is not visible at an output at "
                f"{state_label(inputs)}, and the catalogue names no storage_node to check"
            )
        expect[f"storage:{cell.storage_node}"] = stored
    return expect


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def _state(cell, pin, inputs, stored):
    state = {name: inputs[name] for name in cell.inputs if name != pin}
    if cell.storage.kind != "none":
        state[cell.storage.variables[0]] = stored
    return state


def plan_pin(cell, pin):
    """Runs and dropped combinations for one input pin: every reachable
    state in the entered and the toggled history."""
    if pin not in cell.inputs:
        raise UtcapError(f"{cell.name} has no input pin {pin}")
    others = [name for name in cell.inputs if name != pin]
    storage = cell.storage
    values = (None,) if storage.kind == "none" else (0, 1)
    combinations = [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]

    # every entered sequence and the edges that follow it
    entries = {}
    for level in (0, 1):
        for other in combinations:
            for stored in values:
                entry = entered(cell, pin, level, other, stored)
                if entry is not None:
                    entries[(level, state_label(other), stored)] = (entry, edges_after(cell, entry)[0])

    def edge_of(key, number, stored):
        found = entries.get(key)
        if found is None or len(found[1]) <= number or found[1][number][3] != stored:
            return None
        return key, number

    # each history of each state takes one edge of one run
    chosen, dropped = {}, []
    for edge in EDGES:
        start = 0 if edge == "rise" else 1
        for other in combinations:
            for stored in values:
                inputs = {**other, pin: start}
                inputs = {name: inputs[name] for name in cell.inputs}
                state = _state(cell, pin, inputs, stored)
                forced = storage.forced(inputs)
                if forced is not None and forced != stored:
                    dropped.append(Dropped(pin, edge, state, storage.force_reason(inputs)))
                    continue
                label = state_label(other)
                tries = {
                    ENTERED: [((start, label, stored), 0)],
                    TOGGLED: [((1 - start, label, first), 1) for first in dict.fromkeys((stored, _flip(stored)))]
                    + [((start, label, first), 2) for first in dict.fromkeys((stored, _flip(stored)))],
                }
                for history in HISTORIES:
                    found = next((hit for key, number in tries[history] if (hit := edge_of(key, number, stored))),
                                 None)
                    if found is None:
                        dropped.append(Dropped(pin, edge, state, _unreached(cell, pin, start, history, stored),
                                               history))
                        continue
                    chosen.setdefault(found[0], {})[found[1]] = (edge, state, inputs, stored, history)

    # one run an entered sequence, up to its last chosen edge
    runs = []
    for key, (entry, _) in entries.items():
        picks = chosen.get(key)
        if not picks:
            continue
        found, vectors = edges_after(cell, entry, max(picks) + 1)
        run = Run(cell.name, pin, vectors)
        for number, (step, edge, before, stored) in enumerate(found):
            if number in picks:
                _, state, _, _, history = picks[number]
                run.measures.append(Measure(pin, edge, state, expected_outputs(cell, before, stored), step,
                                            history=history))
        runs.append(run)
    return runs, dropped


def _flip(stored):
    return None if stored is None else 1 - stored


def _unreached(cell, pin, start, history, stored):
    variable = cell.storage.variables[0] if cell.storage.variables else "the stored value"
    if history == ENTERED:
        return (f"no entered sequence holds {pin} at {start} through the last clock edge and leaves "
                f"{variable}={stored}")
    opposite = "fall" if start == 0 else "rise"
    return (f"no toggled sequence: no entered sequence followed by a {opposite} of {pin}, or by two edges of it, "
            f"leaves {variable}={stored}")


def plan_cell(cell, pins=None):
    runs, dropped = [], []
    for pin in pins or cell.inputs:
        pin_runs, pin_dropped = plan_pin(cell, pin)
        runs += pin_runs
        dropped += pin_dropped
    return Plan(cell.name, runs, dropped)
