# ============================================================================
# bench.py   core minutes and wall time of a CI run
# ============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import UtcapError
from .catalogue import load_catalogue
from .flow import Build, charge_maker, kit_stage, session_parts
from .kit import CORNERS, open_kit
from .spice import failure_lines, run_jobs
from .states import plan_cell

# steps of a corner, in the order CI runs them
STEPS = (
    ("characterise", "both methods on the CI cells of the corner, the step study and the driver tables"),
    ("compare-kit", "written values against the kit"),
    ("driver", "driver table at every proof point"),
    ("prove-dcalc", "OpenSTA driver delay into every pin"),
    ("prove-path", "OpenSTA timed path"),
    ("map", "Yosys mapping of the register design"),
    ("verify", "direct runs of every written pin by both methods"),
)

# the runs of each fault of signoff/utcap.toml on its own cell, on the
# unpatched tree: its build step and its verify command. A characterise
# fault leaves only its own cell in the library, so these come last.
FAULTS = (
    ("swapped_edges", "ICGx4_ASAP7_75t_R", "ENA", "write"),
    ("swapped_edges_within_bound", "ICGx4_ASAP7_75t_L", "CLK", "write"),
    ("picofarad_unit", "DLLx1_ASAP7_75t_R", "CLK", "write"),
    ("icg_clock_length", "ICGx4_ASAP7_75t_R", "CLK", None),
    ("one_state_of_d", "ICGx4_ASAP7_75t_SL", "CLK", "characterise"),
    ("one_state_of_d_latch", "DHLx2_ASAP7_75t_SL", "CLK", "characterise"),
)
FAULT_CORNER = "tt"

# the surrogate step of the CI pins as make ci-lib runs it; a pin left out
# (exit 1) stands on the pending list and still counts as a whole run
SURROGATE = ("surrogate", "--ci", "--laws", "lib/surrogate")
SURROGATE_PHASES = (
    ("anchors", "the anchor runs of every pin and the fits that place the later anchors"),
    ("heldout", "every reachable state of every held-out point by both methods, three Latin hypercube points "
                "and one vertex a pin and its fixed cases"),
)

# cost over bare ngspice
COST_CELL = "DLLx1_ASAP7_75t_R"
COST_CORNER = "tt"
COST_PAIRS = 3

# a warm pass slower than this share of the cold one gets a note
WARM_SHARE = 0.1

_WRITTEN = re.compile(r"^corner \S+: (\d+) cells written, (\d+) cells failed, (\d+) runs a method", re.M)


@dataclass
class Step:
    name: str
    core_s: float
    wall_s: float


@dataclass
class CornerRun:
    corner: str
    steps: list
    cells: int
    runs: int
    edges: int


@dataclass
class Cost:
    cell: str
    corner: str
    sessions: int
    transients: int
    project_s: list = field(default_factory=list)
    bare_s: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def _children_core():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_step(name, arguments, log, allowed=(0,)):
    """Run one utcap command to its end; its core time counts every process
    under it, ngspice included, because each level waits for its children."""
    core, started = _children_core(), time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, "-m", "utcap", *arguments], stdout=handle,
                                stderr=subprocess.STDOUT)
    step = Step(name, _children_core() - core, time.monotonic() - started)
    if result.returncode not in allowed:
        raise UtcapError(f"bench: utcap {name} exited with {result.returncode}, so no figure is printed (log {log})")
    return step


def written_counts(text, log):
    found = _WRITTEN.search(text)
    if found is None:
        raise UtcapError(f"bench: {log} has no line of cells written")
    written, failed, runs = (int(group) for group in found.groups())
    if failed:
        raise UtcapError(f"bench: {failed} cells failed in {log}, so the run is not whole")
    return written, runs


def _read_counts(log):
    if not Path(log).is_file():
        raise UtcapError(f"bench: {log} was not written")
    return written_counts(Path(log).read_text(errors="replace"), log)


def _characterise(root, common, corner, suffix=""):
    log = root / f"{corner}_characterise{suffix}.log"
    print(f"bench: utcap characterise --corner {corner} --ci{' again' if suffix else ''}", file=sys.stderr,
          flush=True)
    step = run_step("characterise", common + ["characterise", "--corner", corner, "--ci"], log)
    return step, _read_counts(log)


