# ============================================================================
# bench.py   points per second and core minutes of both methods
# ============================================================================

import time

from . import UtcapError
from .catalogue import load_catalogue
from .charge import charge_job
from .driver import DRIVER, LOAD_AXIS, load_job
from .flow import Build, kit_stage
from .kit import open_kit
from .match import SWEEP_COUNT, match_job, sweep_values
from .spice import run_jobs, stderr_progress
from .states import plan_cell

# runs of the charge method in the budget's table, both edges apart
BUDGET_RUNS = 820


def _timed(jobs, workers, build):
    started = time.time()
    results = run_jobs(jobs, workers=workers, runs_folder=build.runs("bench"), progress=stderr_progress)
    wall = time.time() - started
    failed = [r for result in results for r in result["records"] if not r["ok"]]
    if failed:
        raise UtcapError(f"bench: {len(failed)} runs failed, so no figure is printed")
    return sum(result["cpu_s"] for result in results), wall


def bench(build_root="build", workers=None, corner="tt"):
    """Measure the charge runs, the driven runs with their sweep and the
    driver table of the default cells, one session a cell and method, and
    project the core minutes of a whole TT run from the seconds per run."""
    build = Build(build_root)
    catalogue = load_catalogue()
    kit = open_kit(catalogue.kit)
    cells = catalogue.characterised
    prepared = kit_stage(kit, catalogue, cells, corner, build)
    charge_jobs, match_jobs = [], []
    for name in cells:
        entry = prepared[name]
        plan = plan_cell(entry["cell"])
        charge_jobs.append(charge_job(entry["cell"], entry["ports"], plan.runs, entry["header"], kit.models(corner),
                                      entry["netlist"], kit.osdi(), name=f"{name}.bench.charge"))
        match_jobs.append(match_job(entry["cell"], entry["ports"], plan.runs, entry["header"], kit.models(corner),
                                    entry["netlist"], entry["driver"], kit.osdi(), name=f"{name}.bench.match",
                                    sweep=sweep_values(SWEEP_COUNT)))
    header = next(entry["header"] for entry in prepared.values() if entry["cell"].flavour == "R")
    table_job = load_job(header, kit.models(corner), prepared[cells[0]]["driver"], kit.osdi(), header.slew_index,
                         LOAD_AXIS, name="bench.driver")

    charge_core, charge_wall = _timed(charge_jobs, workers, build)
    match_core, match_wall = _timed(match_jobs, workers, build)
    table_core, _ = _timed([table_job], workers, build)
    runs = sum(len(job["points"]) for job in charge_jobs)
    points = sum(len(plan_cell(prepared[name]["cell"]).measures) for name in cells)

    # every cell that the catalogue can plan, for the projection
    planned, skipped = 0, []
    for name, cell in catalogue.cells.items():
        try:
            planned += len(plan_cell(cell).runs)
        except UtcapError:
            skipped.append(name)

    # a whole run: charge at three slews, the driven runs with a sweep a cell
    per_charge = charge_core / runs
    per_match = match_core / runs
    library = planned * (3 * per_charge + per_match) + table_core
    print(f"bench_cells = {len(cells)}")
    print(f"bench_runs = {runs}")
    print(f"bench_points = {points}")
    print(f"bench_charge_core_seconds = {charge_core:.1f}")
    print(f"bench_charge_wall_seconds = {charge_wall:.1f}")
    print(f"bench_match_core_seconds = {match_core:.1f}")
    print(f"bench_match_wall_seconds = {match_wall:.1f}")
    print(f"bench_driver_table_core_seconds = {table_core:.1f}")
    print(f"points_per_second = {points / charge_core:.3f}")
    print(f"core_seconds_per_charge_run = {per_charge:.3f}")
    print(f"core_seconds_per_driven_run = {per_match:.3f}")
    print(f"runs_planned_library = {planned}")
    print(f"core_minutes_charge_library = {planned * per_charge / 60:.1f}")
    print(f"core_minutes_charge_budget_runs = {BUDGET_RUNS * per_charge / 60:.1f}")
    print(f"core_minutes_library_both_methods = {library / 60:.1f}")
    if skipped:
        print(f"note: not planned yet, so not in the projection: {', '.join(skipped)}")
    print(f"note: a whole run is the charge method at the nominal, fastest and pin slews, the driven runs with "
          f"their sweep, and the {DRIVER} table")
    return 0
