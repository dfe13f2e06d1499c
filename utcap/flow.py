# ============================================================================
# flow.py   kit, plan, simulate and write stages of a characterisation
# ============================================================================

import copy
import json
import shutil
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import UtcapError, write_whole
from .cache import Cache
from .calibration import figures as calibration_figures
from .calibration import jobs as calibration_jobs
from .catalogue import compare_with_kit, load_catalogue
from .charge import charge_job
from .driver import DRIVER, characterise_tables
from .kit import cell_area, check_node, corner_record, kit_cell, open_kit, prepare_netlist, subcircuit_ports
from .liberty import cell_text
from .match import (
    SWEEP_COUNT,
    SWEEP_GROWTH,
    SWEEP_ROUNDS,
    SWEEP_STEP,
    SweepError,
    SweepPoint,
    match_job,
    matched_capacitance,
    sweep_values,
)
from .ranges import capacitance_ranges, check_range, worst_values
from .report import cell_report, driver_report, methods_report, resolution_report
from .spice import LADDER, Placed, default_workers, run_jobs, stderr_progress
from .states import measure_key, plan_cell, record_key
from .waveform import library_slew

# the pin of the step study, the first characterised cell's clock
STUDY_PIN = "CLK"

# runs a session at most
SESSION_RUNS = 16


def corner_name(corner):
    """The name of a corner record, or a name as it is."""
    return getattr(corner, "name", corner)


class Build:
    """Folders of one build tree, by corner record or corner name."""

    def __init__(self, root="build"):
        self.root = Path(root)

    def netlists(self):
        return self.root / "netlists"

    def plan(self, corner):
        return self.root / "plan" / corner_name(corner)

    def results(self, corner):
        return self.root / "results" / corner_name(corner)

    def lib(self, corner):
        return self.root / "lib" / corner_name(corner)

    def reports(self, corner):
        return self.root / "reports" / corner_name(corner)

    def cache(self):
        return self.root / "cache"

    def facts(self):
        """Kit facts cached by file."""
        return self.cache() / "kit"

    def corner(self, kit, name):
        return corner_record(kit, name, self.facts())

    def runs(self, command="characterise", corner=None):
        """Run folders of one command at one corner, so that commands and
        corners run side by side."""
        return self.root / "runs" / (f"{command}-{corner_name(corner)}" if corner else command)


@dataclass
class Sweep:
    """The capacitor sweep of a delay-method session, in farad."""

    values: list


@dataclass
class Task:
    """Runs of one cell by one method, simulated through the retry ladder."""

    key: str
    cell: str
    items: list
    make: object


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibrate(build, workers=None, command="characterise"):
    results = run_jobs(calibration_jobs(), workers=workers, runs_folder=build.runs(command))
    return calibration_figures(results)


# ----------------------------------------------------------------------------
# Kit stage
# ----------------------------------------------------------------------------

def kit_stage(kit, catalogue, cells, corner, build):
    """Netlists, header records and areas; stops on a catalogue mismatch.
    The reference driver's netlist is prepared for every run."""
    prepared = {}
    for name in cells:
        cell = catalogue.cell(name)
        group, source = kit_cell(corner, name, cell.family)
        compare_with_kit(cell, group, source)
        netlist = prepare_netlist(kit, name, build.netlists()).resolve()
        if cell.storage_node:
            check_node(netlist, name, cell.storage_node)
        prepared[name] = {
            "cell": cell,
            "header": corner.header(cell.flavour),
            "netlist": netlist,
            "ports": subcircuit_ports(kit, name),
            "area": cell_area(kit, name),
        }
    driver_netlist = prepare_netlist(kit, DRIVER, build.netlists()).resolve()
    for entry in prepared.values():
        entry["driver"] = driver_netlist
    return prepared


# ----------------------------------------------------------------------------
# Job makers
# ----------------------------------------------------------------------------

def charge_maker(corner, slew=None):
    def make(entry, items, level, name, refine):
        header = corner.header(entry["cell"].flavour)
        return charge_job(entry["cell"], entry["ports"], items, header, corner.models,
                          entry["netlist"], corner.osdi(), level=level, slew=slew, name=name, refine=refine)

    return make


