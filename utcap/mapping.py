# ============================================================================
# mapping.py   Yosys mapping of a register design onto written cells
# ============================================================================

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import UtcapError
from .driver import DRIVER
from .kit import FLAVOURS, flavour_of, need_file

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "yosys" / "map.tcl"
DESIGN = ROOT / "tests" / "cases" / "registers.v"
TOP = "registers"

# storage kinds of the catalogue that the register design needs in a
# flavour: both latches and the flop with set and reset, which also takes
# the plain flops; a flavour that lacks one (a CI list, or a cell left out
# at a corner) is not mapped
DESIGN_KINDS = ("latch high", "latch low", "flop with async set and reset")

# unmapped storage elements and missing kinds, summed over the flavours
MAPPING_LIMIT = 0

# one flavour's run, in seconds
YOSYS_TIMEOUT = 300

SECTIONS = ("clockgate", "info", "stat")

# Yosys internal storage cells, fine and coarse
_STORAGE_TYPE = re.compile(
    r"\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR|FF)_\w*"
    r"|\$(dff|dffe|adff|adffe|sdff|sdffe|sdffce|aldff|aldffe|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|ff"
    r"|mem|mem_v2)"
)


@dataclass
class CellUse:
    """One written cell of a flavour's run."""

    cell: str
    role: str
    usable: bool
    reason: str
    instances: int


@dataclass
class FlavourMap:
    flavour: str
    log: Path
    cells: list
    storage: dict
    gates: dict
    gated: int
    warnings: list = field(default_factory=list)

    @property
    def unmapped(self):
        return sum(self.storage.values())

    @property
    def missing(self):
        """Written kinds that the netlist does not instantiate: the clock gate
        whenever one is written, a flop or latch when dfflibmap lists it."""
        return [use.cell for use in self.cells if use.instances == 0
                and (use.role == "clock gate" or (use.role == "storage" and use.usable))]


@dataclass
class SkippedFlavour:
    flavour: str
    reason: str


@dataclass
class StatTable:
    cells: int
    types: dict


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def within(count):
    return count <= MAPPING_LIMIT


def figures(records):
    runs = [record for record in records if isinstance(record, FlavourMap)]
    return sum(run.unmapped for run in runs), sum(len(run.missing) for run in runs)


# ----------------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------------

_CELL_GROUP = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)


def written_cells(folder, catalogue):
    """Written files of a corner as {flavour: {role: [(cell, path)]}}; the
    role is clock gate, storage or inverter."""
    folder = Path(folder)
    if not folder.is_dir():
        raise UtcapError(f"written library folder {folder} does not exist")
    found = {flavour: {"clock gate": [], "storage": [], "inverter": []} for flavour in FLAVOURS}
    for path in sorted(folder.glob("*.lib")):
        names = _CELL_GROUP.findall(path.read_text())
        if names != [path.stem]:
            raise UtcapError(f"written Liberty {path} must hold exactly the cell {path.stem}, "
                             f"it holds {', '.join(names) or 'none'}")
        cell = catalogue.cell(path.stem)
        if cell.clock_gating:
            role = "clock gate"
        elif cell.storage.kind in ("ff", "latch"):
            role = "storage"
        elif path.stem == DRIVER:
            role = "inverter"
        else:
            raise UtcapError(f"written Liberty {path}: {path.stem} is neither a clock gate, a flop, a latch "
                             f"nor the inverter {DRIVER}")
        found[flavour_of(path.stem)][role].append((path.stem, path))
    return found


# ----------------------------------------------------------------------------
# Log sections
# ----------------------------------------------------------------------------

def sections(text, log):
    """Lines between the script's markers, each section exactly once and in
    the script's order."""
    found, current, name = {}, None, None
    for line in text.splitlines():
        match = re.fullmatch(r"UTCAP (\w+) (begin|end)", line.strip())
        if match:
            if match.group(1) not in SECTIONS:
                raise UtcapError(f"Yosys log {log} has an unknown marker '{line.strip()}'")
            if match.group(2) == "begin":
                if current is not None:
                    raise UtcapError(f"Yosys log {log} opens the {match.group(1)} section inside the {name} section")
                if match.group(1) in found:
                    raise UtcapError(f"Yosys log {log} holds the {match.group(1)} section twice")
                name, current = match.group(1), []
            else:
                if current is None or match.group(1) != name:
                    raise UtcapError(f"Yosys log {log} has an unmatched marker '{line.strip()}'")
                found[name] = current
                current = None
            continue
        if current is not None:
            current.append(line)
    if current is not None:
        raise UtcapError(f"Yosys log {log} ends inside the {name} section")
    for name in SECTIONS:
        if name not in found:
            raise UtcapError(f"Yosys log {log} has no {name} section")
    if list(found) != list(SECTIONS):
        raise UtcapError(f"Yosys log {log} holds its sections in the order {', '.join(found)}")
    return found


