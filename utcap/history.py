# ============================================================================
# history.py   spread of a state's charge over other entry sequences
# ============================================================================

import itertools
import json
from pathlib import Path

from . import UtcapError
from .flow import kit_stage
from .spice import LADDER
from .states import ENTERED, TOGGLED, Measure, Run, expected_outputs, load_sequence, plan_cell, sequence_text
from .charge import charge_job
from .timing import runs_for

# sampled states of the permutation study: cell, pin, edge, state
SAMPLE = (
    ("SDFLx2_ASAP7_75t_R", "D", "fall", "CLK=0 SE=0 SI=0 IQ=1"),
    ("SDFLx2_ASAP7_75t_SL", "D", "fall", "CLK=0 SE=0 SI=0 IQ=1"),
    ("SDFLx2_ASAP7_75t_R", "SE", "rise", "CLK=0 D=1 SI=0 IQ=0"),
    ("SDFLx2_ASAP7_75t_R", "CLK", "fall", "D=1 SE=1 SI=1 IQ=0"),
    ("DFFASRHQNx1_ASAP7_75t_R", "D", "rise", "CLK=0 RESETN=0 SETN=0 IQ=1"),
    ("DFFASRHQNx1_ASAP7_75t_R", "CLK", "rise", "D=0 RESETN=1 SETN=0 IQ=1"),
    ("DFFASRHQNx1_ASAP7_75t_L", "RESETN", "fall", "CLK=0 D=0 SETN=0 IQ=1"),
    ("ICGx4_ASAP7_75t_R", "CLK", "fall", "ENA=1 SE=1 IQ=1"),
)

# states of the rshunt study, the most history-sensitive of the library
RSHUNT_STATES = 10
RSHUNT_OLD = LADDER[0].replace("rshunt=1e12", "rshunt=1e9")


# ----------------------------------------------------------------------------
# Entry sequences of one state
# ----------------------------------------------------------------------------

def _parse(label):
    return {name: int(value) for name, value in (item.split("=") for item in label.split())}


def variants(cell, pin, edge, label):
    """Every entered sequence of a state that the catalogue's loads and the
    orders of the other inputs after the last clock edge give, as runs of
    one measured edge, keyed by their sequence text."""
    state = _parse(label)
    variable = cell.storage.variables[0]
    stored = state.pop(variable)
    if set(state) != set(cell.inputs) - {pin}:
        raise UtcapError(f"{cell.name} pin {pin}: '{label}' is not a state of its other inputs and {variable}")
    level = 0 if edge == "rise" else 1
    movable = [name for name in cell.inputs if name not in (pin, cell.clock)]
    found, seen = {}, set()
    for through in [None] + list(cell.load_through):
        for value in (0, 1):
            steps = cell.load_steps(value, through)
            for order in itertools.permutations(movable):
                vectors, held, last_clock = load_sequence(cell, pin, level, state, steps, order)
                if held != stored:
                    continue
                while len(vectors) < last_clock + cell.sequence.edge_after_clock:
                    vectors.append(dict(vectors[-1]))
                before = vectors[-1]
                vectors.append({**before, pin: 1 - level})
                measure = Measure(pin, edge, {**state, variable: stored}, expected_outputs(cell, before, stored),
                                  len(vectors) - 1, history=ENTERED)
                # loads that differ only in the order of their first vector are one sequence
                same = tuple(tuple(sorted(vector.items())) for vector in vectors)
                if same not in seen:
                    seen.add(same)
                    found[sequence_text(vectors, len(vectors) - 1)] = Run(cell.name, pin, vectors, [measure])
    if not found:
        raise UtcapError(f"{cell.name} pin {pin} {edge} {label}: no load of the catalogue reaches the state")
    return found


# ----------------------------------------------------------------------------
# Most history-sensitive states
# ----------------------------------------------------------------------------