def match_maker(corner, sweep_slew=None):
    """Driven sessions at the corner; sweep_slew sets the driver input of the
    capacitor sweep where the measured edges take their own slew."""
    def make(entry, items, level, name, refine):
        runs = [item for item in items if not is_sweep(item)]
        sweeps = [item for item in items if is_sweep(item)]
        plain = [item for item in sweeps if isinstance(item, Sweep)]
        header = corner.header(entry["cell"].flavour)
        return match_job(entry["cell"], entry["ports"], runs, header, corner.models,
                         entry["netlist"], entry["driver"], corner.osdi(), level=level, name=name, refine=refine,
                         sweep=plain[0].values if plain else (), sweep_slew=sweep_slew,
                         sweeps=[item for item in sweeps if isinstance(item, Placed)])

    return make


def is_sweep(item):
    return isinstance(item, Sweep) or isinstance(item, Placed) and isinstance(item.item, Sweep)


def _tag(item):
    return item.setting.tag if isinstance(item, Placed) else None


def session_parts(items, most=SESSION_RUNS):
    """Items cut into sessions of at most MOST runs, so that a cell of many
    states does not hold one worker while the others wait. A sweep goes with
    the first part that holds a run of its point, or with the first part."""
    runs = [item for item in items if not is_sweep(item)]
    sweeps = [item for item in items if is_sweep(item)]
    if not runs:
        return [sweeps] if sweeps else []
    count = -(-len(runs) // most)
    size = -(-len(runs) // count)
    parts = [runs[start:start + size] for start in range(0, len(runs), size)]
    for sweep in sweeps:
        holder = next((part for part in parts if _tag(sweep) is not None
                       and any(_tag(item) == _tag(sweep) for item in part)), parts[0])
        holder.append(sweep)
    return parts


def _ordered(items):
    """Runs before the sweeps, the order in which a job holds its points."""
    return [item for item in items if not is_sweep(item)] + [item for item in items if is_sweep(item)]


# ----------------------------------------------------------------------------
# Simulate
# ----------------------------------------------------------------------------

def simulate(tasks, prepared, build, workers, progress=stderr_progress, refine=1, command="characterise", cache=None,
             meter=None, tally=None):
    """Records of every task, after the retry ladder; failures stay as records.
    Run folders go under build/runs/COMMAND, so that commands run side by side.
    Only the characteriser hands in a cache; the proofs simulate afresh. A
    tally counts the transients of every point tag, retries and cache hits
    included."""
    records = {task.key: [] for task in tasks}
    by_key = {task.key: task for task in tasks}
    queue = {0: {task.key: _ordered(task.items) for task in tasks if task.items}}
    sessions = 0
    for level in range(len(LADDER)):
        waiting = queue.pop(level, {})
        if level and waiting:
            progress(f"retry ladder level {level}: {sum(len(items) for items in waiting.values())} runs again")
        most = SESSION_RUNS
        while waiting:
            jobs, orders = [], []
            # sessions of a cell and method, each loading the models and netlist once
            for key, items in waiting.items():
                task = by_key[key]
                for part in session_parts(items, most):
                    job = task.make(prepared[task.cell], part, level, f"{key}.l{level}.s{sessions}", refine)
                    sessions += 1
                    job["task"] = key
                    jobs.append(job)
                    orders.append(part)
                    if tally is not None:
                        for point in job["points"]:
                            tally[point.get("at")] = tally.get(point.get("at"), 0) + 1
            results = run_jobs(jobs, workers=workers, runs_folder=build.runs(command), progress=progress, cache=cache,
                               meter=meter)

            # lost runs go again at this level; each pass moves at least one failed run on
            waiting = {}
            for job, items, result in zip(jobs, orders, results):
                position = {point["index"]: number for number, point in enumerate(job["points"])}
                for record in result["records"]:
                    if record["ok"]:
                        records[job["task"]].append(record)
                        continue
                    item = items[position[record["point"]["index"]]]
                    if record.get("lost"):
                        waiting.setdefault(job["task"], []).append(item)
                    elif level + 1 < len(LADDER):
                        queue.setdefault(level + 1, {}).setdefault(job["task"], []).append(item)
                    else:
                        records[job["task"]].append(record)
            # Lost runs go again one a session. Where every run of a point
            # fails at this level, sessions of many runs would lose all but
            # one run a pass, one pass after another on one worker.
            if waiting:
                most = 1
                progress(f"level {level}: {sum(len(items) for items in waiting.values())} runs of failed sessions "
                         "again, one a session")
    return records


def run_failure(record):
    point = record["point"]
    if "measures" in point:
        what = f"{point['cell']} pin {point['pin']} (" + "; ".join(
            f"{m['edge']} {m['label']} {m['history']}" for m in point["measures"]) + ")"
    else:
        what = f"{point['cell']} capacitor sweep"
    return (
        f"{what} failed at every level of the retry ladder: "
        f"{'; '.join(record['faults'])} (deck {record['deck']}, log {record['log']})"
    )


def _check_complete(plan, records, what):
    expected = {measure_key(m) for m in plan.measures}
    found = {record_key(r) for r in records}
    missing = expected - found
    if missing:
        raise UtcapError(f"{plan.cell}: no {what} value for {sorted(missing)}")


# ----------------------------------------------------------------------------
# Delay method results
# ----------------------------------------------------------------------------

def sweep_points(records):
    points = {"rise": [], "fall": []}
    for record in records:
        if record["method"] == "sweep":
            points[record["edge"]].append(SweepPoint(record["capacitance_f"], record["delay_s"]))
    return points


def unbracketed(cell, records, sweep):
    """Edges whose pin delays lie above the sweep; a delay below it, or a
    curve that is not monotone, stops the cell."""
    above = set()
    for record in records:
        if record["method"] != "driven":
            continue
        where = f"{cell} pin {record['pin']} {record['edge']} in state {record['label']} ({record['history']})"
        try:
            matched_capacitance(record["delay_s"], sweep[record["edge"]], where)
        except SweepError as error:
            if not error.above:
                raise
            above.add(record["edge"])
    return above


def matched_records(cell, records, sweep):
    """One record a driven run, with its matched capacitance."""
    found = []
    for record in records:
        if record["method"] != "driven":
            continue
        where = f"{cell} pin {record['pin']} {record['edge']} in state {record['label']} ({record['history']})"
        value = matched_capacitance(record["delay_s"], sweep[record["edge"]], where)
        found.append(dict(record, method="matched", capacitance_f=value))
    return found


def pin_slew_runs(plan, driven, header):
    """The plan's runs with every measured edge at the pin transition that the
    driver gave it in the same state."""
    transitions = {record_key(r): r["transition_s"] for r in driven if r["method"] == "driven"}
    runs = []
    for run in plan.runs:
        copied = copy.deepcopy(run)
        for measure in copied.measures:
            seconds = transitions[measure_key(measure)]
            measure.slew = library_slew(header, measure.edge, seconds)
        runs.append(copied)
    return runs


# ----------------------------------------------------------------------------
# Characterise
# ----------------------------------------------------------------------------

def _calibration_gate(build, command, workers, reports):
    checked = calibrate(build, workers, command)
    (reports / "calibration.txt").write_text(
        "".join(f"{f.name} = {f.value:.4f} (exact {f.exact:.4f}, error {f.error_pct:.3f} %)\n" for f in checked)
    )
    failed = [f for f in checked if not f.passed]
    if failed:
        raise UtcapError(
            "calibration failed, so no Liberty is written: "
            + ", ".join(f"{f.name} = {f.value:.4f} against {f.exact:.4f}" for f in failed)
        )


def _write_plans(plans, build, corner):
    folder = build.plan(corner)
    folder.mkdir(parents=True, exist_ok=True)
    for name, plan in plans.items():
        (folder / f"{name}.json").write_text(json.dumps(
            {
                "cell": name,
                "runs": [asdict(run) for run in plan.runs],
                "dropped": [asdict(item) | {"label": item.label} for item in plan.dropped],
            },
            indent=1,
        ))


def _failed(records):
    return [record for record in records if not record["ok"]]


def characterise(corner="tt", cells=None, build_root="build", workers=None, progress=stderr_progress,
                 catalogue_path=None, kit_name=None):
    """The whole flow for one corner; returns (written cells, failures)."""
    started = time.time()
    build = Build(build_root)
    catalogue = load_catalogue(catalogue_path) if catalogue_path else load_catalogue()
    kit = open_kit(kit_name or catalogue.kit)
    corner = build.corner(kit, corner)
    cells = list(cells or catalogue.characterised)
    for name in cells:
        catalogue.cell(name)
    workers = workers or default_workers()
    cache = Cache(build.cache())
    command = build.runs("characterise", corner).name
    shutil.rmtree(build.runs(command) / "failed", ignore_errors=True)
    reports = build.reports(corner)
    reports.mkdir(parents=True, exist_ok=True)

    progress(f"calibration: {len(calibration_jobs())} decks")
    _calibration_gate(build, command, workers, reports)

    progress(f"kit stage: {len(cells)} cells at {corner.name} ({corner.process}, {corner.vdd:g} V, "
             f"{corner.temperature:g} C, {corner.models.name})")
    prepared = kit_stage(kit, catalogue, cells, corner, build)
    plans = {name: plan_cell(prepared[name]["cell"]) for name in cells}
    _write_plans(plans, build, corner)
    count = sum(len(plan.runs) for plan in plans.values())
    progress(f"plan: {count} runs, {sum(len(p.measures) for p in plans.values())} measured edges, each by the "
             "charge method at the nominal and the fastest slew, the delay method, and the charge method at the "
             "pin slew")

    # charge at the nominal and fastest slews, and the driven runs with their sweep
    fastest = {name: prepared[name]["header"].slew_index[0] for name in cells}
    tasks = []
    for name in cells:
        tasks.append(Task(f"{name}.charge", name, list(plans[name].runs), charge_maker(corner)))
        tasks.append(Task(f"{name}.fast", name, list(plans[name].runs), charge_maker(corner, fastest[name])))
        tasks.append(Task(f"{name}.match", name, list(plans[name].runs) + [Sweep(sweep_values(SWEEP_COUNT))],
                          match_maker(corner)))
    records = simulate(tasks, prepared, build, workers, progress, command=command, cache=cache)

    failures = {}
    for name in cells:
        bad = [record for method in ("charge", "fast", "match") for record in _failed(records[f"{name}.{method}"])]
        if bad:
            failures[name] = "; ".join(run_failure(record) for record in bad)
    live = [name for name in cells if name not in failures]

    # sweeps grow by count until they bracket every pin
    for name in live:
        try:
            grow_sweep(name, records, prepared, corner, build, workers, progress, command=command, cache=cache)
        except UtcapError as error:
            failures[name] = str(error)
    live = [name for name in cells if name not in failures]

    # charge at the pin slew of each state
    tasks = [Task(f"{name}.pin_slew", name, pin_slew_runs(plans[name], records[f"{name}.match"],
                                                           prepared[name]["header"]), charge_maker(corner))
             for name in live]
    records.update(simulate(tasks, prepared, build, workers, progress, command=command, cache=cache))
    for name in live:
        bad = _failed(records[f"{name}.pin_slew"])
        if bad:
            failures[name] = "; ".join(run_failure(record) for record in bad)
    live = [name for name in cells if name not in failures]

    # results, one file a cell
    results_folder = build.results(corner)
    results_folder.mkdir(parents=True, exist_ok=True)
    for name in cells:
        kept = {method: records.get(f"{name}.{method}", []) for method in ("charge", "fast", "match", "pin_slew")}
        (results_folder / f"{name}.json").write_text(json.dumps(kept, indent=1, default=str))

    # values and ranges of every cell that passed
    summaries = {}
    for name in live:
        try:
            summaries[name] = _summarise(name, plans[name], records)
        except UtcapError as error:
            failures[name] = str(error)
    live = [name for name in cells if name in summaries]

    # step study on one pin, both methods
    study, study_note = _step_study(cells[0], plans, prepared, records, summaries, corner, build, workers,
                                    progress, reports, cache, command)

    # driver tables at the proof points of every written pin
    tables, driver_rows = None, []
    if DRIVER in live:
        ranges_lib = {name: _ranges_in_unit(summaries[name], prepared[name]["header"]) for name in live}
        header = prepared[DRIVER]["header"]
        try:
            tables, driver_rows, rounds = characterise_tables(
                ranges_lib, header, corner.models, prepared[DRIVER]["driver"], corner.osdi(),
                lambda jobs: run_jobs(jobs, workers=workers, runs_folder=build.runs(command), progress=progress,
                                      cache=cache),
                progress,
            )
        except UtcapError as error:
            failures[DRIVER] = str(error)
            live.remove(DRIVER)

    # write the passing cells into a new folder, then swap it in
    fresh = build.lib(corner).with_name(f"{corner.name}.new")
    shutil.rmtree(fresh, ignore_errors=True)
    fresh.mkdir(parents=True)
    written = []
    for name in cells:
        if name not in live:
            (reports / f"{name}.txt").unlink(missing_ok=True)
            continue
        entry = prepared[name]
        header = entry["header"]
        summary = summaries[name]
        (fresh / f"{name}.lib").write_text(
            liberty_text(entry["cell"], header, entry["area"], summary, corner.name, tables if name == DRIVER else None)
        )
        cell_report(entry["cell"], corner.name, header, plans[name], summary, reports / f"{name}.txt")
        written.append(name)

    target = build.lib(corner)
    previous = target.with_name(f"{corner.name}.previous")
    if target.exists():
        shutil.rmtree(previous, ignore_errors=True)
        target.rename(previous)
    fresh.rename(target)
    shutil.rmtree(target.with_name(f"{corner.name}.missed"), ignore_errors=True)
    methods_report({name: summaries[name] for name in written}, {name: prepared[name]["header"] for name in written},
                   reports / "methods.csv")
    _write_range_states({name: summaries[name] for name in written}, prepared, results_folder / "ranges.json")
    if driver_rows:
        driver_report(driver_rows, reports / "driver.txt",
                      f"utcap characterise after {rounds} rounds of added loads, load axis "
                      f"{', '.join(f'{load:g}' for load in tables.tables['cell_rise'].index_2)}")

    failed_lines = [f"{name} is left out: {failures[name]}" for name in cells if name in failures]
    levels = [0] * len(LADDER)
    for key, found in records.items():
        if key.split(".")[-1] in ("charge", "fast", "match", "pin_slew"):
            for record in found:
                if record["ok"] and record.get("method") != "sweep":
                    levels[record["level"]] += 1
    summary = [
        f"corner {corner.name}: {len(written)} cells written, {len(failed_lines)} cells failed, "
        f"{count} runs a method in {time.time() - started:.0f} s on {workers} workers",
        "measured edges by the retry ladder's level that passed: "
        + ", ".join(f"level {level} ({LADDER[level]}) {number}" for level, number in enumerate(levels)),
    ]
    if study_note:
        summary.append(study_note)
        (reports / "resolution.txt").unlink(missing_ok=True)
    if study is not None:
        summary.append(f"numerical resolution = {study[0]:.5f} fF charge, {study[1]:.5f} fF matched "
                       f"({cells[0]} {STUDY_PIN}, every step control halved)")
        summary.append(f"transition resolution = {study[2]:.4f} ps, the driven pin transition of the same study")
    summary.append(cache.summary())
    summary += cache.reports
    summary += [f"failed: {line}" for line in failed_lines]
    (reports / "summary.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        progress(line)
    return written, failed_lines


def liberty_text(cell, header, area, summary, corner, timing=None):
    """Liberty of one characterised cell from its summary; timing holds the
    reference driver's tables."""
    unit = header.capacitance_farad
    values = {pin: {edge: record["capacitance_f"] / unit for edge, record in edges.items()}
              for pin, edges in summary["worst"].items()}
    notes = [
        f"corner {corner}: {header.operating_conditions}, header from {Path(header.source).name}",
        f"rise_capacitance and fall_capacitance: charge method at the nominal slew of {header.nominal_slew:g} "
        "(middle of the delay template's index_1), largest value over every reachable state",
        f"rise_capacitance_range and fall_capacitance_range: delay method with {DRIVER} driven at the nominal "
        f"slew, least and largest over the states, the lower end also no larger than the charge value at "
        f"the fastest slew of {header.slew_index[0]:g} in the same state",
    ]
    if timing is not None:
        notes.append(f"{DRIVER} tables: ngspice of the kit netlist into ideal capacitors, input ramps of "
                     "index_1, loads of index_2")
    return cell_text(cell, header, area, values, f"utcap_{cell.name}_{corner}", notes,
                     ranges=_ranges_in_unit(summary, header), timing=timing)


def grow_sweep(name, records, prepared, corner, build, workers, progress, key=None, command="characterise",
               refine=1, make=None, above=None, cache=None):
    """Sweep sessions with more capacitors above the last, by count, until
    every pin delay of the cell is bracketed; records[key] holds the cell's
    driven runs and sweep, and gains the added capacitors. make builds the
    sweep sessions and above(records) gives the edges that lie above the
    sweep, so the direct runs grow their own sweep on their own deck."""
    key = key or f"{name}.match"
    make = make or match_maker(corner)
    above = above or (lambda found: unbracketed(name, found, sweep_points(found)))
    count = SWEEP_COUNT
    for round_ in range(SWEEP_ROUNDS + 1):
        edges = above(records[key])
        if not edges:
            return
        if round_ == SWEEP_ROUNDS:
            break
        values = [index * SWEEP_STEP for index in range(count, count + SWEEP_GROWTH)]
        count += SWEEP_GROWTH
        progress(f"{name}: the sweep does not bracket the {', '.join(sorted(edges))} edge, "
                 f"{SWEEP_GROWTH} capacitors up to {values[-1] * 1e15:.2f} fF added")
        grown = simulate([Task(f"{key}.grow{round_}", name, [Sweep(values)], make)],
                         prepared, build, workers, progress, refine=refine, command=command,
                         cache=cache)[f"{key}.grow{round_}"]
        bad = _failed(grown)
        if bad:
            raise UtcapError("; ".join(run_failure(record) for record in bad))
        records[key] += grown
    raise UtcapError(f"{name}: the capacitor sweep up to {(count - 1) * SWEEP_STEP * 1e15:.2f} fF does not bracket "
                     f"the {', '.join(sorted(edges))} edge after {SWEEP_ROUNDS} rounds")


def write_again(corner="tt", cells=None, build_root="build", kit_name=None, progress=stderr_progress):
    """Liberty files and state reports of characterised cells written again
    from build/results/CORNER/CELL.json, with no simulation, after a change
    to the writer. The reference driver's tables are not stored, so it is
    refused. Returns the files written."""
    build = Build(build_root)
    catalogue = load_catalogue()
    kit = open_kit(kit_name or catalogue.kit)
    corner = build.corner(kit, corner)
    cells = list(cells or [name for name in catalogue.characterised if name != DRIVER])
    library, reports = build.lib(corner), build.reports(corner)
    written = []
    for name in cells:
        cell = catalogue.cell(name)
        if name == DRIVER:
            raise UtcapError(f"{DRIVER} carries timing tables that build/results does not hold; run utcap "
                             "characterise to write it")
        path = build.results(corner) / f"{name}.json"
        if not path.is_file():
            raise UtcapError(f"{name} has no results in {path}; run utcap characterise --cell {name} first")
        try:
            kept = json.loads(path.read_text())
            records = {f"{name}.{method}": kept[method] for method in ("charge", "fast", "match", "pin_slew")}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise UtcapError(f"{path} cannot be read as the results of {name}: {error}") from None
        bad = [record for method_records in records.values() for record in method_records if not record.get("ok")]
        if bad:
            raise UtcapError(f"{path} holds {len(bad)} failed runs of {name}, so it is not written again")
        plan = plan_cell(cell)
        summary = _summarise(name, plan, records)
        header = corner.header(cell.flavour)
        library.mkdir(parents=True, exist_ok=True)
        reports.mkdir(parents=True, exist_ok=True)
        write_whole(library / f"{name}.lib", liberty_text(cell, header, cell_area(kit, name), summary, corner.name))
        cell_report(cell, corner.name, header, plan, summary, reports / f"{name}.txt")
        progress(f"{name}: {library / f'{name}.lib'} written again from {path}")
        written.append(library / f"{name}.lib")
    return written


def _summarise(name, plan, records):
    """Worst charge values, matched values and ranges of one cell."""
    charge = records[f"{name}.charge"]
    fast = records[f"{name}.fast"]
    pin_slew = records[f"{name}.pin_slew"]
    _check_complete(plan, charge, "charge")
    _check_complete(plan, fast, "fastest-slew charge")
    _check_complete(plan, pin_slew, "pin-slew charge")
    sweep = sweep_points(records[f"{name}.match"])
    matched = matched_records(name, records[f"{name}.match"], sweep)
    _check_complete(plan, matched, "matched")
    worst = {}
    for (pin, edge), record in worst_values(charge).items():
        worst.setdefault(pin, {})[edge] = record
    ranges = capacitance_ranges(matched, fast)
    for (pin, edge), found in ranges.items():
        check_range(name, pin, edge, found.lower.value_f, found.upper.value_f)
    return {
        "charge": charge,
        "fast": fast,
        "pin_slew": pin_slew,
        "matched": matched,
        "sweep": sweep,
        "worst": worst,
        "ranges": ranges,
    }


def _write_range_states(summaries, prepared, path):
    """The state of every written range end, which the proofs run again."""
    found = {}
    for name, summary in summaries.items():
        unit = prepared[name]["header"].capacitance_farad
        for (pin, edge), ends in summary["ranges"].items():
            found.setdefault(name, {}).setdefault(pin, {})[edge] = {
                end: {"value": getattr(ends, end).value_f / unit, "label": getattr(ends, end).label,
                      "history": getattr(ends, end).history, "source": getattr(ends, end).source}
                for end in ("lower", "upper")
            }
    Path(path).write_text(json.dumps(found, indent=1) + "\n")


def _ranges_in_unit(summary, header):
    unit = header.capacitance_farad
    ranges = {}
    for (pin, edge), found in summary["ranges"].items():
        ranges.setdefault(pin, {})[edge] = (found.lower.value_f / unit, found.upper.value_f / unit)
    return ranges


def _step_study(first, plans, prepared, records, summaries, corner, build, workers, progress, reports, cache=None,
                command="characterise"):
    """Charge and matched values of one pin with every step control halved."""
    if STUDY_PIN not in prepared[first]["cell"].inputs:
        return None, f"step study not run: {first} has no pin {STUDY_PIN}"
    if first not in summaries:
        return None, f"step study not run: the runs of {first} failed"
    runs = [run for run in plans[first].runs if run.pin == STUDY_PIN]
    sweep = Sweep(sweep_values(SWEEP_COUNT))
    tasks = [
        Task(f"{first}.study.charge", first, list(runs), charge_maker(corner)),
        Task(f"{first}.study.match", first, list(runs) + [sweep], match_maker(corner)),
    ]
    refined = simulate(tasks, prepared, build, workers, progress, refine=2, command=command, cache=cache)
    study_match = refined[f"{first}.study.match"]
    if _failed(study_match):
        raise UtcapError(f"step study of {first} {STUDY_PIN} failed: "
                         + "; ".join(run_failure(record) for record in _failed(study_match)))

    # the study's sweep grows as the cell's own did, at the same halved steps
    grow_sweep(first, refined, prepared, corner, build, workers, progress, key=f"{first}.study.match",
               refine=2, command=command, cache=cache)
    study_match = refined[f"{first}.study.match"]
    halved = matched_records(first, study_match, sweep_points(study_match))
    summary = summaries[first]
    return resolution_report(first, STUDY_PIN, records[f"{first}.charge"], refined[f"{first}.study.charge"],
                             summary["matched"], halved, reports / "resolution.txt"), ""
