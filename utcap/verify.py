# ============================================================================
# verify.py   direct runs: every written value against fresh ngspice runs
# ============================================================================
#
# utcap verify reads the written Liberty of build/lib, derives each pin's
# reachable states and the input sequence of each history from the
# catalogue's function with code of its own (verify_states.py, not the
# characteriser's state plan), runs every pin, edge, state and history again
# on build/netlists by the charge method at the nominal and the fastest slew
# and by the delay method, and holds every written value to those runs. The
# runs go on decks of their own (direct.py, decks/verify_*.sp), where
# ngspice's own measure statements give the charge and the delays, so no
# measurement code of the characteriser lies between the simulator and the
# direct value. Only the ngspice runner, its retry ladder, the sweep growth
# loop and the stimulus with its step controls are shared, and no stored
# result is read: the characteriser's report is read only for the states,
# histories and sequences it measured and dropped (the coverage item), and
# summary.txt only for the numerical resolution of the step study (the
# edge-sense item).

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import UtcapError
from . import direct
from .kit import subcircuit_ports
from .flow import Sweep, Task, grow_sweep, run_failure, simulate
from .liberty import read_written_and_ranges
from .match import DRIVER, SWEEP_COUNT
from .states import EDGES
from .verify_states import (
    BOTH_ASSERTED,
    CLEAR_ASSERTED,
    HISTORIES,
    NO_ENTERED,
    NO_TOGGLED,
    PRESET_ASSERTED,
    TRANSPARENT,
    derive,
    direct_runs,
)

# the specification's bound of a written value against a direct run
TOLERANCE_PCT = 5.0
TOLERANCE_FF = 0.03
RATIO_LIMIT = 1.0

# value items listed by their ratio in the report
LARGEST_COUNT = 10

# written quantities: (name in the report, range end or None)
QUANTITIES = (
    ("capacitance", None),
    ("range lower end", "lower"),
    ("range upper end", "upper"),
)

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass
class Direct:
    """The direct value of one written quantity with the state and history
    it came from."""

    value_ff: float
    label: str
    history: str

    @property
    def where(self):
        return f"{self.label or 'its only state'} ({self.history})"


@dataclass
class Item:
    """One judged item of the check."""

    cell: str
    pin: str
    edge: str
    kind: str
    passed: bool
    text: str
    ratio: float = None
    quantity: str = ""
    written_ff: float = None
    direct: Direct = None

    def line(self):
        word = "pass" if self.passed else "fail"
        return f"{word} {self.cell}/{self.pin} {self.edge} {self.kind}: {self.text}"


@dataclass
class CellReport:
    """What the characteriser's report of a cell says it measured, with the
    input sequence of each, and what it dropped, with the reason; keys are
    (pin, edge, state, history)."""

    measured: set = field(default_factory=set)
    sequences: dict = field(default_factory=dict)
    dropped: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Values and items
# ----------------------------------------------------------------------------

def tolerance_ff(direct_ff):
    """The larger of 5 % of the direct value and 0.03 fF."""
    return max(abs(direct_ff) * TOLERANCE_PCT / 100, TOLERANCE_FF)


def value_ratio(written_ff, direct_ff):
    """|written - direct| over the tolerance, rounded to 1e-9 so that a value
    exactly at the bound is not pushed past it by binary rounding."""
    return round(abs(written_ff - direct_ff) / tolerance_ff(direct_ff), 9)