def sensitive_states(results_folder, count=RSHUNT_STATES):
    """The states whose entered and toggled charge differ most, as
    (difference fF, cell, pin, edge, label, entered fF, toggled fF)."""
    folder = Path(results_folder)
    files = sorted(folder.glob("*.json"))
    files = [path for path in files if path.name != "ranges.json"]
    if not files:
        raise UtcapError(f"{folder} holds no results; run utcap characterise first")
    found = []
    for path in files:
        try:
            records = json.loads(path.read_text())["charge"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise UtcapError(f"{path} cannot be read as results: {error}") from None
        values = {}
        for record in records:
            if not record.get("ok"):
                raise UtcapError(f"{path} holds a failed run, so the history study is not made")
            key = (record["cell"], record["pin"], record["edge"], record["label"])
            values.setdefault(key, {})[record["history"]] = record["capacitance_f"] * 1e15
        for key, histories in values.items():
            if set(histories) == {ENTERED, TOGGLED}:
                found.append((abs(histories[ENTERED] - histories[TOGGLED]), *key, histories[ENTERED],
                              histories[TOGGLED]))
    found.sort(key=lambda row: (-row[0], row[1:5]))
    return found[:count]


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def _values(results, what):
    found = {}
    for result in results:
        for record in result["records"]:
            if not record["ok"]:
                raise UtcapError(f"{what}: a run failed: {'; '.join(record['faults'])} (deck {record['deck']}, "
                                 f"log {record['log']})")
            found[(record["pin"], record["edge"], record["label"], record["history"])] = \
                record["capacitance_f"] * 1e15
    return found


def study(kit, catalogue, corner, build, runner, progress):
    """The permutation study on SAMPLE and the rshunt study on the most
    history-sensitive states; returns the lines of history.txt."""
    sensitive = sensitive_states(build.results(corner))
    names = sorted({row[0] for row in SAMPLE} | {row[1] for row in sensitive})
    prepared = kit_stage(kit, catalogue, names, corner, build)

    def job(name, runs, label, options=None):
        entry = prepared[name]
        return charge_job(entry["cell"], entry["ports"], runs, entry["header"], corner.models, entry["netlist"],
                          corner.osdi(), name=label, options=options)

    # every load and order of the sampled states, one session a state
    cases, jobs = [], []
    for number, (name, pin, edge, label) in enumerate(SAMPLE):
        cell = catalogue.cell(name)
        found = variants(cell, pin, edge, label)
        rule = _rule_sequences(cell)[(pin, edge, label, ENTERED)]
        if rule not in found:
            raise UtcapError(f"{name} pin {pin} {edge} {label}: the rule's sequence is not among the study's loads")
        cases.append((name, pin, edge, label, list(found), rule))
        jobs.append(job(name, [found[text] for text in found], f"{name}.history.s{number}"))

    # the most sensitive states in both histories, at each rshunt
    sensitive_jobs = []
    for number, (_, name, pin, edge, label, _, _) in enumerate(sensitive):
        cell = catalogue.cell(name)
        runs = runs_for(cell, {(pin, edge, label, history) for history in (ENTERED, TOGGLED)})
        sensitive_jobs.append(job(name, runs, f"{name}.rshunt.new.s{number}"))
        sensitive_jobs.append(job(name, runs, f"{name}.rshunt.old.s{number}", RSHUNT_OLD))
    progress(f"history study: {sum(len(case[4]) for case in cases)} sequences of {len(cases)} states, "
             f"{len(sensitive)} states at two rshunt values")
    results = runner(jobs + sensitive_jobs)
    spreads = results[:len(jobs)]
    shunts = results[len(jobs):]

    lines = [
        f"history study at {corner.name}, written by utcap history-study; charge at the nominal slew, values in fF",
        "",
        "1. Permutation study",
        "",
        "The entered charge of each sampled state is measured after every load that the catalogue offers (the",
        "default load and each load through a pin's own data path) and every order of the other inputs after the",
        "last clock edge, with the measured edge at the same time after that edge. The rule of the entered history",
        "picks one of these sequences (marked rule); the spread is what the two-history definition leaves open.",
    ]
    widest = 0.0
    for (name, pin, edge, label, texts, rule), result in zip(cases, spreads):
        _values([result], f"{name} {pin} history study")
        values = _per_run(result, pin, edge, label)
        if len(values) != len(texts):
            raise UtcapError(f"history study of {name} {pin} {edge} {label}: {len(values)} values for "
                             f"{len(texts)} sequences")
        measured = dict(zip(texts, values))
        least, largest = min(measured.values()), max(measured.values())
        widest = max(widest, largest - least)
        lines += ["", f"{name} {pin} {edge} {label}: {len(measured)} sequences, rule {measured[rule]:.5f}, least "
                      f"{least:.5f}, largest {largest:.5f}, spread {largest - least:.5f} fF "
                      f"({(largest - least) / measured[rule] * 100:.1f} % of the rule's value)"]
        for text in sorted(measured, key=lambda text: -measured[text]):
            lines.append(f"  {measured[text]:.5f}  {text}{'  rule' if text == rule else ''}")

    lines += [
        "",
        "2. rshunt study",
        "",
        f"The {len(sensitive)} states whose entered and toggled charge differ most in the written library are run",
        f"again in both histories with the ladder's first option set ({LADDER[0]}) and with rshunt at 1e9,",
        "the value before it moved to 1e12. The change is the 1e9 value less the 1e12 value.",
        "",
        f"{'cell':<26}{'pin':<7}{'edge':<6}{'state':<30}{'history':<9}{'1e12':>9}{'1e9':>9}{'change':>9}{'%':>7}",
    ]
    largest_change = 0.0
    for number, (_, name, pin, edge, label, _, _) in enumerate(sensitive):
        new = _values([shunts[2 * number]], f"{name} rshunt study")
        old = _values([shunts[2 * number + 1]], f"{name} rshunt study")
        for history in (ENTERED, TOGGLED):
            key = (pin, edge, label, history)
            change = old[key] - new[key]
            largest_change = max(largest_change, abs(change))
            lines.append(f"{name:<26}{pin:<7}{edge:<6}{label:<30}{history:<9}{new[key]:>9.5f}{old[key]:>9.5f}"
                         f"{change:>9.5f}{change / new[key] * 100:>7.2f}")
    lines += [
        "",
        f"history_permutation_largest_spread_ff = {widest:.5f}",
        f"history_rshunt_largest_change_ff = {largest_change:.5f}",
    ]
    return lines


def _rule_sequences(cell):
    plan = plan_cell(cell)
    return {(m.pin, m.edge, m.label, m.history): sequence_text(run.steps, m.step)
            for run in plan.runs for m in run.measures}


def _per_run(result, pin, edge, label):
    """Values of a session's runs in run order: each run measures one edge of
    the same state, so the records come one a run."""
    values = []
    for record in result["records"]:
        if (record["pin"], record["edge"], record["label"]) != (pin, edge, label):
            raise UtcapError(f"history study: a record of {record['pin']} {record['edge']} {record['label']} in "
                             f"the session of {pin} {edge} {label}")
        values.append(record["capacitance_f"] * 1e15)
    return values
