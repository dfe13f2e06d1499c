# ============================================================================
# surrogate_flow.py   slew study, anchors, fits and held-out runs
# ============================================================================

import csv
import json
import math
import shutil
import time
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.stats import qmc

from . import UtcapError, write_whole
from .catalogue import load_catalogue
from .heldout import KINDS, heldout_set, judge, load_fixed_cases, refused_points, same_point, worst
from .kit import open_kit
from .points import PROCESSES, SLEW_PS, TEMPERATURE_C, VDD_V, Point, Request, check_point, measure, \
    pin_values, point_from
from .spice import Meter, stderr_progress
from .states import EDGES, plan_cell
from .surrogate import FITTED, Anchor, PinModel, fit_flavour, fit_pin, flavour_laws, judgement_of, leave_one_out, \
    predict, write_coefficients

SETTINGS = Path(__file__).resolve().parent.parent / "cells" / "surrogate.toml"
STUDY_NAME = "slew_study.csv"

# seeds of the order of the inner corners a flavour deals to its pins and of
# the candidates of the later anchors
CORNER_SEED = 211
CANDIDATE_SEED = 8191
CANDIDATE_COUNT = 48

# Inner corners lie this share of each axis (slew on a log scale) inside the
# vertices, so that the fits see the corners of the space while every vertex
# stays held out. Each pin takes CORNER_STRIDE corners of its flavour's order
# in turn, and its fixed anchors use the first of them.
INNER_SHARE = 0.1
CORNER_STRIDE = 3

# a pin's failure text starts so when an anchor failed, before any fit
ANCHOR_FAILURE = "anchor "


@dataclass
class Settings:
    ci_pins: list
    study_slews: list
    first_anchors: list
    fixed_anchors: int
    most_anchors: int


