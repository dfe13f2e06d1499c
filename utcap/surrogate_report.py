# ============================================================================
# surrogate_report.py   held-out bench, surrogate report and histograms
# ============================================================================

import json
import math
import sys
from pathlib import Path

from . import UtcapError, write_whole
from .catalogue import load_catalogue
from .heldout import KINDS, LATIN_COUNTS, VERTEX_COUNTS, vertices, worst
from .points import EXTRAPOLATION_BELOW_C, PROCESSES, QUANTITIES, point_from
from .states import plan_cell
from .surrogate import read_coefficients
from .flow import Build
from .kit import open_kit
from .surrogate_flow import judge_models, kit_entries

# ratios within this of 1 are at the bound, not past it; a difference of two
# values in fF carries this much rounding
RATIO_ROUNDING = 1e-9

# bins of the histograms, in units of the error bound, and the bin past it
BIN_EDGES = tuple(step / 10 for step in range(11))
BIN_LABELS = tuple(f"{BIN_EDGES[k]:.1f}-{BIN_EDGES[k + 1]:.1f}" for k in range(10)) + ("> 1.0",)

# plots of every kind look alike, whatever matplotlibrc the user has
FIGURE_STYLE = {"font.size": 8, "font.family": "DejaVu Sans", "axes.grid": False, "figure.facecolor": "white",
                "axes.facecolor": "white", "savefig.facecolor": "white"}

# a full sweep: every slew of the kit's index_1 at three supplies, three
# temperatures and three processes
SWEEP_SUPPLIES = 3
SWEEP_TEMPERATURES = 3
SWEEP_PROCESSES = 3


def _read_measured(build_root):
    path = Path(build_root) / "surrogate" / "measured.json"
    if not path.is_file():
        raise UtcapError(f"{path} does not exist; run utcap surrogate first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise UtcapError(f"{path} cannot be read: {error}") from None


def _read_models(build_root):
    folder = Path(build_root) / "surrogate" / "lib"
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise UtcapError(f"{folder} holds no coefficient file; run utcap surrogate first")
    models, left_out = {}, {}
    for path in paths:
        cell, gone, found = read_coefficients(path)
        for pin, model in found.items():
            models[(cell, pin)] = model
        for pin, reason in gone.items():
            left_out[(cell, pin)] = reason
    return models, left_out


def _pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"pending list {path} does not exist")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def pending_key(cell, pin):
    return f"plan:surrogate:{cell}/{pin}"


