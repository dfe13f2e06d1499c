# ============================================================================
# compare.py   written capacitance against the kit Liberty
# ============================================================================

import statistics
from pathlib import Path

from . import UtcapError
from .kit import kit_capacitance
from .liberty import read_written


def error_pct(value, reference):
    if reference <= 0:
        raise UtcapError(f"kit value {reference} is not a positive capacitance")
    return abs(value - reference) / reference * 100


def median_error(pairs):
    """Median of |written - kit| / kit in percent over (written, kit) pairs."""
    errors = [error_pct(value, reference) for value, reference in pairs]
    if not errors:
        raise UtcapError("no written value to compare with the kit")
    return statistics.median(errors)


def compare_kit(kit, corner, library_folder, report_folder, families=None):
    """Rows of every written rise and fall value with its kit value, and the
    median error; writes the table to the report folder. families names the
    kit Liberty family of a cell that is not in the SEQ files."""
    files = sorted(Path(library_folder).glob("*.lib"))
    if not files:
        raise UtcapError(f"no written Liberty in {library_folder}")
    rows = []
    for path in files:
        for cell, pins in read_written(path).items():
            reference = kit_capacitance(kit, cell, corner, (families or {}).get(cell, "SEQ"))
            for pin, edges in pins.items():
                if pin not in reference:
                    raise UtcapError(f"{path}: {cell} pin {pin} has no kit value")
                for edge in ("rise", "fall"):
                    kit_value = reference[pin][edge]
                    rows.append((cell, pin, edge, edges[edge], kit_value, error_pct(edges[edge], kit_value)))
    median = statistics.median(row[5] for row in rows)

    report_folder = Path(report_folder)
    report_folder.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# kit comparison at {corner}, written by utcap compare-kit from {library_folder}",
        "cell,pin,edge,utcap_ff,kit_ff,error_pct",
    ]
    lines += [f"{c},{p},{e},{v:.6f},{k:.6f},{x:.2f}" for c, p, e, v, k, x in rows]
    (report_folder / "kit_comparison.csv").write_text("\n".join(lines) + "\n")
    return rows, median
