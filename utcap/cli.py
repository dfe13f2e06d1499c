# ============================================================================
# cli.py   the utcap command
# ============================================================================

import argparse
import os
import shutil
import sys

from . import UtcapError


def _calibrate(arguments):
    from .flow import Build, calibrate

    # its own run folders, because two signoff runs can calibrate at once;
    # they are removed once the decks have passed
    build = Build(arguments.build)
    command = f"calibrate-{os.getpid()}"
    checked = calibrate(build, arguments.jobs, command)
    if all(figure.passed for figure in checked):
        shutil.rmtree(build.runs(command), ignore_errors=True)
    for figure in checked:
        print(f"{figure.name} = {figure.value:.4f}")
    failed = [figure for figure in checked if not figure.passed]
    for figure in failed:
        print(f"calibration: {figure.name} is {figure.error_pct:.3f} % from {figure.exact:.4f}", file=sys.stderr)
    return 1 if failed else 0


def _characterise(arguments):
    from .catalogue import load_catalogue
    from .flow import characterise

    cells = arguments.cell
    if arguments.ci:
        if cells:
            raise UtcapError("characterise takes --cell or --ci, not both")
        cells = load_catalogue().ci_cells(arguments.corner)
    written, failures = characterise(arguments.corner, cells, arguments.build, arguments.jobs,
                                     kit_name=arguments.kit)
    for line in failures:
        print(f"utcap: {line}", file=sys.stderr)
    return 1 if failures else 0


def _compare_kit(arguments):
    import statistics

    from .catalogue import load_catalogue
    from .compare import (KIT_MEDIAN_LIMIT_PCT, compare_kit, comparison_rows, group_errors, leave_out, missed_cells,
                          missed_folder, write_groups)
    from .flow import Build
    from .kit import open_kit

    build = Build(arguments.build)
    corner = build.corner(open_kit(arguments.kit), arguments.corner)
    catalogue = load_catalogue()
    families = {name: cell.family for name, cell in catalogue.cells.items()}
    library = build.lib(corner)
    rows, median = compare_kit(corner, library, build.reports(corner), families)

    # cells that an earlier run left out of this library count again
    earlier = sorted(missed_folder(library).glob("*.lib"))
    every = rows + (comparison_rows(corner, earlier, families) if earlier else [])
    missed = missed_cells(every, KIT_MEDIAN_LIMIT_PCT)
    newly = [group for group in missed if group.name in {row[0] for row in rows}]
    lines = [f"# cells left out at {corner.name} by utcap compare-kit, each with its own median error against the "
             f"kit above {KIT_MEDIAN_LIMIT_PCT:g} %",
             f"before any cell is left out: {len(every)} values of {len({row[0] for row in every})} cells, median "
             f"{statistics.median(row[5] for row in every):.3f} %"]
    print(f"note: {lines[1]}")
    for group in missed:
        moved = leave_out(library, group.name) if (library / f"{group.name}.lib").is_file() else \
            missed_folder(library) / f"{group.name}.lib"
        line = (f"{group.name} is left out of the library ({moved}): its median error against the kit is "
                f"{group.median:.2f} %, above {KIT_MEDIAN_LIMIT_PCT:g} %, worst {group.worst:.2f} % at {group.worst_at}")
        lines.append(line)
        print(f"note: {line}")
    if not missed:
        lines.append("none")
    (build.reports(corner) / "kit_missed.txt").write_text("\n".join(lines) + "\n")
    if newly and not any(library.glob("*.lib")):
        raise UtcapError(f"every written cell at corner {corner.name} is left out, so the corner has no library; "
                         f"{build.reports(corner) / 'kit_missed.txt'} gives each cell's median error")
    if newly:
        rows, median = compare_kit(corner, library, build.reports(corner), families)

    def kind_and_flavour(row):
        cell = catalogue.cell(row[0])
        return cell.kind, cell.flavour

    kinds = list(dict.fromkeys(cell.kind for cell in catalogue.cells.values()))
    groups = sorted(group_errors(rows, kind_and_flavour),
                    key=lambda group: (kinds.index(group.name[0]), ("R", "L", "SL").index(group.name[1])))
    write_groups(groups, build.reports(corner) / "kit_groups.csv", corner.name, library)
    for group in groups:
        kind, flavour = group.name
        print(f"note: {kind} {flavour}: {group.count} values, median {group.median:.2f} %, "
              f"worst {group.worst:.2f} % at {group.worst_at}")
    for label, key in (("kind", lambda row: catalogue.cell(row[0]).kind),
                       ("flavour", lambda row: catalogue.cell(row[0]).flavour)):
        for group in group_errors(rows, key):
            print(f"note: {label} {group.name}: {group.count} values, median {group.median:.2f} %, "
                  f"worst {group.worst:.2f} % at {group.worst_at}")
    print(f"kit_cells_missed = {len(missed)}")
    print(f"capacitance_median_error_pct = {median:.3f}")
    return 0


