# ============================================================================
# compare.py   written capacitance against the kit Liberty
# ============================================================================

import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import UtcapError
from .kit import kit_capacitance
from .liberty import read_written

# the specification's bound on the median error against the kit, also held
# by each cell on its own
KIT_MEDIAN_LIMIT_PCT = 10.0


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


@dataclass
class Group:
    """Errors of one cell kind in one flavour, or of one cell."""

    name: str
    count: int
    median: float
    worst: float
    worst_at: str


def group_errors(rows, key):
    """Median and worst error of the rows that key(row) puts together, in
    the order the groups first appear. A row is (cell, pin, edge, written,
    kit, error_pct)."""
    groups = {}
    for row in rows:
        groups.setdefault(key(row), []).append(row)
    found = []
    for name, members in groups.items():
        worst = members[0]
        for row in members[1:]:
            if row[5] > worst[5]:
                worst = row
        found.append(Group(name, len(members), statistics.median(row[5] for row in members), worst[5],
                           f"{worst[0]} {worst[1]} {worst[2]}"))
    return found


def missed_cells(rows, limit):
    """Cells whose own median error is above the limit, worst first. The
    median is rounded to 1e-6 %, far below the six digits of a written
    value, so that float noise on a value at the limit does not miss."""
    cells = [group for group in group_errors(rows, lambda row: row[0]) if round(group.median, 6) > limit]
    return sorted(cells, key=lambda group: -group.median)


def missed_folder(library_folder):
    """The folder beside a library that holds the cells left out of it."""
    library_folder = Path(library_folder)
    return library_folder.with_name(library_folder.name + ".missed")


def leave_out(library_folder, cell):
    """Move a cell's written file beside the library, so that the library no
    longer holds it."""
    library_folder = Path(library_folder)
    source = library_folder / f"{cell}.lib"
    if not source.is_file():
        raise UtcapError(f"{source} does not exist, so {cell} cannot be left out")
    target = missed_folder(library_folder)
    target.mkdir(parents=True, exist_ok=True)
    return source.replace(target / source.name)


def write_groups(groups, path, corner, source):
    lines = [
        f"# kit comparison at {corner} by cell kind and flavour, written by utcap compare-kit from {source}",
        "kind,flavour,values,median_pct,worst_pct,worst_at",
    ]
    for group in groups:
        kind, flavour = group.name
        lines.append(f"{kind},{flavour},{group.count},{group.median:.2f},{group.worst:.2f},{group.worst_at}")
    Path(path).write_text("\n".join(lines) + "\n")


def written_corner(path, corner):
    """Stop unless a written file's nominal supply and temperature are the
    corner's."""
    text = Path(path).read_text()
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temperature)):
        found = re.search(rf"^\s*{key}\s*:\s*([-0-9.eE+]+)\s*;", text, re.M)
        if found is None:
            raise UtcapError(f"{path} has no {key}")
        if abs(float(found.group(1)) - value) > 1e-9:
            raise UtcapError(f"{path} was written for {key} {found.group(1)}, not corner {corner.name}'s {value:g}")


def compare_kit(corner, library_folder, report_folder, families=None):
    """Rows of every written rise and fall value with its kit value, and the
    median error; writes the table to the report folder. families names the
    kit Liberty family of a cell that is not in the SEQ files."""
    files = sorted(Path(library_folder).glob("*.lib"))
    if not files:
        raise UtcapError(f"no written Liberty in {library_folder}")
    rows = comparison_rows(corner, files, families)
    median = statistics.median(row[5] for row in rows)

    report_folder = Path(report_folder)
    report_folder.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# kit comparison at {corner.name}, written by utcap compare-kit from {library_folder}",
        "cell,pin,edge,utcap_ff,kit_ff,error_pct",
    ]
    lines += [f"{c},{p},{e},{v:.6f},{k:.6f},{x:.2f}" for c, p, e, v, k, x in rows]
    (report_folder / "kit_comparison.csv").write_text("\n".join(lines) + "\n")
    return rows, median


def comparison_rows(corner, files, families=None):
    """(cell, pin, edge, written, kit, error_pct) of every written rise and
    fall value of the files."""
    rows = []
    for path in files:
        written_corner(path, corner)
        for cell, pins in read_written(path).items():
            reference = kit_capacitance(corner, cell, (families or {}).get(cell, "SEQ"))
            if set(reference) - set(pins):
                raise UtcapError(f"{path}: {cell} lacks the kit's input pins {', '.join(sorted(set(reference) - set(pins)))}")
            for pin, edges in pins.items():
                if pin not in reference:
                    raise UtcapError(f"{path}: {cell} pin {pin} has no kit value")
                for edge in ("rise", "fall"):
                    kit_value = reference[pin][edge]
                    rows.append((cell, pin, edge, edges[edge], kit_value, error_pct(edges[edge], kit_value)))
    return rows