_HEADER = re.compile(r"\d+(\.\d+)*\. .+")

_CLOCK_GATE_LINES = [
    re.compile(r"maybe valid icg: \S+"),
    re.compile(r"\\\S+ is the first of its polarity"),
    re.compile(r"\\\S+ beats \\\S+"),
    re.compile(r"(ties|area): \S+ \? \S+"),
    re.compile(r"Fix up FF \S+"),
]
_SELECTED = re.compile(r"Selected (rising|falling) edge ICG \\(\S+) from Liberty file")
_IGNORED = re.compile(r"Ignoring ICG primitive (\S+) of kind '[^']*'")
_CONVERTED = re.compile(r"Converted (\d+) FFs\.")
# clockgate ends some warnings without a newline, so the count can follow
_WARNING = re.compile(r"Warning: (.*?)(Converted (\d+) FFs\.)?")


def parse_clock_gate(lines, log):
    """Selected cells, converted flop count and warning texts of the
    clockgate section; an empty section means no clock gate was offered."""
    selected, warnings, converted = [], [], None
    for raw in lines:
        line = raw.strip()
        if not line or _HEADER.fullmatch(line) or any(pattern.fullmatch(line) for pattern in _CLOCK_GATE_LINES):
            continue
        count = None
        if match := _SELECTED.fullmatch(line):
            selected.append(match.group(2))
        elif _IGNORED.fullmatch(line):
            warnings.append(line)
        elif match := _CONVERTED.fullmatch(line):
            count = int(match.group(1))
        elif match := _WARNING.fullmatch(line):
            warnings.append(match.group(1).strip())
            if match.group(3) is not None:
                count = int(match.group(3))
        else:
            raise UtcapError(f"Yosys log {log}: unread line in the clockgate section: '{line}'")
        if count is not None:
            if converted is not None:
                raise UtcapError(f"Yosys log {log}: the clockgate section gives its flop count twice")
            converted = count
    if converted is None and any(line.strip() for line in lines):
        raise UtcapError(f"Yosys log {log}: the clockgate section gives no count of converted flops")
    return selected, converted, warnings


_INFO_LINES = [
    re.compile(r"final dff/dlatch cell mappings:"),
    re.compile(r"unmapped dff/dlatch cell: \$_\w+"),
    re.compile(r"\\\S+ _\w+_ \(.*\);"),
    re.compile(r"dfflegalize command line: dfflegalize .*"),
]
_MATCH = re.compile(r"cell (\S+) \((non)?inv, pins=\d+, area=[0-9.]+\) is a direct match for cell type (\$_\w+)\.")
_SKIPPED = re.compile(r"(?:Warning: )?(.* cell '([^']+)'.*) - skipping\.")


def parse_info(lines, log):
    """Cells that dfflibmap -info lists as targets, as {cell: [types]}, and
    {cell: reason} for the cells it passes over with a message."""
    targets, reasons, others = {}, {}, []
    for raw in lines:
        line = raw.strip()
        if not line or _HEADER.fullmatch(line) or any(pattern.fullmatch(line) for pattern in _INFO_LINES):
            continue
        if match := _MATCH.fullmatch(line):
            targets.setdefault(match.group(1), []).append(match.group(3))
        elif match := _SKIPPED.fullmatch(line):
            reasons.setdefault(match.group(2), []).append(match.group(1))
        elif line.startswith("Warning: "):
            others.append(line[len("Warning: "):])
        else:
            raise UtcapError(f"Yosys log {log}: unread line in the dfflibmap -info section: '{line}'")
    stripped = [line.strip() for line in lines]
    if any(stripped) and "final dff/dlatch cell mappings:" not in stripped:
        raise UtcapError(f"Yosys log {log}: the dfflibmap -info section has no list of final mappings")
    return targets, {cell: "; ".join(texts) for cell, texts in reasons.items()}, others