def _plan(arguments):
    from .catalogue import load_catalogue
    from .states import plan_cell, sequence_text

    catalogue = load_catalogue()
    for name in arguments.cell or catalogue.characterised:
        plan = plan_cell(catalogue.cell(name))
        print(f"{name}: {len(plan.runs)} runs, {len(plan.measures)} measured edges, {len(plan.dropped)} dropped")
        for run in plan.runs:
            for measure in run.measures:
                print(f"  {run.pin} {measure.edge} {measure.history} {measure.label}: "
                      f"{sequence_text(run.steps, measure.step)}")
        for item in plan.dropped:
            print(f"  dropped {item.pin} {item.edge} {item.history or 'both'} {item.label}: {item.reason}")
    return 0


def _kit_check(arguments):
    from .catalogue import compare_with_kit, load_catalogue
    from .flow import Build
    from .kit import kit_cell, open_kit

    catalogue = load_catalogue()
    corner = Build(arguments.build).corner(open_kit(arguments.kit), arguments.corner)
    for name, cell in catalogue.cells.items():
        group, source = kit_cell(corner, name, cell.family)
        compare_with_kit(cell, group, source)
        print(f"{name}: agrees with {source.name}")
    return 0


def _pending(arguments):
    from .pending import gate_rows, read_pending, spec_names

    rows = read_pending(arguments.pending)
    print(f"{arguments.pending}: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key:<48} {reason}")
    bad = gate_rows(rows, arguments.name, spec_names(arguments.config))
    for key, why in bad:
        print(f"utcap: pending row {key} is not allowed: {why}", file=sys.stderr)
    return 1 if bad else 0


def _proof_setup(arguments):
    from .catalogue import load_catalogue
    from .flow import Build
    from .kit import open_kit
    from .spice import default_workers, run_jobs, stderr_progress
    from .timing import ProofContext

    build = Build(arguments.build)
    kit = open_kit(arguments.kit)
    corner = build.corner(kit, arguments.corner)
    workers = arguments.jobs or default_workers()
    context = ProofContext(kit, load_catalogue(), corner, build)

    def runner(jobs):
        return run_jobs(jobs, workers=workers, runs_folder=build.runs(arguments.command, corner),
                        progress=stderr_progress)

    return build, corner, context, runner, stderr_progress


