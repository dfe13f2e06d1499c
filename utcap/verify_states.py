# ============================================================================
# verify_states.py   pin states and their histories for the direct runs
# ============================================================================

import itertools
from dataclasses import dataclass, field

from . import UtcapError
from .states import Measure, Run, state_label
from .waveform import STEP_TIME

EDGES = ("rise", "fall")
HISTORIES = ("entered", "toggled")

# edges of the measured pin after an entered sequence
EDGE_COUNT = 3

# reason classes of a dropped combination
BOTH_ASSERTED = "clear and preset are both asserted"
CLEAR_ASSERTED = "clear is asserted"
PRESET_ASSERTED = "preset is asserted"
TRANSPARENT = "the storage element is transparent"
NO_ENTERED = "no entered sequence reaches the state"
NO_TOGGLED = "no toggled sequence reaches the state"


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass
class Combination:
    """One pin, edge, state and history: kept with the vectors that reach
    the measured edge, or dropped with its reason class."""

    pin: str
    edge: str
    state: dict
    history: str
    inputs: dict
    stored: int
    vectors: list = None
    step: int = None
    reason: str = ""
    earlier_edges: int = None

    @property
    def kept(self):
        return not self.reason

    @property
    def label(self):
        return state_label(self.state)

    @property
    def sequence(self):
        return sequence_words(self.vectors, self.step) if self.kept else ""


@dataclass
class Edge:
    """One edge of the measured pin and what the cell holds before it."""

    step: int
    edge: str
    inputs: dict
    stored: int


@dataclass
class Entered:
    """An entered sequence with the measured pin's edges after it."""

    vectors: list
    edges: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Storage helpers
# ----------------------------------------------------------------------------

def reason_class(storage, inputs):
    """Why the inputs hold the storage element at one value, as a reason class."""
    if storage.kind in ("ff", "latch"):
        clear = storage.clear(inputs) == 1 if storage.clear else False
        preset = storage.preset(inputs) == 1 if storage.preset else False
        if clear and preset:
            return BOTH_ASSERTED
        if clear:
            return CLEAR_ASSERTED
        if preset:
            return PRESET_ASSERTED
    return TRANSPARENT


def held_value(storage, inputs):
    """(value, fixed): fixed when the inputs, held still, set the stored
    value whatever it was; value is None where they leave it unknown."""
    after = {storage.step(stored, inputs, inputs) for stored in (0, 1)}
    if after == {0, 1}:
        return None, False
    if len(after) == 1:
        return after.pop(), True
    return None, True


def expected(cell, inputs, stored):
    """Outputs, and the storage node where no output shows the stored value,
    that a run must hold before its edge."""
    storage = cell.storage
    expect = storage.output_values(stored, inputs)
    if storage.kind == "none":
        return expect
    _, fixed = held_value(storage, inputs)
    asynchronous = fixed and reason_class(storage, inputs) != TRANSPARENT
    if not asynchronous and storage.output_values(0, inputs) == storage.output_values(1, inputs):
        if not cell.storage_node:
            raise UtcapError(f"{cell.name}: no output shows the stored value at {state_label(inputs)}, and the "
                             "catalogue names no storage_node")
        expect[f"storage:{cell.storage_node}"] = stored
    return expect


# ----------------------------------------------------------------------------
# Entered sequences
# ----------------------------------------------------------------------------

def _append(storage, vectors, stored, vector):
    """Apply one vector and return the stored value after it."""
    stored = storage.step(stored, vectors[-1], vector)
    vectors.append(vector)
    return stored


def _load(cell, pin, level, others, value):
    """Vectors that load value, bring the clock to its state level and set
    the other inputs, with the stored value they leave and the last clock edge."""
    storage, clock = cell.storage, cell.clock
    target = level if pin == clock else others[clock]
    template = cell.load_steps(value, pin)

    # load up to the loading edge
    first = dict(template[0])
    if pin != clock:
        first[pin] = level
    vectors = [first]
    stored = storage.forced(first)
    for step in template[1:]:
        vector = {**vectors[-1], **step}
        if pin != clock:
            vector[pin] = level
        stored = _append(storage, vectors, stored, vector)
        if vectors[-2][clock] != vector[clock]:
            break

    # clock to its state level
    if vectors[-1][clock] != target:
        stored = _append(storage, vectors, stored, {**vectors[-1], clock: target})
    last_clock = len(vectors) - 1

    # other inputs inside the window
    changes = [name for name in cell.inputs if name not in (pin, clock) and vectors[-1][name] != others[name]]
    if len(changes) > cell.sequence.window:
        raise UtcapError(f"{cell.name}: pin {pin} at {level} needs {len(changes)} input changes after the last "
                         f"clock edge ({', '.join(changes)}), more than the window of {cell.sequence.window} steps")
    for name in changes:
        stored = _append(storage, vectors, stored, {**vectors[-1], name: others[name]})
    return vectors, stored, last_clock


