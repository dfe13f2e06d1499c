# ============================================================================
# flow.py   kit, plan, simulate and write stages of a characterisation
# ============================================================================

import json
import shutil
import time
from dataclasses import asdict
from pathlib import Path

from . import UtcapError
from .calibration import figures as calibration_figures
from .calibration import jobs as calibration_jobs
from .catalogue import compare_with_kit, load_catalogue
from .charge import charge_job
from .kit import cell_area, check_corner, kit_cell, open_kit, prepare_netlist, read_header, subcircuit_ports
from .liberty import cell_text
from .report import cell_report, resolution_report
from .spice import LADDER, run_jobs, stderr_progress
from .states import plan_cell

# the pin of the step study, the first characterised cell's clock
STUDY_PIN = "CLK"


class Build:
    """Folders of one build tree."""

    def __init__(self, root="build"):
        self.root = Path(root)

    def netlists(self):
        return self.root / "netlists"

    def plan(self, corner):
        return self.root / "plan" / corner

    def results(self, corner):
        return self.root / "results" / corner

    def lib(self, corner):
        return self.root / "lib" / corner

    def reports(self, corner):
        return self.root / "reports" / corner

    def runs(self):
        return self.root / "runs"


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def calibrate(build, workers=None):
    results = run_jobs(calibration_jobs(), workers=workers, runs_folder=build.runs())
    return calibration_figures(results)


# ----------------------------------------------------------------------------
# Kit stage
# ----------------------------------------------------------------------------

def kit_stage(kit, catalogue, cells, corner, build):
    """Netlists, header records and areas; stops on a catalogue mismatch."""
    prepared = {}
    headers = {}
    for name in cells:
        cell = catalogue.cell(name)
        group, source = kit_cell(kit, name, corner)
        compare_with_kit(cell, group, source)
        if cell.flavour not in headers:
            headers[cell.flavour] = read_header(kit, cell.flavour, corner)
        prepared[name] = {
            "cell": cell,
            "header": headers[cell.flavour],
            "netlist": prepare_netlist(kit, name, build.netlists()).resolve(),
            "ports": subcircuit_ports(kit, name),
            "area": cell_area(kit, name),
        }
    return prepared


# ----------------------------------------------------------------------------
# Simulate
# ----------------------------------------------------------------------------

def simulate(kit, prepared, plans, corner, build, workers, progress=stderr_progress, refine=1, tag=""):
    """Records of every run, after the retry ladder; failures stay as records."""
    pending = {name: list(enumerate(plans[name].runs)) for name in plans}
    records = {name: [] for name in plans}
    queue = {0: pending}
    sessions = 0
    for level in range(len(LADDER)):
        waiting = queue.pop(level, {})
        if level and waiting:
            progress(f"retry ladder level {level}: {sum(len(runs) for runs in waiting.values())} runs again")
        while waiting:
            jobs = []
            # one session a cell, which loads the models and netlist once
            for name, runs in waiting.items():
                entry = prepared[name]
                job = charge_job(
                    entry["cell"], entry["ports"], [run for _, run in runs], entry["header"],
                    kit.models(corner), entry["netlist"], kit.osdi(), level=level,
                    name=f"{name}{tag}.l{level}.s{sessions}", refine=refine,
                )
                sessions += 1
                for point, (index, _) in zip(job["points"], runs):
                    point["run"] = index
                jobs.append(job)
            results = run_jobs(jobs, workers=workers, runs_folder=build.runs(), progress=progress)

            # lost runs go again at this level; each pass moves at least one failed run on
            waiting = {}
            for job, result in zip(jobs, results):
                runs = dict(enumerate(plans[job["cell"]].runs))
                for record in result["records"]:
                    if record["ok"]:
                        records[job["cell"]].append(record)
                        continue
                    item = (record["point"]["run"], runs[record["point"]["run"]])
                    if record.get("lost"):
                        waiting.setdefault(job["cell"], []).append(item)
                    elif level + 1 < len(LADDER):
                        queue.setdefault(level + 1, {}).setdefault(job["cell"], []).append(item)
                    else:
                        records[job["cell"]].append(record)
            if waiting:
                progress(f"level {level}: {sum(len(runs) for runs in waiting.values())} runs of failed sessions again")
    return records


def run_failure(record):
    point = record["point"]
    states = "; ".join(f"{m['edge']} {m['label']}" for m in point["measures"])
    return (
        f"{point['cell']} pin {point['pin']} ({states}) failed at every level of the retry ladder: "
        f"{'; '.join(record['faults'])} (deck {record['deck']}, log {record['log']})"
    )


# ----------------------------------------------------------------------------
# Worst states
# ----------------------------------------------------------------------------

def worst_values(records):
    """Largest value over the states for every pin and edge, with its state."""
    worst = {}
    for record in records:
        key = (record["pin"], record["edge"])
        if key not in worst or record["capacitance_f"] > worst[key]["capacitance_f"]:
            worst[key] = record
    return worst


def _check_complete(plan, records):
    expected = {(m.pin, m.edge, m.label) for m in plan.measures}
    found = {(r["pin"], r["edge"], r["label"]) for r in records}
    missing = expected - found
    if missing:
        raise UtcapError(f"{plan.cell}: no value for {sorted(missing)}")