def direct_values(charge, fast, matched):
    """{(pin, edge): {quantity: Direct}} from the direct records over every
    state and history: the largest charge value, the least of the matched
    value and the fastest-slew charge value of the same state and history,
    and the largest matched value."""
    fast_by_state = {(r["pin"], r["edge"], r["label"], r["history"]): r["capacitance_f"] * 1e15 for r in fast}
    found = {}
    for record in charge:
        key = (record["pin"], record["edge"])
        value = record["capacitance_f"] * 1e15
        entry = found.setdefault(key, {})
        if "capacitance" not in entry or value > entry["capacitance"].value_ff:
            entry["capacitance"] = Direct(value, record["label"], record["history"])
    for record in matched:
        key = (record["pin"], record["edge"])
        state = (record["pin"], record["edge"], record["label"], record["history"])
        if state not in fast_by_state:
            raise UtcapError(f"{record['cell']} pin {record['pin']} {record['edge']}: the direct runs hold no "
                             f"fastest-slew charge value in state {record['label']} ({record['history']})")
        value = record["capacitance_f"] * 1e15
        lower = min(value, fast_by_state[state])
        entry = found.setdefault(key, {})
        if "range lower end" not in entry or lower < entry["range lower end"].value_ff:
            entry["range lower end"] = Direct(lower, record["label"], record["history"])
        if "range upper end" not in entry or value > entry["range upper end"].value_ff:
            entry["range upper end"] = Direct(value, record["label"], record["history"])
    return found


def written_values(values, ranges):
    """{(pin, edge): {quantity: fF}} of one written cell."""
    found = {}
    for pin, edges in values.items():
        for edge in EDGES:
            found[(pin, edge)] = {
                "capacitance": edges[edge],
                "range lower end": ranges[pin][edge][0],
                "range upper end": ranges[pin][edge][1],
            }
    return found


def value_item(cell, pin, edge, quantity, written_ff, direct):
    ratio = value_ratio(written_ff, direct.value_ff)
    text = (f"{quantity} written {written_ff:.5f} fF, direct {direct.value_ff:.5f} fF in state {direct.where}, "
            f"ratio {ratio:.4f}")
    return Item(cell, pin, edge, "value", ratio <= RATIO_LIMIT, text, ratio, quantity, written_ff, direct)


def edge_sense_item(cell, pin, quantity, written, direct, resolution_ff):
    """Where the direct rise and fall differ by more than the resolution,
    the written values must keep their order."""
    rise, fall = direct["rise"].value_ff, direct["fall"].value_ff
    gap = rise - fall
    written_gap = written["rise"] - written["fall"]
    if abs(gap) <= resolution_ff:
        return Item(cell, pin, "rise/fall", "edge sense", True,
                    f"{quantity}: direct rise {rise:.5f} and fall {fall:.5f} fF differ by no more than the "
                    f"resolution {resolution_ff:.5f} fF, so their order is not judged")
    kept = (gap > 0 and written_gap > 0) or (gap < 0 and written_gap < 0)
    larger = "rise" if gap > 0 else "fall"
    return Item(cell, pin, "rise/fall", "edge sense", kept,
                f"{quantity}: direct {larger} is larger (rise {rise:.5f}, fall {fall:.5f} fF, gap "
                f"{abs(gap):.5f} above the resolution {resolution_ff:.5f} fF), written rise {written['rise']:.5f}, "
                f"fall {written['fall']:.5f} fF")


# ----------------------------------------------------------------------------
# The characteriser's report and summary
# ----------------------------------------------------------------------------

_MARKS = re.compile(r"^[*UL]+$")


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _report_key(tokens, cell, histories, where, line):
    if len(tokens) < 3 or tokens[0] not in cell.inputs or tokens[1] not in EDGES or tokens[2] not in histories:
        raise UtcapError(f"{where}: cannot read the line '{line}'")
    return tokens[0], tokens[1], tokens[2], " ".join(tokens[3:])