# the pending row of written pins while make lib's held-out points are unfinished
UNFINISHED_KEY = "plan:surrogate:make_lib_heldout"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(build_root, cell=None, pin=None, pending="signoff/pending", corners=None):
    """heldout_worst_ratio and kit_corner_worst_ratio of the written pins,
    predicted from the written coefficient files; a pin over its bound
    fails by name, and a left-out pin must stand on the pending list."""
    measured = _read_measured(build_root)
    models, left_out = _read_models(build_root)
    if cell or pin:
        if not (cell and pin):
            raise UtcapError("heldout takes --cell and --pin together")
        if (cell, pin) in left_out:
            raise UtcapError(f"{cell}/{pin} is left out of the surrogate: {left_out[(cell, pin)]}")
        if (cell, pin) not in models:
            raise UtcapError(f"{cell}/{pin} is not a written pin of the surrogate")
        models = {(cell, pin): models[(cell, pin)]}
    # the measured libraries of the kit corners as they stand now
    catalogue = load_catalogue()
    build = Build(build_root)
    if corners is None:
        kit = open_kit(catalogue.kit)
        corners = {process: build.corner(kit, process) for process in PROCESSES}
    flavours = {key: catalogue.cell(key[0]).flavour for key in models}
    measured = dict(measured, kit=kit_entries(build, corners, list(models), flavours))
    if not models:
        raise UtcapError("the surrogate writes no pin, so nothing is judged; left out: " + "; ".join(
            f"{c}/{p} ({reason})" for (c, p), reason in sorted(left_out.items())))
    summary = judge_models(models, measured)
    missing = [key for key in models if key not in summary or summary[key]["heldout_worst"] is None]
    if missing:
        raise UtcapError("no held-out value of " + ", ".join(f"{c}/{p}" for c, p in missing))

    status = 0
    held = worst([entry["heldout_worst"] for entry in summary.values()])
    kit_rows = [row for entry in summary.values() for row in entry["rows"] if row["kind"] != "held-out"]
    for key, entry in sorted(summary.items()):
        found = entry["worst"]
        if found["ratio"] > 1.0 + RATIO_ROUNDING:
            status = 1
            print(f"fail {key[0]}/{key[1]} {found['kind']} {found['quantity']}: predicted {found['predicted']:.5f} "
                  f"fF against {found['measured']:.5f} fF, ratio {found['ratio']:.3f}")
    print(f"heldout_pins = {len(summary)}")
    print(f"heldout_points = {sum(1 for e in summary.values() for r in e['rows'] if r['kind'] == 'held-out') // 6}")
    for kind in KINDS:
        rows = [row for entry in summary.values() for row in entry["rows"] if row.get("drawn_as") == kind]
        if rows:
            found = worst(rows)
            print(f"note: {kind} held-out points: {len(rows) // 6}, worst ratio {found['ratio']:.4f} at "
                  f"{found['where']} {found['quantity']}")
    print(f"heldout_worst_ratio = {held['ratio']:.4f}")
    print(f"note: held-out worst at {held['where']} {held['quantity']}: predicted {held['predicted']:.5f} fF, "
          f"measured {held['measured']:.5f} fF")
    if kit_rows:
        found = worst(kit_rows)
        print(f"kit_corner_worst_ratio = {found['ratio']:.4f}")
        print(f"note: kit corner worst at {found['where']} {found['quantity']}")
    else:
        print("note: no written pin has a cell in a measured library of a kit corner")
    extrapolated = sorted({r["point"].name for e in summary.values() for r in e["rows"] if r["point"].extrapolated})
    for name in extrapolated:
        print(f"note: {name} lies below {EXTRAPOLATION_BELOW_C:g} C, a model extrapolation")

    # every left-out pin stands on the pending list
    if not (cell or pin):
        keys = _pending_keys(pending)
        for key, reason in sorted(left_out.items()):
            print(f"note: {key[0]}/{key[1]} is left out: {reason}")
            if pending_key(*key) not in keys:
                status = 1
                print(f"fail {key[0]}/{key[1]} is left out of the surrogate with no row {pending_key(*key)} in "
                      f"{pending}")
    if status:
        print("utcap: the surrogate misses its bound or leaves a pin out unlisted", file=sys.stderr)
    return status


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def histogram(ratios):
    """Counts of ratios in tenths of the bound up to it, then past it."""
    counts = [0] * len(BIN_LABELS)
    for ratio in ratios:
        if not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio < 0:
            raise UtcapError(f"the error ratio {ratio!r} is not a finite number of at least 0")
        if ratio > 1.0 + RATIO_ROUNDING:
            counts[-1] += 1
        else:
            counts[next((k for k in range(len(BIN_EDGES) - 2) if ratio < BIN_EDGES[k + 1]), len(BIN_EDGES) - 2)] += 1
    return counts


def kind_file(kind):
    return kind.replace(" ", "_") + ".png"