def corner_pass(root, common, corner, catalogue):
    """Every step of one corner on the cells that CI characterises there."""
    first, (cells, runs) = _characterise(root, common, corner)
    steps = [first]
    for name, _ in STEPS[1:]:
        log = root / f"{corner}_{name}.log"
        print(f"bench: utcap {name} --corner {corner}", file=sys.stderr, flush=True)
        steps.append(run_step(name, common + [name, "--corner", corner], log))
    edges = sum(len(plan_cell(catalogue.cell(name)).measures) for name in catalogue.ci_cells(corner))
    return CornerRun(corner, steps, cells, runs, edges)


def fault_runs(root, common):
    faults = []
    for name, cell, pin, build_step in FAULTS:
        parts = []
        for command in ([build_step] if build_step else []) + ["verify"]:
            arguments = common + [command, "--corner", FAULT_CORNER, "--cell", cell]
            if command == "verify":
                arguments += ["--pin", pin]
            log = root / f"fault_{name}_{command}.log"
            print(f"bench: fault {name}: utcap {command} --cell {cell}", file=sys.stderr, flush=True)
            parts.append(run_step(command, arguments, log))
        faults.append(Step(name, sum(p.core_s for p in parts), sum(p.wall_s for p in parts)))
    return faults


def surrogate_pass(root, common):
    """The surrogate step of the CI pins, and the ngspice cost of each of its
    phases that the command wrote beside its coefficients."""
    log = root / "surrogate.log"
    print("bench: utcap " + " ".join(SURROGATE), file=sys.stderr, flush=True)
    step = run_step("surrogate", common + list(SURROGATE), log, allowed=(0, 1))
    return step, read_cost(root / "surrogate" / "measured.json")