def _driver(arguments):
    from .driver import DRIVER, PATH_CASES, all_proof_points, check_points, within
    from .liberty import read_ranges, read_tables
    from .report import driver_report

    build, corner, context, runner, progress = _proof_setup(arguments)
    header = context.entry(DRIVER)["header"]
    library = build.lib(corner)
    driver_lib = library / f"{DRIVER}.lib"
    tables = read_tables(driver_lib, DRIVER)
    scale = 1e-15 / header.capacitance_farad
    ranges = {}
    for path in sorted(library.glob("*.lib")):
        for cell, pins in read_ranges(path).items():
            ranges[cell] = {pin: {edge: tuple(value * scale for value in pair) for edge, pair in edges.items()}
                            for pin, edges in pins.items()}
    if DRIVER not in ranges:
        raise UtcapError(f"{driver_lib} gives no range of {DRIVER} pin A")
    for cell, _ in PATH_CASES:
        if cell not in ranges:
            print(f"note: the path case {cell} has no written library, so its points are not checked")
    points, records = all_proof_points(ranges, header, context.models, context.driver_netlist, context.osdi, runner)
    rows = check_points(tables, points, records, header.time_second)
    driver_report(rows, build.reports(corner) / "driver_check.txt", f"utcap driver from {driver_lib}")
    found = rows[-1]
    print(f"driver_table_points = {len(points)}")
    print(f"driver_table_worst_ratio = {found['ratio']:.4f}")
    print(f"note: worst at {found['point'].why}, {found['group']} {found['table']:.4f} against ngspice "
          f"{found['spice']:.4f}")
    if not within(found["ratio"]):
        print(f"utcap: the driver table misses its bound at {found['point'].why}", file=sys.stderr)
        return 1
    return 0


def _prove_dcalc(arguments):
    from .driver import within
    from .timing import dcalc_report, prove_dcalc

    build, corner, context, runner, progress = _proof_setup(arguments)
    rows = prove_dcalc(context, runner, progress)
    found = dcalc_report(rows, build.reports(corner) / "dcalc.txt")
    print(f"driver_delay_rows = {len(rows)}")
    print(f"driver_delay_worst_ratio = {found.ratio:.4f}")
    print(f"note: worst at {found.cell} {found.pin} {found.edge} {found.analysis}, OpenSTA {found.sta:.4f} against "
          f"ngspice {found.spice:.4f} (table part {found.table_part:.4f}, pin part {found.pin_part:.4f})")
    if not within(found.ratio):
        print(f"utcap: the driver delay into {found.cell} {found.pin} misses its bound", file=sys.stderr)
        return 1
    return 0


def _prove_path(arguments):
    from .timing import path_report, path_within, prove_path

    build, corner, context, runner, progress = _proof_setup(arguments)
    rows = prove_path(context, runner, progress)
    found, kit = path_report(rows, build.reports(corner) / "path.txt")
    for row in rows:
        print(f"note: {row.case} {row.edge} {row.analysis}: OpenSTA {row.sta:.4f}, ngspice {row.spice:.4f}, "
              f"error {row.error_pct:.3f} %, kit Liberty {row.kit_error_pct:.3f} %")
    print(f"timed_path_worst_error_pct = {found.error_pct:.4f}")
    print(f"kit_path_worst_error_pct = {kit.kit_error_pct:.4f}")
    if not path_within(found.error_pct):
        print(f"utcap: the timed path into {found.case} misses its bound", file=sys.stderr)
        return 1
    return 0


def _map(arguments):
    from .catalogue import load_catalogue
    from .flow import Build
    from .kit import open_kit
    from .mapping import figures, map_corner, notes, within

    build = Build(arguments.build)
    corner = build.corner(open_kit(arguments.kit), arguments.corner)
    records = map_corner(build.lib(corner), build.root / "map" / corner.name, load_catalogue())
    unmapped, missing = figures(records)
    lines = [f"note: {line}" for line in notes(records)]
    lines += [f"mapping_unmapped_storage = {unmapped}", f"mapping_kinds_missing = {missing}"]
    print("\n".join(lines))
    report = build.reports(corner) / "map.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# utcap map of tests/cases/registers.v on {build.lib(corner)}\n" + "\n".join(lines) + "\n")
    if not within(unmapped):
        print(f"utcap: {unmapped} storage elements are left as Yosys cells", file=sys.stderr)
    if not within(missing):
        print(f"utcap: {missing} written kinds that Yosys can use are not in the mapped netlist", file=sys.stderr)
    return 0 if within(unmapped) and within(missing) else 1


def _write(arguments):
    from .flow import write_again

    written = write_again(arguments.corner, arguments.cell, arguments.build, arguments.kit)
    print(f"written_again = {len(written)}")
    return 0