def write_histograms(ratios_by_kind, pins_by_kind, text_path, figures, generator):
    """Text histograms of every kind in one file and one PNG a kind."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figures = Path(figures)
    figures.mkdir(parents=True, exist_ok=True)
    for old in figures.glob("*.png"):
        old.unlink()
    width = max([len("kind")] + [len(kind) for kind in ratios_by_kind])
    lines = [f"# generated by {generator} (utcap/surrogate_report.py); do not edit",
             "# held-out error ratio, error / max(5 %, 0.03 fF), of every written quantity at every held-out point "
             "of every pin, per cell kind; the last bin is past the bound",
             f"# plots: {figures.name}/KIND.png",
             "",
             f"{'kind':<{width}}  {'pins':>4}  {'values':>6}  " + "  ".join(f"{label:>7}" for label in BIN_LABELS)]
    for kind, ratios in ratios_by_kind.items():
        counts = histogram(ratios)
        lines.append(f"{kind:<{width}}  {pins_by_kind[kind]:>4}  {len(ratios):>6}  "
                     + "  ".join(f"{count:>7}" for count in counts))

        # the bin past the bound stands one slot apart, in red
        places = list(range(len(counts) - 1)) + [len(counts)]
        with matplotlib.rc_context(FIGURE_STYLE):
            figure, axis = pyplot.subplots(figsize=(6.4, 3.2))
            axis.bar(places, counts, width=0.8, color=["tab:blue"] * (len(counts) - 1) + ["tab:red"],
                     edgecolor="black", linewidth=0.5)
            axis.set_xticks(places, BIN_LABELS, rotation=45)
            axis.set_xlabel("held-out error / max(5 %, 0.03 fF)")
            axis.set_ylabel("values")
            axis.set_title(f"{kind}: {len(ratios)} held-out values of {pins_by_kind[kind]} "
                           f"pin{'' if pins_by_kind[kind] == 1 else 's'}")
            figure.tight_layout()
            figure.savefig(figures / kind_file(kind), dpi=100,
                           metadata={"Software": None,
                                     "Description": f"generated by {generator} (utcap/surrogate_report.py)"})
            pyplot.close(figure)
    write_whole(Path(text_path), "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Run count
# ----------------------------------------------------------------------------

def point_runs(plan, pin):
    """ngspice transients of one pin at one point: every run of the pin by
    the charge method and through the driver, and the one capacitor sweep."""
    runs = sum(1 for run in plan.runs if run.pin == pin)
    if not runs:
        raise UtcapError(f"{plan.cell}: the plan has no run of pin {pin}")
    return 2 * runs + 1


def sweep_points(slews):
    return slews * SWEEP_SUPPLIES * SWEEP_TEMPERATURES * SWEEP_PROCESSES


def sweep_runs(plan, pin, slews):
    """ngspice transients of a full sweep of one pin."""
    return sweep_points(slews) * point_runs(plan, pin)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# refits of written pins from the run's anchors agree with their files to
# this, in fF; the fits spread their linear algebra over threads
REFIT_AGREEMENT_FF = 1e-6


def found_again(build_root, progress=lambda line: None):
    """What utcap surrogate returned, read back from build/surrogate, so the
    reports can be written again with no simulation. A left-out pin has no
    coefficients in its file, so every pin is fitted again from the run's
    anchors, and a written pin's refit must agree with its file."""
    from .surrogate import Anchor, flavour_laws, predict
    from .surrogate_flow import ANCHOR_FAILURE, fit_models

    measured = _read_measured(build_root)
    models, left_out = _read_models(build_root)
    left_out.update({tuple(key.split("/")): text for key, text in measured.get("failures", {}).items()})
    pins = [tuple(key.split("/")) for key in measured.get("anchors", {})]
    if not pins:
        raise UtcapError(f"{build_root}/surrogate/measured.json names no pin")

    # the fit of the run, again
    catalogue = load_catalogue()
    # the run fitted every pin whose anchors all passed; a held-out failure
    # came after the fit
    failed = {tuple(key.split("/")) for key, text in measured.get("failures", {}).items()
              if text.startswith(ANCHOR_FAILURE)}
    anchors = {(cell, pin): [Anchor(cell, pin, point_from(entry["point"]), entry["values"])
                             for entry in measured["anchors"][f"{cell}/{pin}"]]
               for cell, pin in pins if (cell, pin) not in failed}
    flavours = {key: catalogue.cell(key[0]).flavour for key in anchors}
    laws = None
    read_from = measured.get("laws", "")
    if read_from.startswith("read from "):
        paths = sorted(Path(read_from[len("read from "):]).glob("*.toml"))
        if not paths:
            raise UtcapError(f"the run read its laws from {read_from[len('read from '):]}, which holds no "
                             "coefficient file")
        laws = {flavour: flavour_laws(paths, flavour) for flavour in set(flavours.values())}
    progress(f"surrogate report: {len(anchors)} pins fitted again from the anchors of the run")
    refits = fit_models(anchors, flavours, laws)
    for key, model in models.items():
        if key not in refits:
            raise UtcapError(f"{key[0]}/{key[1]} has coefficients but no anchors in measured.json")
        for anchor in anchors[key]:
            written, again = predict(model, anchor.point), predict(refits[key], anchor.point)
            apart = max(abs(written[quantity] - again[quantity]) for quantity in written)
            if apart > REFIT_AGREEMENT_FF:
                raise UtcapError(f"{key[0]}/{key[1]}: the coefficients in {build_root}/surrogate/lib and a refit of "
                                 f"the run's anchors differ by {apart:.3g} fF at {anchor.point.name}; the files "
                                 "are not of this run")
    judged = {**refits, **models}
    return {"summary": judge_models(judged, measured), "left_out": left_out, "measured": measured, "pins": pins}


