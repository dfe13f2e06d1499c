# ============================================================================
# bench.py   points per second and core minutes of the charge runs
# ============================================================================

import time

from . import UtcapError
from .catalogue import load_catalogue
from .charge import charge_job
from .flow import Build, kit_stage
from .kit import open_kit
from .spice import run_jobs, stderr_progress
from .states import plan_cell

# runs of the charge method in the budget's table, both edges apart
BUDGET_RUNS = 820


def bench(build_root="build", workers=None, corner="tt"):
    """Measure the charge runs of the default cells, one session a cell, and
    project the core minutes of a whole TT run from the seconds per run."""
    build = Build(build_root)
    catalogue = load_catalogue()
    kit = open_kit(catalogue.kit)
    cells = catalogue.characterised
    prepared = kit_stage(kit, catalogue, cells, corner, build)
    jobs = []
    for name in cells:
        entry = prepared[name]
        plan = plan_cell(entry["cell"])
        jobs.append(charge_job(entry["cell"], entry["ports"], plan.runs, entry["header"], kit.models(corner),
                               entry["netlist"], kit.osdi(), name=f"{name}.bench"))
    started = time.time()
    results = run_jobs(jobs, workers=workers, runs_folder=build.runs(), progress=stderr_progress)
    wall = time.time() - started

    failed = [r for result in results for r in result["records"] if not r["ok"]]
    if failed:
        raise UtcapError(f"bench: {len(failed)} runs failed, so no figure is printed")
    core = sum(result["cpu_s"] for result in results)
    runs = sum(len(job["points"]) for job in jobs)
    points = sum(len(result["records"]) for result in results)

    # every cell that the catalogue can plan, for the projection
    planned, skipped = 0, []
    for name, cell in catalogue.cells.items():
        try:
            planned += len(plan_cell(cell).runs)
        except UtcapError:
            skipped.append(name)

    print(f"bench_cells = {len(cells)}")
    print(f"bench_runs = {runs}")
    print(f"bench_points = {points}")
    print(f"bench_core_seconds = {core:.1f}")
    print(f"bench_wall_seconds = {wall:.1f}")
    print(f"points_per_second = {points / core:.3f}")
    print(f"core_minutes_bench_cells = {core / 60:.2f}")
    print(f"core_seconds_per_run = {core / runs:.3f}")
    print(f"runs_planned_library = {planned}")
    print(f"core_minutes_charge_library = {planned * core / runs / 60:.1f}")
    print(f"core_minutes_charge_budget_runs = {BUDGET_RUNS * core / runs / 60:.1f}")
    if skipped:
        print(f"note: not planned yet, so not in the projection: {', '.join(skipped)}")
    return 0