def _verify(arguments):
    from .catalogue import load_catalogue
    from .flow import Build
    from .kit import open_kit
    from .spice import stderr_progress
    from .verify import worst, write_report
    from .verify import verify as run_verify

    build = Build(arguments.build)
    kit = open_kit(arguments.kit)
    corner = build.corner(kit, arguments.corner)
    catalogue = load_catalogue()
    items, derived = run_verify(kit, catalogue, build, corner, arguments.cell, arguments.jobs, stderr_progress,
                                arguments.pin)
    every = [item for cell_items in items.values() for item in cell_items]
    failed = [item for item in every if not item.passed]
    write_report(items, derived, build.reports(corner) / "verify.txt", build.lib(corner))
    for item in failed:
        print(item.line())
    kinds = {}
    for name, cell_items in items.items():
        kinds.setdefault(catalogue.cell(name).kind, []).extend(cell_items)
    for kind, kind_items in kinds.items():
        found = worst(kind_items)
        print(f"note: {kind}: worst value ratio {found.ratio:.4f} at {found.cell}/{found.pin} {found.edge}, "
              f"{found.text}")
    found = worst(every)
    print(f"direct_runs_cells = {len(items)}")
    print(f"direct_runs_items = {len(every)}")
    print(f"direct_runs_failed = {len(failed)}")
    print(f"direct_runs_worst_ratio = {found.ratio:.4f}")
    print(f"note: worst at {found.cell}/{found.pin} {found.edge}: {found.text}")
    if failed:
        print(f"utcap: {len(failed)} items of the direct runs fail", file=sys.stderr)
        return 1
    return 0


def _history_study(arguments):
    from .catalogue import load_catalogue
    from .history import study

    build, corner, context, runner, progress = _proof_setup(arguments)
    lines = study(context.kit, load_catalogue(), corner, build, runner, progress)
    path = build.reports(corner) / "history.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    for line in lines:
        if " = " in line:
            print(line)
    print(f"note: {path} gates nothing")
    return 0


def _window_study(arguments):
    from .catalogue import load_catalogue
    from .window import study

    build, corner, context, runner, progress = _proof_setup(arguments)
    lines = study(context.kit, load_catalogue(), corner, build, runner)
    path = build.reports(corner) / "window.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    for line in lines:
        if " = " in line:
            print(line)
    print(f"note: {path} gates nothing")
    return 0


def _surrogate(arguments):
    from .surrogate_flow import surrogate
    from .surrogate_report import write_reports

    if arguments.report:
        from .spice import stderr_progress
        from .surrogate_report import found_again

        found = found_again(arguments.build, stderr_progress)
        write_reports(found, arguments.build, "utcap surrogate --report")
        return 0
    found = surrogate(ci=not arguments.all, build_root=arguments.build, workers=arguments.jobs,
                      study_only=arguments.study_only, laws_from=arguments.laws, study_path=arguments.study,
                      kit_name=arguments.kit, corners_status=arguments.corners_status)
    if arguments.study_only:
        return 0
    write_reports(found, arguments.build, f"utcap surrogate {'--all' if arguments.all else '--ci'}")
    for key, reason in sorted(found["left_out"].items()):
        print(f"utcap: {key[0]}/{key[1]} is left out of the surrogate: {reason}", file=sys.stderr)
    return 1 if found["left_out"] else 0


def _heldout(arguments):
    from .surrogate_report import bench

    return bench(arguments.build, arguments.cell, arguments.pin, arguments.pending)