def load_settings(path=SETTINGS):
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"surrogate settings {path} do not exist")
    try:
        data = tomllib.loads(path.read_text())
        pins = [tuple(text.split("/")) for text in data["ci_pins"]]
        settings = Settings(pins, [float(s) for s in data["study_slews"]],
                            [point_from(entry, f"{path} first_anchors") for entry in data["first_anchors"]],
                            int(data["fixed_anchors"]), int(data["most_anchors"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise UtcapError(f"surrogate settings {path} cannot be read: {error}") from None
    if any(len(pin) != 2 for pin in pins):
        raise UtcapError(f"{path}: every ci_pins entry must read CELL/PIN")
    if not 1 <= settings.fixed_anchors <= settings.most_anchors <= 6:
        raise UtcapError(f"{path}: fixed_anchors and most_anchors must satisfy 1 <= fixed <= most <= 6")
    if not 1 <= len(settings.first_anchors) <= settings.fixed_anchors:
        raise UtcapError(f"{path}: first_anchors must hold 1 to fixed_anchors ({settings.fixed_anchors}) points")
    return settings


def surrogate_pins(catalogue, settings, ci, cases=None):
    """(cell, pin) of every pin that the run fits: in CI the pins of the
    settings and every pin that holds a fixed case."""
    if ci:
        cases = load_fixed_cases() if cases is None else cases
        pins = list(dict.fromkeys(list(settings.ci_pins) + [(case.cell, case.pin) for case in cases]))
        for cell, pin in pins:
            if pin not in catalogue.cell(cell).inputs:
                raise UtcapError(f"surrogate pin {cell}/{pin}: {cell} has no input {pin}")
        return pins
    return [(name, pin) for name in catalogue.characterised for pin in catalogue.cell(name).inputs]


def _latin(cell, pin, count, seed):
    """Points of one pin by its own Latin hypercube."""
    stream = numpy.random.default_rng([seed, zlib.crc32(f"{cell}/{pin}".encode())])
    found = []
    for slew, vdd, temperature, process in qmc.LatinHypercube(d=4, rng=stream).random(count):
        low, high = math.log(SLEW_PS[0]), math.log(SLEW_PS[1])
        found.append(Point(
            PROCESSES[min(int(process * len(PROCESSES)), len(PROCESSES) - 1)],
            round(float(VDD_V[0] + vdd * (VDD_V[1] - VDD_V[0])), 3),
            round(float(TEMPERATURE_C[0] + temperature * (TEMPERATURE_C[1] - TEMPERATURE_C[0])), 1),
            round(float(math.exp(low + slew * (high - low))), 1),
        ))
    return found


def inner_corners(share=INNER_SHARE):
    """The 24 corners of the space drawn in by share of each axis."""
    ratio = (SLEW_PS[1] / SLEW_PS[0]) ** share
    slews = (round(SLEW_PS[0] * ratio, 1), round(SLEW_PS[1] / ratio, 1))
    supplies = (round(VDD_V[0] + share * (VDD_V[1] - VDD_V[0]), 3), round(VDD_V[1] - share * (VDD_V[1] - VDD_V[0]), 3))
    low, high = TEMPERATURE_C
    temperatures = (round(low + share * (high - low), 1), round(high - share * (high - low), 1))
    return [Point(process, vdd, temperature, slew)
            for process in PROCESSES for vdd in supplies for temperature in temperatures for slew in slews]


def dealt_corners(cell, pin, catalogue):
    """The inner corners that a pin takes: its flavour orders the corners
    once by seed and deals CORNER_STRIDE of them to each of its input pins
    in catalogue order, so the flavour's pins together reach every corner."""
    flavour = catalogue.cell(cell).flavour
    pins = [(name, name_pin) for name in catalogue.characterised if catalogue.cell(name).flavour == flavour
            for name_pin in catalogue.cell(name).inputs]
    if (cell, pin) not in pins:
        raise UtcapError(f"{cell}/{pin} is not an input pin of a characterised cell of flavour {flavour}")
    corners = inner_corners()
    order = numpy.random.default_rng([CORNER_SEED, zlib.crc32(flavour.encode())]).permutation(len(corners))
    start = CORNER_STRIDE * pins.index((cell, pin))
    return [corners[int(order[(start + step) % len(corners)])] for step in range(CORNER_STRIDE)]


def fixed_points(cell, pin, settings, catalogue=None):
    """The first anchors of the settings, then the pin's dealt inner corners."""
    count = settings.fixed_anchors - len(settings.first_anchors)
    if count > CORNER_STRIDE:
        raise UtcapError(f"{count} fixed anchors after the first ones, but a pin is dealt {CORNER_STRIDE} inner corners")
    catalogue = catalogue or load_catalogue()
    return list(settings.first_anchors) + (dealt_corners(cell, pin, catalogue)[:count] if count else [])


def candidate_points(cell, pin, cases=None):
    """Where a further anchor may go: the pin's own candidates and the inner
    corners, none of them a point held out from its fits."""
    held = refused_points(cell, pin, cases)
    return [point for point in _latin(cell, pin, CANDIDATE_COUNT, CANDIDATE_SEED) + inner_corners()
            if not any(same_point(point, other) for other in held)]


# ----------------------------------------------------------------------------
# Context of a run
# ----------------------------------------------------------------------------

@dataclass
class Context:
    catalogue: object
    prepared: dict
    plans: dict
    corners: dict
    build: object
    workers: int
    progress: object
    command: str
    cache: object = None
    meter: object = None


def open_context(cells, build, workers, progress, command, cache=None, kit_name=None, meter=None):
    from .flow import kit_stage

    catalogue = load_catalogue()
    kit = open_kit(kit_name or catalogue.kit)
    corners = {process: build.corner(kit, process) for process in PROCESSES}
    prepared = kit_stage(kit, catalogue, cells, corners["tt"], build)
    plans = {name: plan_cell(prepared[name]["cell"]) for name in cells}
    return Context(catalogue, prepared, plans, corners, build, workers, progress, command, cache, meter)


# ----------------------------------------------------------------------------
# Slew study
# ----------------------------------------------------------------------------

STUDY_COLUMNS = ("cell", "pin", "edge", "slew_ps", "charge_state", "charge_history", "charge_ff", "upper_state",
                 "upper_history", "upper_ff", "lower_state", "lower_history", "lower_ff")


def _extreme(records, pin, edge, largest):
    found = [record for record in records if record["pin"] == pin and record["edge"] == edge]
    if not found:
        raise UtcapError(f"pin {pin}: no {edge} value")
    pick = found[0]
    for record in found[1:]:
        if (record["capacitance_f"] > pick["capacitance_f"]) if largest else \
                (record["capacitance_f"] < pick["capacitance_f"]):
            pick = record
    return pick


def slew_study(pins, context, slews):
    """Every reachable state of each pin in both histories at TT and each
    slew, by both methods; one row a pin, edge and slew with the states of
    the largest charge value and of the largest and least matched value."""
    by_cell = {}
    for cell, pin in pins:
        by_cell.setdefault(cell, []).append(pin)
    tt = context.corners["tt"]
    requests = [Request(cell, tuple(cell_pins), Point("tt", tt.vdd, tt.temperature, slew))
                for cell, cell_pins in by_cell.items() for slew in slews]
    context.progress(f"slew study: {len(pins)} pins at {len(slews)} slews, {len(requests)} cell points")
    found = measure(requests, context.prepared, context.plans, context.corners, context.build, context.workers,
                    context.progress, context.command, context.cache, context.meter)
    rows = []
    for request in requests:
        result = found[request.key]
        if "failure" in result:
            raise UtcapError(f"slew study of {request.cell} at {request.point.slew:g} ps failed: "
                             f"{result['failure']}")
        for pin in request.pins:
            for edge in EDGES:
                charge = _extreme(result["charge"], pin, edge, True)
                upper = _extreme(result["matched"], pin, edge, True)
                lower = _extreme(result["matched"], pin, edge, False)
                rows.append({
                    "cell": request.cell, "pin": pin, "edge": edge, "slew_ps": request.point.slew,
                    "charge_state": charge["label"], "charge_history": charge["history"],
                    "charge_ff": charge["capacitance_f"] * 1e15,
                    "upper_state": upper["label"], "upper_history": upper["history"],
                    "upper_ff": upper["capacitance_f"] * 1e15,
                    "lower_state": lower["label"], "lower_history": lower["history"],
                    "lower_ff": lower["capacitance_f"] * 1e15,
                })
    return rows


def write_study(rows, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {generator}\n")
        writer = csv.DictWriter(stream, STUDY_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


# ----------------------------------------------------------------------------
# Anchors
# ----------------------------------------------------------------------------

def run_anchors(wanted, context):
    """Values of every (cell, pin, point) in wanted, each measured as a
    held-out point is, and the transients that each took."""
    requests = [Request(cell, (pin,), point) for cell, pin, point in wanted]
    found = measure(requests, context.prepared, context.plans, context.corners, context.build, context.workers,
                    context.progress, context.command, context.cache, context.meter)
    results, transients = {}, {}
    for request in requests:
        key = (request.cell, request.pins[0], request.point.name)
        result = found[request.key]
        transients[key] = result["transients"]
        if "failure" in result:
            results[key] = {"failure": result["failure"]}
            continue
        try:
            results[key] = {"values": pin_values(request.pins[0], result["charge"], result["matched"])}
        except UtcapError as error:
            results[key] = {"failure": str(error)}
    return results, transients


# ----------------------------------------------------------------------------
# Fit and adaptive anchors
# ----------------------------------------------------------------------------

def _fit_task(task):
    pins, quantity = task
    return fit_flavour(pins, quantity)


def fit_models(anchors, flavours, laws=None):
    """PinModel of every pin from its anchors. Without laws, each flavour's
    law of each quantity is fitted over all of its pins; with laws (by
    flavour), only each pin's own coefficients are fitted. The fits run one
    after another: each already spreads its linear algebra over the cores,
    and side by side in processes they ran fifty times slower."""
    models = {}
    by_flavour = {}
    for key in anchors:
        by_flavour.setdefault(flavours[key], []).append(key)
    pooled = {}
    if laws is None:
        tasks = [(flavour, quantity) for flavour in by_flavour for quantity in FITTED]
        inputs = [({key: anchors[key] for key in by_flavour[flavour]}, quantity) for flavour, quantity in tasks]
        pooled = dict(zip(tasks, map(_fit_task, inputs)))
    for flavour, keys in by_flavour.items():
        found_laws, found_fits = {}, {key: {} for key in keys}
        for quantity in FITTED:
            if laws is None:
                law, fits = pooled[(flavour, quantity)]
            else:
                law = laws[flavour][quantity]
                fits = {key: fit_pin(law, key[0], key[1], anchors[key], quantity) for key in keys}
            found_laws[quantity] = law
            for key in keys:
                found_fits[key][quantity] = fits[key]
        for key in keys:
            models[key] = PinModel(key[0], key[1], found_laws, found_fits[key], [a.point for a in anchors[key]])
    return models


def next_anchor(model, anchors, candidates):
    """The candidate where the fits that each leave one anchor out spread
    most, over every quantity, in units of the error bound."""
    taken = [anchor.point for anchor in anchors]
    free = [point for point in candidates if not any(same_point(point, other) for other in taken)]
    if not free:
        raise UtcapError(f"{model.cell}/{model.pin}: no candidate point is left for a further anchor")
    spread = numpy.zeros(len(free))
    for quantity in FITTED:
        found = leave_one_out(model.laws[quantity], model.cell, model.pin, anchors, quantity, free)
        spread = numpy.maximum(spread, found)
    return free[int(numpy.argmax(spread))], float(spread.max())


# ----------------------------------------------------------------------------
# Kit corners
# ----------------------------------------------------------------------------

def kit_corner_values(build, corner, cell, pin):
    """The six values of a pin in the measured library of a kit corner, from
    the characterisation's own records, or None where the cell is not
    written there."""
    from .flow import matched_records, sweep_points

    if not (build.lib(corner) / f"{cell}.lib").is_file():
        return None
    path = build.results(corner) / f"{cell}.json"
    if not path.is_file():
        raise UtcapError(f"{cell} is written at {corner.name} but {path} does not exist")
    try:
        kept = json.loads(path.read_text())
        matched = matched_records(cell, kept["match"], sweep_points(kept["match"]))
        return pin_values(pin, kept["charge"], matched)
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise UtcapError(f"{path} cannot be read as the results of {cell}: {error}") from None


def kit_entries(build, corners, pins, flavours):
    """Measured values of the pins at every kit corner whose library holds
    their cell, keyed CELL/PIN."""
    kit = {}
    for key in pins:
        for process in PROCESSES:
            values = kit_corner_values(build, corners[process], *key)
            if values is not None:
                kit.setdefault(f"{key[0]}/{key[1]}", []).append(
                    {"corner": process, "point": kit_point(corners[process], flavours[key]).as_dict(),
                     "values": values})
    return kit


def kit_point(corner, flavour):
    header = corner.header(flavour)
    return check_point(Point(corner.process.lower(), corner.vdd, corner.temperature, header.nominal_slew),
                       f"kit corner {corner.name}")


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def surrogate(ci=True, build_root="build", workers=None, progress=stderr_progress, study_only=False, laws_from=None,
              study_path=None, kit_name=None, settings_path=SETTINGS, corners_status=None):
    """Study, anchors, fits, held-out runs and the written coefficients of the
    pins of the run. Returns the summary of every pin."""
    from .cache import Cache
    from .flow import Build
    from .spice import default_workers

    started = time.time()
    if study_path is not None and not study_only:
        if ci:
            raise UtcapError("the surrogate of the CI pins reads no slew study, so --study goes with --all only")
        if not Path(study_path).is_file():
            raise UtcapError(f"slew study {study_path} does not exist")
    build = Build(build_root)
    settings = load_settings(settings_path)
    catalogue = load_catalogue()
    pins = surrogate_pins(catalogue, settings, ci)
    cells = list(dict.fromkeys(cell for cell, _ in pins))
    workers = workers or default_workers()
    folder = build.root / "surrogate"
    reports = build.reports("surrogate")
    reports.mkdir(parents=True, exist_ok=True)
    meter = Meter()
    context = open_context(cells, build, workers, progress, build.runs("surrogate").name, Cache(build.cache()),
                           kit_name, meter)
    flavours = {(cell, pin): context.prepared[cell]["cell"].flavour for cell, pin in pins}

    # The slew study records the worst and least states of every pin at TT
    # over slew. It feeds no fit, so CI leaves it out and make lib runs it
    # unless study_path names the study of an earlier run.
    if study_only or not ci and study_path is None:
        study_path = Path(study_path) if study_path else reports / STUDY_NAME
        meter.enter("study")
        rows = slew_study(pins, context, settings.study_slews)
        write_study(rows, study_path, f"utcap surrogate{' --ci' if ci else ''}: slew study at TT, every reachable "
                                      f"state in both histories by both methods")
        if study_only:
            return {}

    laws = None
    if laws_from is not None:
        paths = sorted(Path(laws_from).glob("*.toml"))
        laws = {flavour: flavour_laws(paths, flavour) for flavour in set(flavours.values())}

    # fixed anchors
    meter.enter("anchors")
    anchors = {key: [] for key in pins}
    failures = {}
    transients = {key: 0 for key in pins}
    wanted = [(cell, pin, point) for cell, pin in pins for point in fixed_points(cell, pin, settings, catalogue)]
    progress(f"anchors: {len(wanted)} fixed anchors of {len(pins)} pins")
    results, counts = run_anchors(wanted, context)
    _take(results, counts, wanted, anchors, failures, transients)
    spreads = {key: [] for key in pins}

    # further anchors where the leave-one-out fits spread most
    for number in range(settings.fixed_anchors, settings.most_anchors):
        live = {key: found for key, found in anchors.items() if key not in failures}
        models = fit_models(live, flavours, laws)
        wanted = []
        for key, model in models.items():
            point, spread = next_anchor(model, live[key], candidate_points(*key))
            spreads[key].append(spread)
            wanted.append((key[0], key[1], point))
        progress(f"anchors: anchor {number + 1} of {len(wanted)} pins, where the leave-one-out fits spread most")
        results, counts = run_anchors(wanted, context)
        _take(results, counts, wanted, anchors, failures, transients)
    live = {key: found for key, found in anchors.items() if key not in failures}
    meter.enter("fit")
    models = fit_models(live, flavours, laws)
    scope = "ci" if ci else "all"
    cases = load_fixed_cases()
    held_sets = {key: heldout_set(*key, scope, cases) for key in live}
    generator = f"utcap surrogate {'--ci' if ci else '--all'}"

    # The fitted coefficients are written before the held-out runs, each pin
    # judged at none of its points, so a run stopped in its longest phase
    # still leaves the laws and a file that predict refuses.
    for key, model in models.items():
        model.judgement = pin_judgement(held_sets[key], [], None)
    _write_cells(folder, cells, models, failures, context, generator)
    progress(f"surrogate: coefficients of {len(models)} pins written to {folder / 'lib'}, judged at no held-out "
             f"point yet")

    # held-out points of three kinds: every reachable state, both histories,
    # both methods
    requests, kinds = [], []
    for (cell, pin), held in held_sets.items():
        for entry in held:
            requests.append(Request(cell, (pin,), entry.point))
            kinds.append(entry)
    counts = {kind: sum(1 for entry in kinds if entry.kind == kind) for kind in KINDS}
    progress(f"held-out points: {len(requests)} pin points ({', '.join(f'{n} {k}' for k, n in counts.items())}), "
             f"every reachable state by both methods")
    meter.enter("heldout")
    found = measure(requests, context.prepared, context.plans, context.corners, build, workers, progress,
                    build.runs("heldout").name, context.cache, meter)
    meter.leave()
    heldout = {}
    for request, drawn in zip(requests, kinds):
        key = (request.cell, request.pins[0])
        result = found[request.key]
        entry = {"point": request.point.as_dict(), "kind": drawn.kind}
        if drawn.source:
            entry["source"] = drawn.source
        if "failure" in result:
            entry["failure"] = result["failure"]
            failures.setdefault(key, f"held-out {drawn.kind} point {request.point.name} failed: {result['failure']}")
        else:
            entry["values"] = pin_values(request.pins[0], result["charge"], result["matched"])
            entry["runs"] = len(result["charge"]) + len(result["matched"])
            entry["transients"] = result["transients"]
        heldout.setdefault(f"{key[0]}/{key[1]}", []).append(entry)

    # measured libraries of the kit corners; beside a characterisation (CI)
    # they are read by the bench alone, once the corners are written
    if not ci and corners_status is not None:
        wait_for_corners(corners_status, progress)
    kit = {} if ci else kit_entries(build, context.corners, list(live), flavours)

    # judged as the bench judges, then written
    measured = {"heldout": heldout, "kit": kit,
                "anchors": {f"{cell}/{pin}": [{"point": a.point.as_dict(), "values": a.values} for a in found]
                            for (cell, pin), found in anchors.items()},
                "failures": {f"{cell}/{pin}": text for (cell, pin), text in failures.items()},
                "transients": {f"{cell}/{pin}": count for (cell, pin), count in transients.items()},
                "spreads": {f"{cell}/{pin}": values for (cell, pin), values in spreads.items()},
                "laws": "fitted over the pins of this run" if laws is None else f"read from {laws_from}",
                "study": str(study_path) if study_path else None, "scope": "ci" if ci else "all", "cost": meter.as_dict()}
    folder.mkdir(parents=True, exist_ok=True)
    write_whole(folder / "measured.json", json.dumps(measured, indent=1) + "\n")
    summary = judge_models(models, measured)
    left_out = {key: text for key, text in failures.items()}
    for key, model in models.items():
        model.judgement = pin_judgement(held_sets[key], heldout.get(f"{key[0]}/{key[1]}", []), summary.get(key))
        found = model.judgement
        if sum(found["judged"].values()) < sum(found["drawn"].values()):
            left_out.setdefault(key, f"judged at {sum(found['judged'].values())} of {sum(found['drawn'].values())} "
                                     f"held-out points drawn")
        elif found["worst_ratio"] > 1.0 + 1e-9:
            left_out[key] = (f"measured miss: worst ratio {found['worst_ratio']:.3f} at {found['worst_at']} "
                             f"{found['worst_quantity']}")
        elif summary[key]["worst"]["ratio"] > 1.0 + 1e-9:
            row = summary[key]["worst"]
            left_out[key] = f"measured miss: worst ratio {row['ratio']:.3f} at {row['where']} {row['quantity']}"
    _write_cells(folder, cells, models, left_out, context, generator)
    progress(f"surrogate: {len(models) - len([k for k in left_out if k in models])} of {len(pins)} pins written, "
             f"{len(left_out)} left out, {time.time() - started:.0f} s on {workers} workers")
    return {"summary": summary, "left_out": left_out, "measured": measured, "pins": pins}


def wait_for_corners(path, progress, poll_s=20.0):
    """Wait for the exit status that make lib writes once the kit corners
    are characterised beside the surrogate."""
    path = Path(path)
    if not path.exists():
        progress(f"surrogate: waiting for the characterisation of the kit corners ({path})")
    while not path.exists():
        time.sleep(poll_s)
    text = path.read_text().strip()
    if text != "0":
        raise UtcapError(f"the characterisation of the kit corners stopped ({path} holds {text or 'nothing'}), so "
                         f"no pin can be judged against the kit corners; the held-out runs are in the result cache")
    progress("surrogate: kit corners characterised")


def _write_cells(folder, cells, models, left_out, context, generator):
    """One coefficient file a cell under folder/lib, replaced whole."""
    fresh = folder / "lib.new"
    shutil.rmtree(fresh, ignore_errors=True)
    for cell in cells:
        written = {key[1]: model for key, model in models.items() if key[0] == cell and key not in left_out}
        gone = {key[1]: text.replace('"', "'") for key, text in left_out.items() if key[0] == cell}
        write_coefficients(fresh, cell, context.prepared[cell]["cell"].flavour, written, gone, generator)
    shutil.rmtree(folder / "lib", ignore_errors=True)
    fresh.rename(folder / "lib")


def _take(results, counts, wanted, anchors, failures, transients):
    for cell, pin, point in wanted:
        result = results[(cell, pin, point.name)]
        transients[(cell, pin)] += counts[(cell, pin, point.name)]
        if "failure" in result:
            failures.setdefault((cell, pin), f"{ANCHOR_FAILURE}{point.name} failed: {result['failure']}")
        else:
            anchors[(cell, pin)].append(Anchor(cell, pin, point, result["values"]))


def pin_judgement(held, entries, summary_entry):
    """Drawn and judged held-out points of a pin by kind, with the worst
    held-out row."""
    drawn = {kind: sum(1 for entry in held if entry.kind == kind) for kind in KINDS}
    judged = {kind: sum(1 for entry in entries if entry.get("kind") == kind and "values" in entry) for kind in KINDS}
    rows = [row for row in summary_entry["rows"] if row["kind"] == "held-out"] if summary_entry else []
    return judgement_of(drawn, judged, rows)


def judge_models(models, measured, miller=True):
    """Rows of every held-out point and kit corner of every modelled pin,
    with the worst of each pin."""
    summary = {}
    for key, model in models.items():
        name = f"{key[0]}/{key[1]}"
        rows = []
        for entry in measured["heldout"].get(name, []):
            if "values" not in entry:
                continue
            point = point_from(entry["point"])
            drawn = entry.get("kind", "latin")
            rows += [dict(row, kind="held-out", drawn_as=drawn, point=point)
                     for row in judge(predict(model, point, miller), entry["values"],
                                      f"{name} at {drawn} {point.name}")]
        for entry in measured["kit"].get(name, []):
            point = point_from(entry["point"])
            rows += [dict(row, kind=f"kit {entry['corner']}", point=point)
                     for row in judge(predict(model, point, miller), entry["values"],
                                      f"{name} at the kit corner {entry['corner']}")]
        if rows:
            summary[key] = {"rows": rows, "worst": worst(rows),
                            "heldout_worst": worst([r for r in rows if r["kind"] == "held-out"])
                            if any(r["kind"] == "held-out" for r in rows) else None}
    return summary