_STAT_SCALARS = ("wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
                 "memories", "memory bits", "processes")
_STAT_SCALAR = re.compile(rf"(\d+) ({'|'.join(_STAT_SCALARS)})")
_STAT_CELLS = re.compile(r"(\d+) cells")
_STAT_TYPE = re.compile(r"(\d+)\s{2,}(\S+)")


def parse_stat(lines, log, top=TOP):
    """Cell count and cells by type of the one module of a Yosys stat."""
    modules, cells, types = [], None, {}
    for raw in lines:
        line = raw.strip()
        if not line or line in ("|", "+----------Local Count, excluding submodules.") or _HEADER.fullmatch(line):
            continue
        if match := re.fullmatch(r"=== (\S+) ===", line):
            modules.append(match.group(1))
        elif _STAT_SCALAR.fullmatch(line):
            continue
        elif match := _STAT_CELLS.fullmatch(line):
            if cells is not None:
                raise UtcapError(f"Yosys log {log}: the stat section gives its cell count twice")
            cells = int(match.group(1))
        elif match := _STAT_TYPE.fullmatch(line):
            if cells is None:
                raise UtcapError(f"Yosys log {log}: the stat section lists cell {match.group(2)} before its count")
            if match.group(2) in types:
                raise UtcapError(f"Yosys log {log}: the stat section lists cell {match.group(2)} twice")
            types[match.group(2)] = int(match.group(1))
        else:
            raise UtcapError(f"Yosys log {log}: unread line in the stat section: '{line}'")
    if modules != [top]:
        raise UtcapError(f"Yosys log {log}: the stat section must cover the one module {top}, "
                         f"it covers {', '.join(modules) or 'none'}")
    if cells is None:
        raise UtcapError(f"Yosys log {log}: the stat section gives no cell count")
    if sum(types.values()) != cells:
        raise UtcapError(f"Yosys log {log}: the stat section counts {cells} cells but lists "
                         f"{sum(types.values())} by type")
    return StatTable(cells, types)


# ----------------------------------------------------------------------------
# One flavour
# ----------------------------------------------------------------------------

def read_log(text, log, flavour, roles, top=TOP):
    """The record of one flavour's log; roles holds the written cells of
    the run as {role: [cell]}."""
    problems = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
    if problems:
        raise UtcapError(f"Yosys run of flavour {flavour} failed: {'; '.join(problems[:3])} (log {log})")
    found = sections(text, log)
    selected, converted, gate_warnings = parse_clock_gate(found["clockgate"], log)
    targets, reasons, info_warnings = parse_info(found["info"], log)
    table = parse_stat(found["stat"], log, top)

    written = {cell: role for role, names in roles.items() for cell in names}
    for cell in list(selected) + list(targets):
        if cell not in written:
            raise UtcapError(f"Yosys log {log} names {cell}, which is no written cell of flavour {flavour}")

    uses, told = [], set()
    for cell, role in written.items():
        if role == "clock gate":
            usable = cell in selected
            about = [text for text in gate_warnings if re.search(rf"\b{re.escape(cell)}\b", text)]
            told.update(about)
            reason = "clockgate: " + ("; ".join(about) or "passed over without a message")
        elif role == "storage":
            usable = cell in targets
            reason = "dfflibmap: " + reasons.get(cell, "passed over without a message")
        else:
            usable, reason = True, ""
        uses.append(CellUse(cell, role, usable, "" if usable else reason, table.types.get(cell, 0)))

    storage, gates = {}, {}
    for name, count in table.types.items():
        if name in written:
            continue
        if _STORAGE_TYPE.fullmatch(name):
            storage[name] = count
        elif name.startswith("$"):
            gates[name] = count
        else:
            raise UtcapError(f"Yosys log {log}: the netlist holds {name}, which is neither a written cell of "
                             f"flavour {flavour} nor a Yosys cell")
    warnings = [text for text in gate_warnings if text not in told] + info_warnings
    return FlavourMap(flavour, Path(log), uses, storage, gates, converted or 0, warnings)