def _predict(arguments):
    from .points import Point, check_point
    from .surrogate import predict, read_coefficients

    path = os.path.join(arguments.coefficients, f"{arguments.cell}.toml")
    if not os.path.isfile(path):
        raise UtcapError(f"no coefficient file of cell {arguments.cell} in {arguments.coefficients}")
    cell, left_out, models = read_coefficients(path)
    if cell != arguments.cell:
        raise UtcapError(f"{path} holds cell {cell}, not {arguments.cell}")
    if arguments.pin in left_out:
        raise UtcapError(f"{cell}/{arguments.pin} is left out of the surrogate: {left_out[arguments.pin]}")
    if arguments.pin not in models:
        raise UtcapError(f"{path} has no pin {arguments.pin} (pins: {', '.join(sorted(models)) or 'none'})")
    point = check_point(Point(arguments.process.lower(), arguments.vdd, arguments.temperature, arguments.slew),
                        f"{cell}/{arguments.pin}")
    drawn, judged, ratio = served(path, models[arguments.pin])
    for name, value in predict(models[arguments.pin], point).items():
        print(f"{name} = {value:.5f}")
    print(f"extrapolated = {'yes' if point.extrapolated else 'no'}")
    print(f"heldout_points = {drawn}")
    print(f"heldout_judged = {judged}")
    print(f"heldout_worst_ratio = {ratio:.4f}")
    return 0


def served(path, model):
    """Held-out points drawn and judged and the worst ratio of a pin, or a
    stop naming its pending row where it was judged short or missed."""
    from .surrogate_report import RATIO_ROUNDING, UNFINISHED_KEY, pending_key

    name = f"{model.cell}/{model.pin}"
    row = f"it stands on signoff/pending as {pending_key(model.cell, model.pin)}"
    found = model.judgement
    if found is None:
        raise UtcapError(f"{name} in {path} carries no held-out judgement, so it is not served; {row}")
    drawn, judged = sum(found["drawn"].values()), sum(found["judged"].values())
    if judged < drawn:
        kinds = ", ".join(f"{kind} {found['judged'][kind]} of {found['drawn'][kind]}" for kind in found["drawn"])
        raise UtcapError(f"{name} in {path} was judged at {judged} of {drawn} held-out points drawn ({kinds}), "
                         f"so it is not served; {row}, or under {UNFINISHED_KEY} while the held-out "
                         f"points of make lib are unfinished")
    if found["worst_ratio"] > 1.0 + RATIO_ROUNDING:
        raise UtcapError(f"{name} in {path} misses its bound: worst held-out ratio {found['worst_ratio']:.4f} at "
                         f"{found['worst_at']} {found['worst_quantity']}, so it is not served; {row}")
    return drawn, judged, found["worst_ratio"]


