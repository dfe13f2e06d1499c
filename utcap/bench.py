# ============================================================================
# bench.py   core minutes of a whole TT run, step by step
# ============================================================================

import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import UtcapError
from .catalogue import load_catalogue
from .states import plan_cell

# steps of a whole run, in the order make test runs them
STEPS = (
    ("characterise", "both methods on every cell, the step study and the driver tables"),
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

_WRITTEN = re.compile(r"^corner \S+: (\d+) cells written, (\d+) cells failed, (\d+) runs a method", re.M)


@dataclass
class Step:
    name: str
    core_s: float
    wall_s: float


def _children_core():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_step(name, arguments, log):
    """Run one utcap command to its end; its core time counts every process
    under it, ngspice included, because each level waits for its children."""
    core, started = _children_core(), time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run([sys.executable, "-m", "utcap", *arguments], stdout=handle,
                                stderr=subprocess.STDOUT)
    step = Step(name, _children_core() - core, time.monotonic() - started)
    if result.returncode != 0:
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


def bench(build_root="build", workers=None, corner="tt"):
    """Run every step of a whole TT run into its own build tree and print
    the core minutes and wall time of each."""
    root = Path(build_root) / "bench"
    root.mkdir(parents=True, exist_ok=True)
    catalogue = load_catalogue()
    common = ["--build", str(root)] + (["--jobs", str(workers)] if workers else [])

    steps = []
    for name, _ in STEPS:
        arguments = common + [name, "--corner", corner]
        log = root / f"{name}.log"
        print(f"bench: utcap {name}", file=sys.stderr, flush=True)
        steps.append(run_step(name, arguments, log))
    cells, runs = written_counts((root / "characterise.log").read_text(), root / "characterise.log")
    faults = []
    for name, cell, pin, build_step in FAULTS:
        parts = []
        for command in ([build_step] if build_step else []) + ["verify"]:
            arguments = common + [command, "--corner", corner, "--cell", cell] + (["--pin", pin] if command == "verify"
                                                                                  else [])
            log = root / f"fault_{name}_{command}.log"
            print(f"bench: fault {name}: utcap {command} --cell {cell}", file=sys.stderr, flush=True)
            parts.append(run_step(command, arguments, log))
        faults.append(Step(name, sum(p.core_s for p in parts), sum(p.wall_s for p in parts)))
    edges = sum(len(plan_cell(catalogue.cell(name)).measures) for name in catalogue.characterised)

    total = sum(step.core_s for step in steps)
    print(f"bench_cells = {cells}")
    print(f"bench_runs_a_method = {runs}")
    print(f"bench_measured_edges = {edges}")
    for step in steps:
        key = step.name.replace("-", "_")
        print(f"bench_{key}_core_minutes = {step.core_s / 60:.2f}")
        print(f"bench_{key}_wall_seconds = {step.wall_s:.1f}")
    print(f"core_minutes_tt_run = {total / 60:.2f}")
    for step in faults:
        print(f"bench_fault_{step.name}_core_minutes = {step.core_s / 60:.2f}")
        print(f"bench_fault_{step.name}_wall_seconds = {step.wall_s:.1f}")
    print(f"core_minutes_faults = {sum(step.core_s for step in faults) / 60:.2f}")
    print(f"note: workers {workers or 'one a core'}; signoff's own simulations are not counted here")
    for name, words in STEPS:
        print(f"note: {name}: {words}")
    for name, cell, pin, build_step in FAULTS:
        print(f"note: fault {name}: {'utcap ' + build_step + ' and ' if build_step else ''}utcap verify of {cell} "
              f"pin {pin} on the unpatched tree; signoff runs the verify command once on a clean copy and once on "
              "the fault copy")
    return 0