def run_yosys(environment, folder, flavour, timeout=YOSYS_TIMEOUT, script=SCRIPT):
    """Run the mapping script for one flavour and return its log text; a
    missing yosys, a non-zero exit or a time-out fails."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise UtcapError("Yosys (yosys) is not on PATH")
    need_file(script, "Yosys script")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{flavour}.log"
    # abc inside synth hangs on a long TMPDIR, so a short one is given. Yosys
    # runs in its own process group, so that a time-out also ends its abc.
    environment = dict(os.environ, TMPDIR="/tmp", **environment)
    process = subprocess.Popen([yosys, "-c", str(script)], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        output, errors = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, errors = process.communicate()
        log.write_text(output + errors)
        raise UtcapError(f"Yosys run of flavour {flavour} took longer than {timeout} s (log {log})") from None
    text = output + errors
    log.write_text(text)
    if process.returncode != 0:
        problems = [line.strip() for line in text.splitlines() if line.startswith("ERROR")]
        detail = "; ".join(problems[:3]) or f"exit status {process.returncode}"
        raise UtcapError(f"Yosys run of flavour {flavour} failed: {detail} (log {log})")
    return text, log


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def map_corner(library, folder, catalogue, design=DESIGN, top=TOP):
    """Records of every flavour of one corner's written library: a
    FlavourMap for each flavour run, a SkippedFlavour for the others."""
    design = need_file(design, "register design")
    written = written_cells(library, catalogue)
    driver = Path(library) / f"{DRIVER}.lib"
    need_file(driver, "written inverter Liberty")
    folder = Path(folder)
    records = []
    for flavour, roles in written.items():
        if not roles["clock gate"] and not roles["storage"]:
            records.append(SkippedFlavour(flavour, f"no written sequential cell in {library}, not run"))
            continue
        kinds = {catalogue.cell(name).kind for name, _ in roles["storage"]}
        lacking = [kind for kind in DESIGN_KINDS if kind not in kinds]
        if lacking:
            records.append(SkippedFlavour(flavour, f"no written {', '.join(lacking)} in {library}, which the register "
                                                   "design needs, not run"))
            continue
        environment = {
            "UTCAP_DESIGN": str(Path(design).resolve()),
            "UTCAP_TOP": top,
            "UTCAP_CLOCK_GATE": " ".join(str(path.resolve()) for _, path in roles["clock gate"]),
            "UTCAP_STORAGE": " ".join(str(path.resolve()) for _, path in roles["storage"]),
            "UTCAP_DRIVER": str(driver.resolve()),
            "UTCAP_INVERTER": DRIVER,
            "UTCAP_INFO": str((folder / f"{flavour}.info").resolve()),
        }
        text, log = run_yosys(environment, folder, flavour)
        names = {role: [cell for cell, _ in pairs] for role, pairs in roles.items()}
        names["inverter"] = [DRIVER]
        records.append(read_log(text, log, flavour, names, top))
    if not any(isinstance(record, FlavourMap) for record in records):
        raise UtcapError(f"{library} holds no flavour with every storage kind that the register design needs "
                         f"({', '.join(DESIGN_KINDS)}), so nothing was mapped")
    return records


def notes(records):
    """The note lines of the map command."""
    lines = []
    for record in records:
        if isinstance(record, SkippedFlavour):
            lines.append(f"{record.flavour}: {record.reason}")
            continue
        for use in record.cells:
            if use.usable:
                lines.append(f"{record.flavour}: {use.cell} ({use.role}) instances: {use.instances}")
            else:
                lines.append(f"{record.flavour}: {use.cell} ({use.role}) cannot be used by Yosys, {use.reason}")
        if record.gated:
            lines.append(f"{record.flavour}: clockgate moved {record.gated} flops behind the clock gate")
        for cell in record.missing:
            lines.append(f"{record.flavour}: {cell} is written but not in the mapped netlist")
        if record.storage:
            listed = ", ".join(f"{name} {count}" for name, count in sorted(record.storage.items()))
            lines.append(f"{record.flavour}: {record.unmapped} storage elements left as Yosys cells: {listed}")
        if record.gates:
            listed = ", ".join(f"{name} {count}" for name, count in sorted(record.gates.items()))
            lines.append(f"{record.flavour}: gates left as Yosys cells, the written library has no gate but "
                         f"{DRIVER}: {listed}")
        for text in record.warnings:
            lines.append(f"{record.flavour}: Yosys warning: {text}")
        lines.append(f"{record.flavour}: log {record.log}")
    return lines