def read_cell_report(path, cell):
    """States measured, with their sequences, and dropped in the
    characteriser's report of a cell."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"the characteriser's report {path} of {cell.name} does not exist; run utcap characterise")
    lines = path.read_text().splitlines()
    found = CellReport()
    try:
        table = next(n for n, line in enumerate(lines) if line.startswith("pin ") and "matched" in line)
        written = lines.index("written values")
        sequences = lines.index("input sequences")
        dropped = lines.index("dropped combinations")
    except (StopIteration, ValueError):
        raise UtcapError(f"{path} lacks its state table, written values, input sequences or dropped "
                         "combinations") from None
    if not table < written < sequences < dropped:
        raise UtcapError(f"{path}: its sections are out of order")

    # state table
    for line in lines[table + 1:written]:
        if not line.strip():
            continue
        tokens = line.split()
        state = [token for token in tokens[3:] if "=" in token]
        rest = tokens[3 + len(state):]
        numbers = [_number(token) for token in rest[:5]]
        marks = rest[5:]
        if (len(tokens) < 8 or None in numbers or len(numbers) != 5 or len(marks) > 1
                or (marks and not _MARKS.match(marks[0]))):
            raise UtcapError(f"{path}: cannot read the state line '{line}'")
        key = _report_key(tokens[:3] + state, cell, HISTORIES, path, line)
        if key in found.measured:
            raise UtcapError(f"{path}: the state line '{line}' comes twice")
        found.measured.add(key)

    # input sequences
    for line in lines[sequences + 1:dropped]:
        if not line.strip() or line.strip().startswith("times in ps"):
            continue
        head, colon, text = line.strip().partition(": ")
        if not colon or not text:
            raise UtcapError(f"{path}: cannot read the sequence line '{line}'")
        found.sequences[_report_key(head.split(), cell, HISTORIES, path, line)] = text
    if set(found.sequences) != found.measured:
        raise UtcapError(f"{path}: the input sequences do not list exactly the measured states")

    # dropped combinations, a row for both histories or for one
    rows = lines[dropped + 1:]
    if rows == ["  none"]:
        return found
    if not rows:
        raise UtcapError(f"{path}: the dropped combinations are not listed, not even as none")
    for line in rows:
        head, colon, reason = line.strip().partition(": ")
        if not colon or not reason:
            raise UtcapError(f"{path}: cannot read the dropped line '{line}'")
        pin, edge, history, label = _report_key(head.split(), cell, HISTORIES + ("both",), path, line)
        for each in HISTORIES if history == "both" else (history,):
            found.dropped[(pin, edge, each, label)] = reason
    return found


def characteriser_class(reason):
    """The reason class of a reason that the characteriser wrote."""
    text = reason.lower()
    if "clear" in text and "preset" in text and "both asserted" in text:
        return BOTH_ASSERTED
    if text.startswith("clear") and "is asserted" in text:
        return CLEAR_ASSERTED
    if text.startswith("preset") and "is asserted" in text:
        return PRESET_ASSERTED
    if "transparent" in text:
        return TRANSPARENT
    if text.startswith("no entered sequence"):
        return NO_ENTERED
    if text.startswith("no toggled sequence"):
        return NO_TOGGLED
    return f"unknown ({reason})"


def coverage_items(cell, combinations, report, pins=None):
    """One item a pin and edge: every state and history that verify keeps is
    measured by the characteriser with the same input sequence, and every
    one that verify drops is dropped there for the same reason."""
    items = []
    for pin in pins or cell.inputs:
        for edge in EDGES:
            misses = []
            for c in (c for c in combinations if c.pin == pin and c.edge == edge):
                key = (pin, edge, c.history, c.label)
                where = f"{c.label or 'its only state'} ({c.history})"
                if c.kept and key not in report.measured:
                    if key in report.dropped:
                        misses.append(f"{where} is reachable but the characteriser dropped it "
                                      f"({report.dropped[key]})")
                    else:
                        misses.append(f"{where} is reachable but not in the characteriser's report")
                elif c.kept and report.sequences.get(key) != c.sequence:
                    misses.append(f"{where} ran as '{report.sequences.get(key)}' in the characteriser, where the "
                                  f"rule gives '{c.sequence}'")
                elif not c.kept:
                    if key in report.measured:
                        misses.append(f"{where} is measured by the characteriser, verify drops it: {c.reason}")
                    elif key not in report.dropped:
                        misses.append(f"{where} is dropped by verify ({c.reason}) and not listed by the "
                                      "characteriser")
                    elif characteriser_class(report.dropped[key]) != c.reason:
                        misses.append(f"{where} is dropped by verify because {c.reason}, by the characteriser "
                                      f"because {report.dropped[key]}")
            counted = sum(1 for c in combinations if c.pin == pin and c.edge == edge)
            if misses:
                items.append(Item(cell.name, pin, edge, "coverage", False, "; ".join(misses)))
            else:
                items.append(Item(cell.name, pin, edge, "coverage", True,
                                  f"{counted} derived states and histories agree with the characteriser's report"))
    return items


_RESOLUTION = re.compile(r"^numerical resolution = ([0-9.eE+-]+) fF charge, ([0-9.eE+-]+) fF matched", re.M)


def read_resolution(path):
    """(charge, matched) resolution in fF from make lib's summary."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"{path} does not exist, so the numerical resolution of the edge-sense item is unknown; "
                         "run utcap characterise")
    found = _RESOLUTION.search(path.read_text())
    if found is None:
        raise UtcapError(f"{path} gives no numerical resolution line; the step study did not run")
    charge, matched = float(found.group(1)), float(found.group(2))
    if not (charge >= 0 and matched >= 0):
        raise UtcapError(f"{path}: the numerical resolution {charge}, {matched} fF cannot be right")
    return charge, matched


