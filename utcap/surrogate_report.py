# ============================================================================
# surrogate_report.py   held-out bench, surrogate report and histograms
# ============================================================================

import json
import sys
from pathlib import Path

from . import UtcapError, write_whole
from .catalogue import load_catalogue
from .heldout import KINDS, LATIN_COUNTS, VERTEX_COUNTS, worst
from .points import EXTRAPOLATION_BELOW_C, PROCESSES, point_from
from .states import plan_cell
from .surrogate import read_coefficients
from .flow import Build
from .kit import open_kit
from .surrogate_flow import judge_models, kit_entries

# ratios within this of 1 are at the bound, not past it; a difference of two
# values in fF carries this much rounding
RATIO_ROUNDING = 1e-9

# bins of the histograms, in units of the error bound
BINS = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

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
# Reports
# ----------------------------------------------------------------------------

def histogram(ratios):
    counts = [0] * len(BINS)
    for ratio in ratios:
        index = next((k for k in range(len(BINS) - 1) if ratio < BINS[k + 1]), len(BINS) - 1)
        counts[index] += 1
    return counts


def _bin_labels():
    return [f"{BINS[k]:.1f}-{BINS[k + 1]:.1f}" for k in range(len(BINS) - 1)] + [f">={BINS[-1]:.1f}"]


def write_histograms(ratios_by_kind, folder, source):
    """Text and PNG histograms of the held-out error ratios per cell kind."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    labels = _bin_labels()
    lines = [f"# held-out error over the bound, per cell kind; {source}", "kind, " + ", ".join(labels)]
    kinds = sorted(ratios_by_kind)
    figure, axes = pyplot.subplots(len(kinds), 1, figsize=(7, 1.8 * max(len(kinds), 1)), squeeze=False)
    for row, kind in enumerate(kinds):
        counts = histogram(ratios_by_kind[kind])
        lines.append(f"{kind}, " + ", ".join(str(count) for count in counts))
        axis = axes[row][0]
        axis.bar(range(len(counts)), counts, color=["tab:blue"] * (len(counts) - 1) + ["tab:red"])
        axis.set_xticks(range(len(counts)), labels, fontsize=6)
        axis.set_ylabel(kind, fontsize=7)
    axes[-1][0].set_xlabel("held-out error / max(5 %, 0.03 fF)")
    figure.tight_layout()
    figure.savefig(folder / "heldout_histogram.png", dpi=100)
    pyplot.close(figure)
    write_whole(folder / "heldout_histogram.txt", "\n".join(lines) + "\n")


def sweep_runs(plan, pin, slews):
    """ngspice transients of a full sweep of one pin: both methods at every
    point, one sweep session a point."""
    runs = sum(1 for run in plan.runs if run.pin == pin)
    return slews * SWEEP_SUPPLIES * SWEEP_TEMPERATURES * SWEEP_PROCESSES * (2 * runs + 1)


def found_again(build_root):
    """What utcap surrogate returned, read back from build/surrogate, so the
    reports can be written again with no simulation."""
    measured = _read_measured(build_root)
    models, left_out = _read_models(build_root)
    left_out.update({tuple(key.split("/")): text for key, text in measured.get("failures", {}).items()})
    pins = [tuple(key.split("/")) for key in measured.get("anchors", {})]
    if not pins:
        raise UtcapError(f"{build_root}/surrogate/measured.json names no pin")
    return {"summary": judge_models(models, measured), "left_out": left_out, "measured": measured, "pins": pins}


def write_reports(found, build_root):
    """surrogate.txt and the histograms, under build/reports/surrogate."""
    from .flow import Build

    build = Build(build_root)
    folder = build.reports("surrogate")
    folder.mkdir(parents=True, exist_ok=True)
    catalogue = load_catalogue()
    measured = found["measured"]
    summary = found["summary"]
    scope = measured.get("scope", "ci")
    slews = None
    lines = [
        "# release 2 surrogate: anchors, held-out worst ratio and runs of every pin; written by utcap surrogate",
        f"# laws: {measured['laws']}; held-out points of a pin: Latin hypercube {LATIN_COUNTS[scope]}, vertices "
        f"of its flavour {VERTEX_COUNTS[scope]}, and its fixed cases, every reachable state in both histories by "
        "both methods; ratio = error / max(5 %, 0.03 fF)",
        f"# points below {EXTRAPOLATION_BELOW_C:g} C are model extrapolations and are marked (extrapolated)",
        "",
    ]
    ratios_by_kind = {}
    total_used, total_sweep = 0, 0
    for cell, pin in found["pins"]:
        name = f"{cell}/{pin}"
        cell_record = catalogue.cell(cell)
        plan = plan_cell(cell_record)
        if slews is None:
            from .kit import open_kit
            corner = build.corner(open_kit(catalogue.kit), "tt")
            slews = len(corner.header(cell_record.flavour).slew_index)
        used = measured["transients"].get(name, 0)
        full = sweep_runs(plan, pin, slews)
        total_used += used
        total_sweep += full
        lines.append(f"{name} ({cell_record.kind}, {cell_record.flavour})")
        for anchor in measured["anchors"].get(name, []):
            point = point_from(anchor["point"])
            lines.append(f"  anchor {point.process} {point.vdd:.3f} V {point.temperature:6.1f} C {point.slew:6.1f} ps"
                         f"{' (extrapolated)' if point.extrapolated else ''}")
        entry = summary.get((cell, pin))
        if entry and entry["heldout_worst"]:
            held = entry["heldout_worst"]
            lines.append(f"  held-out worst ratio {held['ratio']:.3f} at {held['where']} {held['quantity']}")
            ratios_by_kind.setdefault(cell_record.kind, []).extend(
                row["ratio"] for row in entry["rows"] if row["kind"] == "held-out")
            for kind in KINDS:
                rows = [row for row in entry["rows"] if row.get("drawn_as") == kind]
                if rows:
                    found_row = worst(rows)
                    lines.append(f"  {kind} held-out worst ratio {found_row['ratio']:.3f} {found_row['quantity']}")
            for row in entry["rows"]:
                if row["kind"] != "held-out" and row is worst([r for r in entry["rows"] if r["kind"] == row["kind"]]):
                    lines.append(f"  {row['kind']} worst ratio {row['ratio']:.3f} {row['quantity']}")
        for point_entry in measured["heldout"].get(name, []):
            point = point_from(point_entry["point"])
            rows = [row for row in entry["rows"] if row["kind"] == "held-out" and row["point"] == point] \
                if entry else []
            judged = f", ratio {worst(rows)['ratio']:.3f} {worst(rows)['quantity']}" if rows else ""
            lines.append(f"  held-out {point_entry.get('kind', 'latin')} point {point.process} {point.vdd:.3f} V "
                         f"{point.temperature:6.1f} C "
                         f"{point.slew:6.1f} ps{' (extrapolated)' if point.extrapolated else ''}"
                         f"{'' if 'values' in point_entry else ' failed'}{judged}")
        if (cell, pin) in found["left_out"]:
            lines.append(f"  left out: {found['left_out'][(cell, pin)]}")
        lines.append(f"  ngspice transients: {used} for the surrogate's anchors against {full} for a full sweep")
        lines.append("")
    lines.append(f"total ngspice transients: {total_used} for the surrogate against {total_sweep} for a full sweep "
                 f"of {slews} slews, {SWEEP_SUPPLIES} supplies, {SWEEP_TEMPERATURES} temperatures and "
                 f"{SWEEP_PROCESSES} processes")
    write_whole(folder / "surrogate.txt", "\n".join(lines) + "\n")
    write_histograms(ratios_by_kind, folder, "utcap surrogate")