def _place(point):
    return (f"{point.process} {point.vdd:.3f} V {point.temperature:6.1f} C {point.slew:6.1f} ps"
            f"{' (extrapolated)' if point.extrapolated else ''}")


def _kind_order(catalogue, kinds):
    order = {}
    for cell in catalogue.cells.values():
        order.setdefault(cell.kind, len(order))
    return sorted(kinds, key=lambda kind: (order.get(kind, len(order)), kind))


def write_reports(found, build_root, generator="utcap surrogate"):
    """surrogate.txt, surrogate_histograms.txt and the plots of every kind,
    under build/reports/surrogate."""
    from .kit import open_kit

    build = Build(build_root)
    folder = build.reports("surrogate")
    folder.mkdir(parents=True, exist_ok=True)
    catalogue = load_catalogue()
    measured = found["measured"]
    summary = found["summary"]
    scope = measured.get("scope", "ci")
    kit = open_kit(catalogue.kit)
    corner = build.corner(kit, "tt")

    blocks, ratios_by_kind, pins_by_kind, groups = [], {}, {}, {}
    total_used, total_tally, total_sweep, total_held = 0, 0, 0, 0
    for cell, pin in found["pins"]:
        name = f"{cell}/{pin}"
        record = catalogue.cell(cell)
        plan = plan_cell(record)
        slews = len(corner.header(record.flavour).slew_index)
        per_point = point_runs(plan, pin)
        anchors = [point_from(anchor["point"]) for anchor in measured["anchors"].get(name, [])]
        used = len(anchors) * per_point
        tally = measured["transients"].get(name, 0)
        full = sweep_runs(plan, pin, slews)
        held_tally = sum(entry.get("transients", 0) for entry in measured["heldout"].get(name, []))
        total_used += used
        total_tally += tally
        total_sweep += full
        total_held += held_tally
        left_out = found["left_out"].get((cell, pin))
        lines = [f"{name}  {record.kind}, flavour {record.flavour}, "
                 + (f"left out: {left_out}" if left_out else "written")]

        lines.append("  anchors")
        for number, point in enumerate(anchors, 1):
            lines.append(f"    {number}  {_place(point)}")

        entry = summary.get((cell, pin))
        rows = [row for row in entry["rows"] if row["kind"] == "held-out"] if entry else []
        drawn = measured["heldout"].get(name, [])
        lines.append("  held-out by kind   drawn  judged  worst ratio  where")
        for kind in KINDS:
            of_kind = [point_entry for point_entry in drawn if point_entry.get("kind", "latin") == kind]
            judged = [row for row in rows if row.get("drawn_as") == kind]
            if judged:
                found_row = worst(judged)
                where = f"{found_row['ratio']:11.3f}  {_place(found_row['point'])} {found_row['quantity']}"
            else:
                where = f"{'-':>11}"
            lines.append(f"    {kind:<15}  {len(of_kind):>5}  {len(judged) // len(QUANTITIES):>6}  {where}")
        if entry:
            for kit_kind in sorted({row["kind"] for row in entry["rows"] if row["kind"] != "held-out"}):
                found_row = worst([row for row in entry["rows"] if row["kind"] == kit_kind])
                lines.append(f"    {kit_kind:<15}  {'':>5}  {'':>6}  {found_row['ratio']:11.3f}  "
                             f"{found_row['quantity']}")

        lines.append("  held-out points")
        for point_entry in drawn:
            point = point_from(point_entry["point"])
            at = [row for row in rows if row["point"] == point]
            result = (f"ratio {worst(at)['ratio']:.3f} {worst(at)['quantity']}" if at
                      else "failed" if "values" not in point_entry else "not judged")
            lines.append(f"    {point_entry.get('kind', 'latin'):<6}  {_place(point)}  {result}")

        lines.append(f"  transients  {per_point} a point; surrogate {len(anchors)} anchors, {used} "
                     f"(run tally {tally}, retries and grown sweeps included); full sweep "
                     f"{sweep_points(slews)} points, {full}; ratio {used / full:.4f}; held-out runs {held_tally}")
        blocks.append("\n".join(lines))

        if rows:
            ratios_by_kind.setdefault(record.kind, []).extend(row["ratio"] for row in rows)
            pins_by_kind[record.kind] = pins_by_kind.get(record.kind, 0) + 1
            groups.setdefault((record.kind, record.flavour), []).append((name, worst(rows)))

    # library figures
    kinds = _kind_order(catalogue, {kind for kind, _ in groups})
    written = [key for key in found["pins"] if key not in found["left_out"]]
    head = [
        f"# generated by {generator} (utcap/surrogate_report.py) from build/surrogate; do not edit",
        f"# laws: {measured['laws']}",
        f"# held-out points of a pin: Latin hypercube {LATIN_COUNTS[scope]}, vertices {VERTEX_COUNTS[scope]} of {len(vertices())} "
        "in its flavour's order, and its fixed cases, every reachable state in both histories by both methods",
        "# ratio = error / max(5 %, 0.03 fF); a ratio past 1 misses the bound",
        f"# points below {EXTRAPOLATION_BELOW_C:g} C are model extrapolations and are marked (extrapolated)",
        "# transients: the charge runs, the driven runs and the one capacitor sweep of a pin at a point; the "
        "surrogate's are its anchors, a full sweep's every slew of the kit's index_1 at "
        f"{SWEEP_SUPPLIES} supplies, {SWEEP_TEMPERATURES} temperatures and {SWEEP_PROCESSES} processes",
        "",
        f"pins {len(found['pins'])}, written {len(written)}, left out {len(found['pins']) - len(written)}",
        f"transients: surrogate {total_used} (run tally {total_tally}), full sweep {total_sweep}, ratio "
        f"{total_used / total_sweep:.4f}; held-out runs {total_held}",
        "",
        "held-out worst ratio by kind and flavour",
        f"  {'kind':<30}  {'flavour':<7}  {'pins':>4}  {'worst':>6}  pin",
    ]
    for kind in kinds:
        for flavour in sorted(flavour for group_kind, flavour in groups if group_kind == kind):
            members = groups[(kind, flavour)]
            name, row = max(members, key=lambda member: member[1]["ratio"])
            head.append(f"  {kind:<30}  {flavour:<7}  {len(members):>4}  {row['ratio']:6.3f}  {name} at "
                        f"{row['drawn_as']} {_place(row['point'])} {row['quantity']}")
    head.append("")
    write_whole(folder / "surrogate.txt", "\n".join(head + ["\n\n".join(blocks)]) + "\n")
    write_histograms({kind: ratios_by_kind[kind] for kind in kinds}, pins_by_kind,
                     folder / "surrogate_histograms.txt", folder / "surrogate", generator)