def largest_ratios(items, count=LARGEST_COUNT):
    """The value items of the largest ratios, largest first; equal ratios
    keep their order."""
    valued = [item for item in items if item.ratio is not None]
    return sorted(valued, key=lambda item: -item.ratio)[:count]


def worst(items):
    """The value item of the largest ratio; the first of equal ones."""
    found = None
    for item in items:
        if item.ratio is None:
            continue
        if found is None or item.ratio > found.ratio:
            found = item
    if found is None:
        raise UtcapError("the direct runs judged no written value")
    return found


# ----------------------------------------------------------------------------
# Judging one cell
# ----------------------------------------------------------------------------

def judge_cell(cell, written, ranges, direct, combinations, report, resolution, pins=None):
    """Every item of one cell, or of its pins named in pins: value, edge
    sense and coverage."""
    items = []
    pins = pins or cell.inputs
    wanted = {key: value for key, value in written_values(written, ranges).items() if key[0] in pins}
    for (pin, edge), quantities in sorted(wanted.items(), key=lambda kv: (cell.inputs.index(kv[0][0]), kv[0][1])):
        if (pin, edge) not in direct:
            raise UtcapError(f"{cell.name} pin {pin} {edge}: the direct runs measured no state")
        for quantity, _ in QUANTITIES:
            items.append(value_item(cell.name, pin, edge, quantity, quantities[quantity], direct[(pin, edge)][quantity]))
    charge_resolution, matched_resolution = resolution
    for pin in pins:
        for quantity, end in QUANTITIES:
            step = charge_resolution if end is None else max(charge_resolution, matched_resolution)
            items.append(edge_sense_item(
                cell.name, pin, quantity, {edge: wanted[(pin, edge)][quantity] for edge in EDGES},
                {edge: direct[(pin, edge)][quantity] for edge in EDGES}, step))
    items += coverage_items(cell, combinations, report, pins)
    return items


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def entry(kit, catalogue, name, corner, build):
    """What a cell's runs need, from the netlists that are already in
    build/netlists: verify never prepares them again."""
    cell = catalogue.cell(name)
    netlist = build.netlists() / f"{name}.sp"
    driver = build.netlists() / f"{DRIVER}.sp"
    for path in (netlist, driver):
        if not path.is_file():
            raise UtcapError(f"netlist {path} does not exist; run utcap characterise first")
    return {
        "cell": cell,
        "header": corner.header(cell.flavour),
        "netlist": netlist.resolve(),
        "ports": subcircuit_ports(kit, name),
        "driver": driver.resolve(),
        "driver_ports": subcircuit_ports(kit, DRIVER),
    }