# ----------------------------------------------------------------------------
# Characterise
# ----------------------------------------------------------------------------

def characterise(corner="tt", cells=None, build_root="build", workers=None, progress=stderr_progress,
                 catalogue_path=None, kit_name=None):
    """The whole flow for one corner; returns (written cells, failures)."""
    started = time.time()
    build = Build(build_root)
    corner = check_corner(corner)
    catalogue = load_catalogue(catalogue_path) if catalogue_path else load_catalogue()
    kit = open_kit(kit_name or catalogue.kit)
    cells = list(cells or catalogue.characterised)
    for name in cells:
        catalogue.cell(name)
    from .spice import default_workers

    workers = workers or default_workers()
    shutil.rmtree(build.runs() / "failed", ignore_errors=True)

    progress(f"calibration: {len(calibration_jobs())} decks")
    checked = calibrate(build, workers)
    reports = build.reports(corner)
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "calibration.txt").write_text(
        "".join(f"{f.name} = {f.value:.4f} (exact {f.exact:.4f}, error {f.error_pct:.3f} %)\n" for f in checked)
    )
    failed = [f for f in checked if not f.passed]
    if failed:
        raise UtcapError(
            "calibration failed, so no Liberty is written: "
            + ", ".join(f"{f.name} = {f.value:.4f} against {f.exact:.4f}" for f in failed)
        )

    progress(f"kit stage: {len(cells)} cells at {corner}")
    prepared = kit_stage(kit, catalogue, cells, corner, build)

    plans = {}
    for name in cells:
        plans[name] = plan_cell(prepared[name]["cell"])
        folder = build.plan(corner)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.json").write_text(json.dumps(
            {
                "cell": name,
                "runs": [asdict(run) for run in plans[name].runs],
                "dropped": [asdict(item) | {"label": item.label} for item in plans[name].dropped],
            },
            indent=1,
        ))
    count = sum(len(plan.runs) for plan in plans.values())
    progress(f"plan: {count} runs, {sum(len(p.measures) for p in plans.values())} measured edges")

    records = simulate(kit, prepared, plans, corner, build, workers, progress)

    # results, one file a cell
    results = build.results(corner)
    results.mkdir(parents=True, exist_ok=True)
    for name, cell_records in records.items():
        (results / f"{name}.json").write_text(json.dumps(cell_records, indent=1, default=str))

    # step study on one pin
    study, study_note = None, ""
    first = cells[0]
    if STUDY_PIN not in prepared[first]["cell"].inputs:
        study_note = f"step study not run: {first} has no pin {STUDY_PIN}"
    elif not all(record["ok"] for record in records[first]):
        study_note = f"step study not run: the runs of {first} failed"
    else:
        study_plan = {first: type(plans[first])(first, [r for r in plans[first].runs if r.pin == STUDY_PIN], [])}
        refined = simulate(kit, prepared, study_plan, corner, build, workers, progress, refine=2, tag=".study")
        study = resolution_report(first, STUDY_PIN, records[first], refined[first], reports / "resolution.txt")

    # write the passing cells into a new folder, then swap it in
    fresh = build.lib(corner).with_name(f"{corner}.new")
    shutil.rmtree(fresh, ignore_errors=True)
    fresh.mkdir(parents=True)
    written, failures = [], []
    for name in cells:
        cell_records = records[name]
        bad = [record for record in cell_records if not record["ok"]]
        try:
            if bad:
                raise UtcapError("; ".join(run_failure(record) for record in bad))
            _check_complete(plans[name], cell_records)
        except UtcapError as error:
            failures.append(f"{name} is left out: {error}")
            (reports / f"{name}.txt").unlink(missing_ok=True)
            continue
        entry = prepared[name]
        header = entry["header"]
        worst = worst_values(cell_records)
        unit = header.capacitance_farad
        values = {}
        for (pin, edge), record in worst.items():
            values.setdefault(pin, {})[edge] = record["capacitance_f"] / unit
        notes = [
            f"corner {corner}: {header.operating_conditions}, header from {Path(header.source).name}",
            f"charge method at the nominal slew of {header.nominal_slew:g} (middle of the delay template's index_1), "
            f"largest value over every reachable state",
        ]
        (fresh / f"{name}.lib").write_text(
            cell_text(entry["cell"], header, entry["area"], values, f"utcap_{name}_{corner}", notes)
        )
        cell_report(entry["cell"], corner, header, plans[name], cell_records, worst, reports / f"{name}.txt")
        written.append(name)

    target = build.lib(corner)
    previous = target.with_name(f"{corner}.previous")
    if target.exists():
        shutil.rmtree(previous, ignore_errors=True)
        target.rename(previous)
    fresh.rename(target)

    summary = [
        f"corner {corner}: {len(written)} cells written, {len(failures)} runs or cells failed, "
        f"{count} runs in {time.time() - started:.0f} s on {workers} workers",
    ]
    if study_note:
        summary.append(study_note)
        (reports / "resolution.txt").unlink(missing_ok=True)
    if study is not None:
        summary.append(f"numerical resolution = {study:.5f} fF ({first} {STUDY_PIN}, every step control halved)")
    summary += [f"failed: {line}" for line in failures]
    (reports / "summary.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        progress(line)
    return written, failures