def read_cost(path):
    """Per phase: its wall seconds, and per cell its sessions, transients
    and ngspice core seconds."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"bench: {path} was not written, so the surrogate step has no cost")
    try:
        data = json.loads(path.read_text())
        cost = data["cost"]
        pins = {}
        for name in data["anchors"]:
            cell, pin = name.split("/")
            pins.setdefault(cell, []).append(pin)
        for phase, _ in SURROGATE_PHASES:
            _positive(cost[phase]["wall_s"], f"the wall time of the {phase} phase")
            if not cost[phase]["cells"]:
                raise UtcapError(f"bench: {path} gives no session of the {phase} phase")
            for cell, counts in cost[phase]["cells"].items():
                for field_name in ("sessions", "transients"):
                    if isinstance(counts[field_name], bool) or not isinstance(counts[field_name], int) \
                            or counts[field_name] < 1:
                        raise UtcapError(f"bench: {path} gives {counts[field_name]!r} {field_name} of {cell} in "
                                         f"the {phase} phase")
                _positive(counts["core_s"], f"the core seconds of {cell} in the {phase} phase")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise UtcapError(f"bench: {path} does not give the cost of the surrogate step: {error!r}") from None
    return {"phases": cost, "pins": pins}


def surrogate_lines(step, cost):
    lines = [
        f"bench_surrogate_core_minutes = {step.core_s / 60:.2f}",
        f"bench_surrogate_wall_seconds = {step.wall_s:.1f}",
    ]
    notes = []
    for phase, _ in SURROGATE_PHASES:
        found = cost["phases"][phase]
        cells = found["cells"]
        lines += [
            f"bench_surrogate_{phase}_core_minutes = {sum(c['core_s'] for c in cells.values()) / 60:.2f}",
            f"bench_surrogate_{phase}_transients = {sum(c['transients'] for c in cells.values())}",
            f"bench_surrogate_{phase}_sessions = {sum(c['sessions'] for c in cells.values())}",
            f"bench_surrogate_{phase}_wall_seconds = {found['wall_s']:.1f}",
        ]
        for cell in sorted(cells):
            counts = cells[cell]
            pins = ", ".join(f"{cell}/{pin}" for pin in cost["pins"].get(cell, [])) or cell
            notes.append(f"note: surrogate {phase} of {pins}: {counts['core_s'] / 60:.2f} core minutes, "
                         f"{counts['transients']} transients in {counts['sessions']} sessions")
    return lines + notes


def _surrogate_notes(workers):
    lines = [f"note: surrogate: utcap {' '.join(SURROGATE)} on {workers or 'one worker a core'}, on an empty cache; "
             "bench_surrogate_core_minutes counts every process of the command, the figures of each phase only "
             "the CPU time of its ngspice sessions"]
    lines += [f"note: surrogate {name}: {words}" for name, words in SURROGATE_PHASES]
    return lines


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _corner(corner):
    if corner not in CORNERS:
        raise UtcapError(f"bench: unknown corner '{corner}': the kit has {', '.join(CORNERS)}")
    return corner


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise UtcapError(f"bench: {what} is {value!r}, not a measured value above zero")
    return float(value)


def ratio(numerator, denominator, what):
    """A ratio of two measured times; a zero or missing time stops the bench."""
    return _positive(numerator, f"the numerator of {what}") / _positive(denominator, f"the denominator of {what}")


def median(values, what):
    """Middle value of an odd count, so that the figure is one measured pair."""
    values = list(values)
    if not values or len(values) % 2 == 0:
        raise UtcapError(f"bench: {what} has {len(values)} values, not an odd count")
    for value in values:
        _positive(value, f"a value of {what}")
    return sorted(values)[len(values) // 2]


def corner_lines(run):
    corner = run.corner
    lines = [
        f"bench_{corner}_cells = {run.cells}",
        f"bench_{corner}_runs_a_method = {run.runs}",
        f"bench_{corner}_measured_edges = {run.edges}",
    ]
    for step in run.steps:
        key = step.name.replace("-", "_")
        lines.append(f"bench_{corner}_{key}_core_minutes = {step.core_s / 60:.2f}")
        lines.append(f"bench_{corner}_{key}_wall_seconds = {step.wall_s:.1f}")
    lines.append(f"core_minutes_{corner}_run = {sum(step.core_s for step in run.steps) / 60:.2f}")
    return lines


def fault_lines(faults):
    lines = []
    for step in faults:
        lines.append(f"bench_fault_{step.name}_core_minutes = {step.core_s / 60:.2f}")
        lines.append(f"bench_fault_{step.name}_wall_seconds = {step.wall_s:.1f}")
    lines.append(f"core_minutes_faults = {sum(step.core_s for step in faults) / 60:.2f}")
    return lines


def warm_lines(cold, warm):
    """Wall time of the characterise commands again on a full cache over
    their first pass on an empty one."""
    cold_s = sum(step.wall_s for step in cold)
    warm_s = sum(step.wall_s for step in warm)
    lines = [
        f"bench_warm_over_cold = {ratio(warm_s, cold_s, 'the warm pass over the cold pass'):.4f}",
        f"bench_warm_seconds = {warm_s:.1f}",
        f"bench_cold_seconds = {cold_s:.1f}",
    ]
    if not warm_s < WARM_SHARE * cold_s:
        lines.append(f"note: the warm pass took {warm_s:.1f} s, not under {WARM_SHARE:g} of the cold pass "
                     f"({cold_s:.1f} s)")
    return lines


def cost_lines(cost):
    if len(cost.project_s) != len(cost.bare_s):
        raise UtcapError(f"bench: {len(cost.project_s)} project times against {len(cost.bare_s)} bare times, "
                         "which are not pairs")
    ratios = [ratio(project, bare, f"pair {number + 1} of the cost over bare ngspice")
              for number, (project, bare) in enumerate(zip(cost.project_s, cost.bare_s))]
    return [
        f"bench_cost_over_bare = {median(ratios, 'the cost over bare ngspice'):.4f}",
        f"bench_project_seconds_a_transient = {median(cost.project_s, 'the project side'):.4f}",
        f"bench_bare_seconds_a_transient = {median(cost.bare_s, 'the bare side'):.4f}",
        f"note: cost over bare: {cost.cell} at {cost.corner}, charge method at the nominal slew, "
        f"{cost.transients} runs in {cost.sessions} session{'s' if cost.sessions != 1 else ''}, 1 worker, median "
        f"of {len(ratios)} alternated pairs "
        "(project first). The project side counts deck building, the worker pool and the measurement of every "
        "record, the bare side only ngspice -b on the same decks",
    ]


# ----------------------------------------------------------------------------
# Cost over bare ngspice
# ----------------------------------------------------------------------------

def charge_jobs(corner, entry):
    """Charge sessions of one cell at the nominal slew, cut and named as the
    characteriser's first level."""
    make = charge_maker(corner)
    key = f"{entry['cell'].name}.charge"
    jobs = []
    for number, part in enumerate(session_parts(list(plan_cell(entry["cell"]).runs))):
        job = make(entry, part, 0, f"{key}.l0.s{number}", 1)
        job["task"] = key
        jobs.append(job)
    return jobs