def charge_maker(corner, slew=None):
    def make(entry, items, level, name, refine):
        if refine != 1:
            raise UtcapError("the direct runs use the characteriser's step controls only")
        return direct.charge_session(entry["cell"], entry["ports"], items, entry["header"], corner.models,
                                     entry["netlist"], corner.osdi(), level=level, slew=slew, name=name)

    return make


def driven_maker(corner):
    def make(entry, items, level, name, refine):
        if refine != 1:
            raise UtcapError("the direct runs use the characteriser's step controls only")
        runs = [item for item in items if not isinstance(item, Sweep)]
        sweeps = [item.values for item in items if isinstance(item, Sweep)]
        return direct.driven_session(entry["cell"], entry["ports"], entry["driver_ports"], runs, entry["header"],
                                     corner.models, entry["netlist"], entry["driver"], corner.osdi(), level=level,
                                     name=name, sweep=sweeps[0] if sweeps else ())

    return make


def failed_runs(name, records):
    """Stop a cell whose direct runs failed at every level of the ladder."""
    bad = [record for record in records if not record["ok"]]
    if bad:
        raise UtcapError(f"{name}: the direct runs failed, so no value is judged: "
                         + "; ".join(run_failure(record) for record in bad))


def grow(name, records, entries, corner, build, workers, progress, key):
    """The flow's sweep growth, with sessions on the direct runs' deck and
    the bracket judged by their own matching code; records[key] gains the
    added capacitors."""
    grow_sweep(name, records, entries, corner, build, workers, progress, key=key,
               command=build.runs("verify", corner).name,
               make=driven_maker(corner), above=lambda found: direct.unbracketed(name, found))


def written_library(folder, names=None):
    """{cell: (values, ranges)} of the written Liberty in femtofarad."""
    folder = Path(folder)
    files = [folder / f"{name}.lib" for name in names] if names else sorted(folder.glob("*.lib"))
    for path in files:
        if not path.is_file():
            raise UtcapError(f"no written Liberty of {path.stem} in {folder}: {path.name} does not exist")
    if not files:
        raise UtcapError(f"{folder} holds no written Liberty; run utcap characterise")
    found = {}
    for path in files:
        values, ranges = read_written_and_ranges(path)
        for name in values:
            found[name] = (values[name], ranges[name])
    for name in names or ():
        if name not in found:
            raise UtcapError(f"no written Liberty of {name} in {folder}")
    return found


def measure(corner, build, entries, runs, workers=None, progress=None):
    """Direct values of every cell, {name: {(pin, edge): {quantity: Direct}}},
    from the charge method at the nominal and the fastest slew and the delay
    method over runs[name], on the direct runs' own decks."""
    progress = progress or (lambda message: None)
    tasks = []
    for name, cell_runs in runs.items():
        fastest = entries[name]["header"].slew_index[0]
        tasks += [
            Task(f"{name}.verify.charge", name, list(cell_runs), charge_maker(corner)),
            Task(f"{name}.verify.fast", name, list(cell_runs), charge_maker(corner, fastest)),
            Task(f"{name}.verify.match", name, list(cell_runs) + [Sweep(direct.sweep_values(SWEEP_COUNT))],
                 driven_maker(corner)),
        ]
    records = simulate(tasks, entries, build, workers, progress, command=build.runs("verify", corner).name)
    found = {}
    for name in runs:
        key = f"{name}.verify.match"
        for method in ("charge", "fast", "match"):
            failed_runs(name, records[f"{name}.verify.{method}"])
        grow(name, records, entries, corner, build, workers, progress, key)
        matched = direct.matched_records(name, records[key])
        found[name] = direct_values(records[f"{name}.verify.charge"], records[f"{name}.verify.fast"], matched)
    return found