def entered(cell, pin, level, others, stored):
    """The entered sequence of pin held at level with the other inputs and
    stored value of a state, and the pin's edges after it; None when no
    load reaches the stored value."""
    storage = cell.storage
    if cell.clock is None:
        vectors = [{name: level if name == pin else others[name] for name in cell.inputs}]
        held = None
        first = 1
    else:
        for value in (stored, 1 - stored):
            vectors, held, last_clock = _load(cell, pin, level, others, value)
            if held == stored:
                break
        else:
            return None
        first = last_clock + cell.sequence.edge_after_clock
        while len(vectors) < first:
            held = _append(storage, vectors, held, dict(vectors[-1]))

    # edges of the measured pin
    found = Entered(vectors)
    for index in range(EDGE_COUNT):
        while len(vectors) < first + index * cell.sequence.toggle_after_edge:
            held = _append(storage, vectors, held, dict(vectors[-1]))
        before = vectors[-1]
        found.edges.append(Edge(len(vectors), "rise" if before[pin] == 0 else "fall",
                                {name: before[name] for name in cell.inputs}, held))
        held = _append(storage, vectors, held, {**before, pin: 1 - before[pin]})
        if storage.kind != "none" and held is None:
            break
    return found


# ----------------------------------------------------------------------------
# States and histories
# ----------------------------------------------------------------------------

def _history(cell, pin, edge, others, stored, history, sequences):
    """(entered sequence, edge number) that reaches the state in the
    history, or None."""

    def sequence(level, value):
        key = (pin, level, tuple(others.items()), value)
        if key not in sequences:
            sequences[key] = entered(cell, pin, level, others, value)
        return sequences[key]

    before = 0 if edge == "rise" else 1
    if history == "entered":
        found = sequence(before, stored)
        return None if found is None else (found, 0)
    starts = (None,) if cell.clock is None else (stored, 1 - stored)
    for level, number in ((1 - before, 1), (before, 2)):
        for value in starts:
            found = sequence(level, value)
            if found is not None and len(found.edges) > number and found.edges[number].stored == stored:
                return found, number
    return None


def derive(cell):
    """Every pin, edge, state and history of a cell, kept or dropped."""
    storage = cell.storage
    variable = storage.variables[0] if storage.kind != "none" else None
    stored_values = (None,) if variable is None else (0, 1)
    sequences = {}
    found = []
    for pin in cell.inputs:
        names = [name for name in cell.inputs if name != pin]
        for edge in EDGES:
            before = 0 if edge == "rise" else 1
            for bits, stored in itertools.product(itertools.product((0, 1), repeat=len(names)), stored_values):
                others = dict(zip(names, bits))
                state = dict(others)
                if variable is not None:
                    state[variable] = stored
                inputs = {name: before if name == pin else others[name] for name in cell.inputs}

                # held by clear, preset or a transparent latch
                forced = storage.forced(inputs)
                if forced is not None and forced != stored:
                    reason = reason_class(storage, inputs)
                    found += [Combination(pin, edge, state, history, inputs, stored, reason=reason)
                              for history in HISTORIES]
                    continue

                for history in HISTORIES:
                    reached = _history(cell, pin, edge, others, stored, history, sequences)
                    if reached is None:
                        reason = NO_ENTERED if history == "entered" else NO_TOGGLED
                        found.append(Combination(pin, edge, state, history, inputs, stored, reason=reason))
                        continue
                    sequence, number = reached
                    step = sequence.edges[number].step
                    vectors = [dict(vector) for vector in sequence.vectors[:step + 1]]
                    found.append(Combination(pin, edge, state, history, inputs, stored, vectors, step,
                                             earlier_edges=number))
    return found


# ----------------------------------------------------------------------------
# Sequence text and runs
# ----------------------------------------------------------------------------

def sequence_words(vectors, step):
    """Vector 0, each later change as TIME:PIN=VALUE in ps, and * on the
    measured edge."""
    if not vectors or step is None:
        return ""
    words = [",".join(f"{name}={value}" for name, value in vectors[0].items())]
    for index in range(1, step + 1):
        time = round(index * STEP_TIME * 1e12)
        words += [f"{time}:{name}={value}" for name, value in vectors[index].items()
                  if vectors[index - 1][name] != value]
    words[-1] += "*"
    return " ".join(words)


def direct_runs(cell, combinations):
    """One run for each entered sequence that a kept combination uses, with
    a measure on every chosen edge."""
    toggle = cell.sequence.toggle_after_edge if cell.sequence else 1
    groups = {}
    for combination in combinations:
        if not combination.kept:
            continue
        first = combination.step - combination.earlier_edges * toggle
        key = (combination.pin, tuple(tuple(vector.items()) for vector in combination.vectors[:first]))
        groups.setdefault(key, []).append(combination)

    runs = []
    for (pin, _), members in groups.items():
        members.sort(key=lambda combination: combination.step)
        longest = members[-1]
        measures = [Measure(pin, c.edge, dict(c.state), expected(cell, c.inputs, c.stored), c.step,
                            history=c.history) for c in members]
        runs.append(Run(cell.name, pin, [dict(vector) for vector in longest.vectors], measures))
    return runs