def check_records(results):
    for result in results:
        for record in result["records"]:
            if not record["ok"]:
                raise UtcapError(f"bench: a run of session {result['name']} failed on the project side: "
                                 f"{'; '.join(record['faults'])} (log {record['log']})")


def project_seconds(corner, entry, folder):
    """Seconds from the first deck built to the last record measured, and
    the jobs that ran."""
    started = time.monotonic()
    jobs = charge_jobs(corner, entry)
    results = run_jobs(jobs, workers=1, runs_folder=folder, cache=None)
    elapsed = time.monotonic() - started
    check_records(results)
    return elapsed, jobs


def bare_seconds(jobs, folder):
    """Seconds of ngspice -b on every session deck, one at a time."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise UtcapError("bench: ngspice is not on PATH")
    places = []
    for number, job in enumerate(jobs):
        place = Path(folder) / f"s{number}"
        shutil.rmtree(place, ignore_errors=True)
        (place / "home").mkdir(parents=True)
        (place / "session.sp").write_text(job["deck"])
        for name, text in job.get("files", {}).items():
            (place / name).write_text(text)
        (place / ".spiceinit").write_text(job["spiceinit"])
        places.append(place)

    started = time.monotonic()
    for job, place in zip(jobs, places):
        log = place / "session.log"
        environment = dict(os.environ, HOME=str(place / "home"), OMP_NUM_THREADS="1")
        with open(log, "w") as handle:
            status = subprocess.run([ngspice, "-b", "session.sp"], cwd=place, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment).returncode
        if status != 0:
            raise UtcapError(f"bench: bare ngspice of session {job['name']} exited with {status} (log {log})")
    elapsed = time.monotonic() - started

    # same run rules as the project, read after the clock stops
    for job, place in zip(jobs, places):
        log = place / "session.log"
        text = log.read_text(errors="replace")
        faults = failure_lines(text.splitlines())
        ended = [point["index"] for point in job["points"] if f"UTCAP point {point['index']} end" in text]
        if faults or len(ended) != len(job["points"]):
            what = "; ".join(faults) or f"{len(ended)} of {len(job['points'])} runs ended"
            raise UtcapError(f"bench: bare ngspice of session {job['name']} failed: {what} (log {log})")
    return elapsed


def cost_over_bare(root, cell=COST_CELL, corner=COST_CORNER, pairs=COST_PAIRS, kit_name=None):
    """Alternated pairs of the project and bare ngspice on one cell's charge
    sessions, each in seconds a transient."""
    build = Build(root)
    folder = build.root / "cost"
    shutil.rmtree(folder, ignore_errors=True)
    catalogue = load_catalogue()
    kit = open_kit(kit_name or catalogue.kit)
    record = build.corner(kit, _corner(corner))
    entry = kit_stage(kit, catalogue, [cell], record, build)[cell]
    cost = None
    for number in range(pairs):
        print(f"bench: cost pair {number + 1} of {pairs}, {cell} at {corner}", file=sys.stderr, flush=True)
        project, jobs = project_seconds(record, entry, folder / f"project{number}")
        bare = bare_seconds(jobs, folder / f"bare{number}")
        transients = sum(len(job["points"]) for job in jobs)
        if cost is None:
            cost = Cost(cell, corner, len(jobs), transients)
        cost.project_s.append(project / transients)
        cost.bare_s.append(bare / transients)
    if cost is None:
        raise UtcapError(f"bench: the cost over bare ngspice needs at least one pair, not {pairs}")
    return cost


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(build_root="build", workers=None, corners=None, surrogate_only=False):
    """Every step of a CI run at each corner into its own build tree, the
    characterisation again on a warm cache, the surrogate step of the CI
    pins, the faults and the cost over bare ngspice; prints the figures of
    each. surrogate_only runs the surrogate step alone."""
    chosen = [_corner(corner) for corner in corners or CORNERS]
    corners = [corner for corner in CORNERS if corner in chosen]
    root = Path(build_root) / "bench"
    root.mkdir(parents=True, exist_ok=True)
    catalogue = load_catalogue()
    common = ["--build", str(root)] + (["--jobs", str(workers)] if workers else [])
    cache = Build(root).cache()

    if surrogate_only:
        shutil.rmtree(cache, ignore_errors=True)
        step, found = surrogate_pass(root, common)
        lines = surrogate_lines(step, found) + _surrogate_notes(workers)
        lines.append("note: only the surrogate step benched, so no corner, fault or cost figure is printed")
        print("\n".join(lines))
        return 0

    cost = cost_over_bare(root)

    # cold pass
    shutil.rmtree(cache, ignore_errors=True)
    passes = [corner_pass(root, common, corner, catalogue) for corner in corners]

    # warm pass
    warm = []
    for run in passes:
        step, counts = _characterise(root, common, run.corner, "_warm")
        if counts != (run.cells, run.runs):
            raise UtcapError(f"bench: the warm pass at {run.corner} wrote {counts[0]} cells of {counts[1]} runs a "
                             f"method, the cold pass {run.cells} of {run.runs}")
        warm.append(step)

    # The surrogate step and the faults run on an empty cache, so their
    # figures count simulations and not hits on the sessions above.
    shutil.rmtree(cache, ignore_errors=True)
    surrogate_step, surrogate_cost = surrogate_pass(root, common)
    faults = []
    if FAULT_CORNER in corners:
        shutil.rmtree(cache, ignore_errors=True)
        faults = fault_runs(root, common)

    lines = []
    for run in passes:
        lines += corner_lines(run)
    lines += surrogate_lines(surrogate_step, surrogate_cost)
    if faults:
        lines += fault_lines(faults)
    if faults and corners == list(CORNERS):
        total = (sum(step.core_s for run in passes for step in run.steps) + sum(step.core_s for step in faults)
                 + surrogate_step.core_s)
        lines.append(f"core_minutes_ci_run = {total / 60:.2f}")
    lines += warm_lines([run.steps[0] for run in passes], warm)
    lines += cost_lines(cost)

    lines.append(f"note: workers {workers or 'one a core'}; signoff's own simulations are not counted here")
    for corner in corners:
        lines.append(f"note: corner {corner}: utcap characterise --ci on {len(catalogue.ci_cells(corner))} cells, "
                     f"then every proof command on {Build(root).lib(corner)}")
    if corners != list(CORNERS):
        lines.append(f"note: only {', '.join(corners)} benched, so core_minutes_ci_run is not printed")
    if FAULT_CORNER not in corners:
        lines.append(f"note: the faults run on the {FAULT_CORNER} library, which was not built, so they were not run")
    for name, words in STEPS:
        lines.append(f"note: {name}: {words}")
    lines += _surrogate_notes(workers)
    lines.append("note: warm over cold: the characterise commands again in the same build tree, whose cache holds "
                 "every session of the first pass, which started from an empty cache")
    if faults:
        for name, cell, pin, build_step in FAULTS:
            lines.append(f"note: fault {name}: {'utcap ' + build_step + ' and ' if build_step else ''}utcap verify "
                         f"of {cell} pin {pin} on the unpatched tree and an empty cache; signoff runs the verify "
                         "command once on a clean copy and once on the fault copy")
    print("\n".join(lines))
    return 0