def verify(kit, catalogue, build, corner, names=None, workers=None, progress=None, pins=None):
    """Items of every written cell (or of names, and of their pins named in
    pins), and the combinations that verify derives for each, as
    ({cell: items}, {cell: combinations})."""
    library = written_library(build.lib(corner), names)
    reports = build.reports(corner)
    resolution = read_resolution(reports / "summary.txt")
    cells = list(library)
    derived, runs, reports_read, entries = {}, {}, {}, {}
    for name in cells:
        cell = catalogue.cell(name)
        reports_read[name] = read_cell_report(reports / f"{name}.txt", cell)
        for pin in pins or ():
            if pin not in cell.inputs:
                raise UtcapError(f"{name} has no input pin {pin}")
        derived[name] = [c for c in derive(cell) if not pins or c.pin in pins]
        runs[name] = direct_runs(cell, derived[name])
        entries[name] = entry(kit, catalogue, name, corner, build)
    if progress:
        progress(f"verify: {len(cells)} cells, {sum(len(r) for r in runs.values())} runs a method, "
                 f"{sum(1 for c in derived.values() for x in c if x.kept)} states, each by the charge method at "
                 "the nominal and the fastest slew and by the delay method")
    direct = measure(corner, build, entries, runs, workers, progress)
    items = {}
    for name in cells:
        values, ranges = library[name]
        items[name] = judge_cell(catalogue.cell(name), values, ranges, direct[name], derived[name],
                                 reports_read[name], resolution, pins)
    return items, derived


def write_report(items, derived, path, source):
    """build/reports/CORNER/verify.txt: the value of every written quantity
    against its direct run, the judged edge-sense items, every failed item,
    and the combinations that verify drops with their reasons."""
    lines = [
        f"# utcap verify of {source}",
        "# values in fF; ratio = |written - direct| / max(5 % of direct, 0.03 fF), limit 1.0",
        "",
        f"{'cell':<26}{'pin':<8}{'edge':<6}" + "".join(f"{name:>27}" for name, _ in QUANTITIES) + "  coverage",
        f"{'':<40}" + "".join(f"{'written':>10}{'direct':>10}{'ratio':>7}" for _ in QUANTITIES),
    ]
    for name, cell_items in items.items():
        values = {(i.pin, i.edge, i.quantity): i for i in cell_items if i.kind == "value"}
        coverage = {(i.pin, i.edge): i for i in cell_items if i.kind == "coverage"}
        for pin, edge in dict.fromkeys((i.pin, i.edge) for i in cell_items if i.kind == "value"):
            row = f"{name:<26}{pin:<8}{edge:<6}"
            for quantity, _ in QUANTITIES:
                item = values[(pin, edge, quantity)]
                row += f"{item.written_ff:>10.5f}{item.direct.value_ff:>10.5f}{item.ratio:>7.4f}"
            found = coverage.get((pin, edge))
            row += "  " + ("missing" if found is None else "pass" if found.passed else "fail")
            lines.append(row)
    every = [item for cell_items in items.values() for item in cell_items]
    largest = largest_ratios(every)
    lines += ["", f"largest value ratios: {len(largest)} of {sum(1 for i in every if i.ratio is not None)} items"]
    lines += [f"  {i.ratio:.6f}  {i.cell}/{i.pin} {i.edge} {i.quantity}: written {i.written_ff:.5f} fF, direct "
              f"{i.direct.value_ff:.7f} fF in state {i.direct.where}" for i in largest]
    judged = [i for i in every if i.kind == "edge sense" and "not judged" not in i.text]
    lines += ["", f"edge sense judged where the direct gap exceeds the resolution: {len(judged)} items"]
    lines += [f"  {item.line()}" for item in judged]
    failed = [item for item in every if not item.passed]
    lines += ["", f"failed items: {len(failed)}"] + [f"  {item.line()}" for item in failed]
    lines += ["", "combinations that verify drops"]
    for name, combinations in derived.items():
        dropped = [c for c in combinations if not c.kept]
        lines.append(f"{name}: {len(dropped)} dropped" + ("" if dropped else ", none"))
        lines += [f"  {c.pin} {c.edge} {c.history} {c.label}: {c.reason}" for c in dropped]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