def _bench(arguments):
    from .bench import bench

    return bench(arguments.build, arguments.jobs, arguments.corner, arguments.surrogate_only)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utcap", description="Input pin capacitance of ASAP7 sequential cells")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: the core count)")
    parser.add_argument("--kit", default="asap7", help="process kit (default asap7)")
    commands = parser.add_subparsers(dest="command", required=True)

    commands.add_parser("calibrate", help="run the calibration decks and print their figures")
    characterise = commands.add_parser("characterise", help="measure and write Liberty for one corner")
    characterise.add_argument("--corner", default="tt")
    characterise.add_argument("--cell", action="append", help="a cell to characterise (repeatable)")
    characterise.add_argument("--ci", action="store_true", help="the cells that CI characterises at the corner")
    compare = commands.add_parser("compare-kit", help="median error of the written values against the kit")
    compare.add_argument("--corner", default="tt")
    plan = commands.add_parser("plan", help="print the states, runs and dropped combinations")
    plan.add_argument("--cell", action="append")
    check = commands.add_parser("kit-check", help="compare every catalogue entry with the kit Liberty")
    check.add_argument("--corner", default="tt")
    benchmark = commands.add_parser("bench", help="core minutes and wall time of a CI run at every corner, warm "
                                    "over cold and cost over bare ngspice")
    benchmark.add_argument("--corner", action="append", help="a corner to bench (repeatable; default all three)")
    benchmark.add_argument("--surrogate-only", action="store_true", help="the surrogate step of the CI pins alone")
    for name, words in (
        ("driver", "the driver table against ngspice at every proof point"),
        ("prove-dcalc", "OpenSTA driver delay into every written pin against ngspice"),
        ("prove-path", "OpenSTA timed path into four clock pins against ngspice"),
        ("history-study", "spread of sampled states over other entry sequences, and the rshunt study"),
        ("window-study", "charge in the slew window against the whole edge on one clock pin"),
    ):
        proof = commands.add_parser(name, help=words)
        proof.add_argument("--corner", default="tt")
    write = commands.add_parser("write", help="write Liberty again from build/results, with no simulation")
    write.add_argument("--corner", default="tt")
    write.add_argument("--cell", action="append", help="a cell to write again (repeatable; default every "
                       "characterised cell but the reference driver)")
    check_runs = commands.add_parser("verify", help="every written value against fresh ngspice runs")
    check_runs.add_argument("--corner", default="tt")
    check_runs.add_argument("--cell", action="append", help="a written cell to verify (repeatable; default all)")
    check_runs.add_argument("--pin", action="append", help="an input pin of every named cell to verify (repeatable; "
                            "default all)")
    mapping = commands.add_parser("map", help="Yosys mapping of a register design onto the written cells")
    mapping.add_argument("--corner", default="tt")
    fit = commands.add_parser("surrogate", help="slew study, anchors, fits and held-out runs of release 2")
    scope = fit.add_mutually_exclusive_group()
    scope.add_argument("--ci", action="store_true", help="the pins of cells/surrogate.toml (default)")
    scope.add_argument("--all", action="store_true", help="every input pin of every characterised cell")
    fit.add_argument("--study-only", action="store_true", help="run and write the slew study only")
    fit.add_argument("--report", action="store_true", help="write the reports again from build/surrogate, with no "
                     "simulation")
    fit.add_argument("--laws", default=None, help="folder of coefficient files whose flavour laws are held "
                     "(default: the laws are fitted over the pins of the run)")
    fit.add_argument("--study", default=None, help="with --all, the slew study of an earlier run, which is then not "
                     "run again")
    fit.add_argument("--corners-status", default=None, help="with --all, a file that the characterisation of the kit "
                     "corners writes its exit status to when it ends; the kit judgement waits for it")
    held = commands.add_parser("heldout", help="the surrogate's written pins against their held-out points")
    held.add_argument("--cell", default=None)
    held.add_argument("--pin", default=None)
    held.add_argument("--pending", default="signoff/pending")
    guess = commands.add_parser("predict", help="a pin's capacitance at a point from the committed coefficients")
    guess.add_argument("--cell", required=True)
    guess.add_argument("--pin", required=True)
    guess.add_argument("--process", required=True)
    guess.add_argument("--vdd", type=float, required=True, help="supply in V")
    guess.add_argument("--temperature", type=float, required=True, help="temperature in C")
    guess.add_argument("--slew", type=float, required=True, help="input slew in ps")
    guess.add_argument("--coefficients", default="lib/surrogate", help="folder of coefficient files")
    pending = commands.add_parser("pending", help="print the pending list and refuse accuracy gates on it")
    pending.add_argument("--pending", default="signoff/pending")
    pending.add_argument("--config", default="signoff/utcap.toml")
    pending.add_argument("--name", default="utcap")

    arguments = parser.parse_args(argv)
    handler = {
        "calibrate": _calibrate,
        "characterise": _characterise,
        "compare-kit": _compare_kit,
        "plan": _plan,
        "kit-check": _kit_check,
        "bench": _bench,
        "driver": _driver,
        "prove-dcalc": _prove_dcalc,
        "prove-path": _prove_path,
        "map": _map,
        "write": _write,
        "verify": _verify,
        "pending": _pending,
        "history-study": _history_study,
        "window-study": _window_study,
        "surrogate": _surrogate,
        "heldout": _heldout,
        "predict": _predict,
    }[arguments.command]
    try:
        return handler(arguments)
    except UtcapError as error:
        print(f"utcap: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("utcap: interrupted", file=sys.stderr)
        return 130
