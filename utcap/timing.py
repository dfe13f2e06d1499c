# ============================================================================
# timing.py   OpenSTA driver-delay and timed-path proofs against ngspice
# ============================================================================

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import UtcapError
from .driver import ARCS, DRIVER, DRIVER_OUTPUT, DRIVER_PIN, PATH_CASES, PATH_FANOUT, PATH_STAGES, collect, load_job
from .flow import kit_stage
from .kit import FAMILIES, flavour_of
from .liberty import read_ranges, read_tables
from .match import match_job
from .spice import LADDER
from .states import measure_key, plan_cell, record_key

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "tcl"

# driver delay: 5 % or 2 ps, whichever is larger; timed path: 10 %
DCALC_LIMIT_SHARE = 0.05
DCALC_LIMIT_SECONDS = 2e-12
PATH_LIMIT_PCT = 10.0

# OpenSTA's delay against the written table, relative, for report rounding
TABLE_AGREEMENT = 1e-4

ANALYSES = {"min": "early", "max": "late"}
ENDS = {"min": "lower", "max": "upper"}


@dataclass
class DcalcRow:
    cell: str
    pin: str
    edge: str
    analysis: str
    state: str
    load: float
    sta: float
    spice: float
    sta_cap: float
    spice_cap: float
    ratio: float

    @property
    def error(self):
        return self.sta - self.spice

    @property
    def table_part(self):
        return self.sta_cap - self.spice_cap

    @property
    def pin_part(self):
        return self.spice_cap - self.spice


@dataclass
class PathRow:
    case: str
    edge: str
    analysis: str
    state: str
    sta: float
    spice: float
    kit: float

    @property
    def error_pct(self):
        return path_error_pct(self.sta, self.spice)

    @property
    def kit_error_pct(self):
        return path_error_pct(self.kit, self.spice)


# ----------------------------------------------------------------------------
# Figures and their limits
# ----------------------------------------------------------------------------

def dcalc_ratio(sta, spice, time_unit):
    """Driver-delay error over its bound of 5 % or 2 ps; sta and spice in the
    library's time unit, time_unit in seconds."""
    if spice <= 0:
        raise UtcapError(f"ngspice driver delay {spice} is not positive")
    return abs(sta - spice) / max(DCALC_LIMIT_SHARE * spice, DCALC_LIMIT_SECONDS / time_unit)


def path_within(error_pct):
    return error_pct <= PATH_LIMIT_PCT


def path_error_pct(sta, spice):
    if spice <= 0:
        raise UtcapError(f"ngspice path delay {spice} is not positive")
    return abs(sta - spice) / spice * 100


def worst(rows, figure):
    """The row with the largest figure; the first of equal ones."""
    if not rows:
        raise UtcapError("no row to take the worst of")
    found = rows[0]
    for row in rows[1:]:
        if figure(row) > figure(found):
            found = row
    return found


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)


def run_sta(script, environment, folder, name):
    """Run one OpenSTA script; a missing sta, a non-zero exit, or any warning
    or error line fails."""
    sta = shutil.which("sta")
    if sta is None:
        raise UtcapError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    environment = dict(os.environ, **environment)
    result = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    problems = [line.strip() for line in text.splitlines() if _PROBLEM.match(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit status {result.returncode}"
        raise UtcapError(f"OpenSTA {Path(script).name} failed: {detail} (log {log})")
    return text


def _sections(text, kind):
    """Lines between the script's begin and end markers, by marker key."""
    sections, current, key = {}, None, None
    for line in text.splitlines():
        match = re.fullmatch(rf"UTCAP {kind} (\S+) (\S+) (begin|end)", line.strip())
        if match:
            if match.group(3) == "begin":
                if current is not None:
                    raise UtcapError(f"OpenSTA output opens the report of {match.group(1)} {match.group(2)} inside "
                                     f"the report of {key[0]} {key[1]}")
                key, current = (match.group(1), match.group(2)), []
                if key in sections:
                    raise UtcapError(f"OpenSTA output holds the report of {key[0]} {key[1]} twice")
            else:
                if current is None or key != (match.group(1), match.group(2)):
                    raise UtcapError(f"OpenSTA output has an unmatched marker '{line.strip()}'")
                sections[key] = current
                current = None
            continue
        if current is not None:
            current.append(line)
    if current is not None:
        raise UtcapError(f"OpenSTA output ends inside the report of {key[0]} {key[1]}")
    return sections


_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_DCALC_LINES = [
    re.compile(r"Library: \S+"),
    re.compile(r"Cell: \S+"),
    re.compile(r"Arc sense: \S+"),
    re.compile(r"Arc type: \S+"),
    re.compile(rf"P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}"),
    re.compile(rf"-+ input_net_transition = {_NUMBER}"),
    re.compile(rf"\|\s+total_output_net_capacitance = {_NUMBER}"),
    re.compile(rf"\|(\s+{_NUMBER})+"),
    re.compile(r"v\s+-+"),
    re.compile(rf"{_NUMBER}\s+\|(\s+{_NUMBER})+"),
    re.compile(rf"Table value = {_NUMBER}"),
    re.compile(rf"PVT scale factor = {_NUMBER}"),
    re.compile(rf"Driver waveform slew = {_NUMBER}"),
    re.compile(r"\.+"),
]
_ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_VALUE = re.compile(rf"(Delay|Slew) = ({_NUMBER})")
_LOAD = re.compile(rf"\|\s+total_output_net_capacitance = ({_NUMBER})")


def parse_dcalc(lines, where):
    """Delay, slew and load of each output edge of one report_dcalc; every
    line must be one that report_dcalc prints."""
    arcs, current = {}, None
    for raw in lines:
        line = raw.strip()
        if not line:
            continue
        arc = _ARC.fullmatch(line)
        if arc:
            current = "rise" if arc.group(4) == "^" else "fall"
            if current in arcs:
                raise UtcapError(f"{where}: report_dcalc gives the {current} edge twice")
            arcs[current] = {}
            continue
        value = _VALUE.fullmatch(line)
        load = _LOAD.fullmatch(line)
        if value or load:
            if current is None:
                raise UtcapError(f"{where}: report_dcalc line '{line}' comes before any arc")
            name, number = (value.group(1).lower(), value.group(2)) if value else ("load", load.group(1))
            if name == "load" and "load" in arcs[current]:
                if float(number) != arcs[current]["load"]:
                    raise UtcapError(f"{where}: report_dcalc gives two loads for the {current} edge")
                continue
            if name in arcs[current]:
                raise UtcapError(f"{where}: report_dcalc gives {name} twice for the {current} edge")
            arcs[current][name] = float(number)
            continue
        if not any(pattern.fullmatch(line) for pattern in _DCALC_LINES):
            raise UtcapError(f"{where}: cannot read report_dcalc line '{line}'")
    for edge in ("rise", "fall"):
        if edge not in arcs or set(arcs[edge]) != {"delay", "slew", "load"}:
            raise UtcapError(f"{where}: report_dcalc has no delay, slew and load for the {edge} edge")
    return arcs


_ARRIVAL = re.compile(rf"({_NUMBER})\s+data arrival time")


def parse_arrival(lines, where):
    """The data arrival time of one report_checks path."""
    if any("No paths found" in line for line in lines):
        raise UtcapError(f"{where}: report_checks found no path")
    found = [float(match.group(1)) for match in (_ARRIVAL.fullmatch(line.strip()) for line in lines) if match]
    if len(found) != 1:
        raise UtcapError(f"{where}: report_checks gives {len(found)} data arrival times where one is expected")
    return found[0]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def dcalc_netlist(cell, inputs, loads):
    """A driver on every input pin, its output on that pin only, and one more
    driver into each named load port."""
    ports = [f"in_{pin}" for pin in inputs] + [port for port, _, _ in loads]
    lines = [f"module dcalc_top ({', '.join(ports)});"]
    lines += [f"  input in_{pin};" for pin in inputs]
    lines += [f"  output {port};" for port, _, _ in loads]
    lines += [f"  wire n_{pin};" for pin in inputs]
    for pin in inputs:
        lines.append(f"  {DRIVER} drv_{pin} (.{DRIVER_PIN}(in_{pin}), .{DRIVER_OUTPUT}(n_{pin}));")
    for port, pin, _ in loads:
        lines.append(f"  {DRIVER} ref_{port} (.{DRIVER_PIN}(in_{pin}), .{DRIVER_OUTPUT}({port}));")
    connections = ", ".join(f".{pin}(n_{pin})" for pin in inputs)
    lines += [f"  {cell} dut ({connections});", "endmodule", ""]
    return "\n".join(lines)


def path_netlist(cell, pin, inputs):
    """Two drivers in a chain into the pin of four cells; their other inputs
    are ports."""
    others = [name for name in inputs if name != pin]
    ports = ["path_in"] + [f"in_{name}" for name in others]
    lines = [f"module path_top ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    lines += ["  wire stage1, stage2;"]
    lines.append(f"  {DRIVER} u1 (.{DRIVER_PIN}(path_in), .{DRIVER_OUTPUT}(stage1));")
    lines.append(f"  {DRIVER} u2 (.{DRIVER_PIN}(stage1), .{DRIVER_OUTPUT}(stage2));")
    for instance in range(1, PATH_FANOUT + 1):
        connections = ", ".join([f".{pin}(stage2)"] + [f".{name}(in_{name})" for name in others])
        lines.append(f"  {cell} x{instance} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Range ends and their states
# ----------------------------------------------------------------------------

def range_states(results_folder):
    """States of every range end, as written by utcap characterise."""
    path = Path(results_folder) / "ranges.json"
    if not path.is_file():
        raise UtcapError(f"{path} does not exist; run utcap characterise first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise UtcapError(f"{path} cannot be read: {error}") from None


def runs_for(cell, wanted):
    """Plan runs that measure every wanted (pin, edge, label, history), each
    kept once."""
    plan = plan_cell(cell)
    runs, found = [], set()
    for run in plan.runs:
        keys = {measure_key(m) for m in run.measures}
        if keys & wanted:
            runs.append(run)
            found |= keys
    missing = wanted - found
    if missing:
        raise UtcapError(f"{cell.name}: no run of the plan reaches {sorted(missing)}")
    return runs


def _driven(results, what):
    found = {}
    for record in collect(results, what):
        found[record_key(record)] = record
    return found


def _written_libraries(library_folder):
    files = sorted(Path(library_folder).glob("*.lib"))
    driver = Path(library_folder) / f"{DRIVER}.lib"
    if not driver.is_file():
        raise UtcapError(f"the driver library {driver} does not exist")
    return driver, files


# ----------------------------------------------------------------------------
# Driver-delay proof
# ----------------------------------------------------------------------------

def prove_dcalc(context, runner, progress):
    """Rows of every written pin, edge and analysis."""
    driver_lib, files = _written_libraries(context.library)
    states = range_states(context.results)
    tables = read_tables(driver_lib, DRIVER)
    cases = []
    for path in files:
        for cell_name, pins in read_ranges(path).items():
            cases.append(_dcalc_case(context, driver_lib, path, cell_name, pins, states) | {"tables": tables})
    progress(f"driver delay: OpenSTA done for {len(cases)} cells, ngspice next")
    jobs = [job for case in cases for job in case["jobs"]]
    results = dict(zip([job["name"] for job in jobs], runner(jobs)))
    rows = []
    for case in cases:
        rows += _dcalc_rows(context, case, results)
    return rows


def _dcalc_case(context, driver_lib, path, cell_name, pins, states):
    """OpenSTA's reports of one cell and the ngspice jobs that check them."""
    entry = context.entry(cell_name)
    header = entry["header"]
    if cell_name not in states:
        raise UtcapError(f"ranges.json holds no states of {cell_name}")

    # OpenSTA: the driver into each pin, and into each range end as a load
    loads, ports = [], {}
    for pin in pins:
        for edge in ("rise", "fall"):
            for position, end in enumerate(("lower", "upper")):
                port = f"cap_{pin}_{edge}_{end}"
                loads.append((port, pin, pins[pin][edge][position]))
                ports[(pin, edge, end)] = port
    folder = context.work / "dcalc" / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "dcalc_top.v"
    netlist.write_text(dcalc_netlist(cell_name, list(pins), loads))
    libraries = [str(driver_lib)] + ([] if path == driver_lib else [str(path)])
    text = run_sta(TCL / "dcalc.tcl", {
        "UTCAP_LIBERTY": " ".join(libraries),
        "UTCAP_NETLIST": str(netlist),
        "UTCAP_TOP": "dcalc_top",
        "UTCAP_SLEW": f"{header.nominal_slew:g}",
        "UTCAP_LOADS": " ".join(f"{port} {load:.9g}" for port, _, load in loads),
        "UTCAP_DRIVERS": " ".join([f"drv_{pin}" for pin in pins] + [f"ref_{port}" for port, _, _ in loads]),
    }, folder, "dcalc")
    reports = {key: parse_dcalc(lines, f"{cell_name} {key[0]} {key[1]}")
               for key, lines in _sections(text, "dcalc").items()}

    # ngspice: the driver into the pin in each end's state, and into each load
    wanted = {}
    for pin in pins:
        for edge in ("rise", "fall"):
            for end in ("lower", "upper"):
                try:
                    found = states[cell_name][pin][edge][end]
                    wanted[(pin, edge, end)] = (found["label"], found["history"])
                except KeyError:
                    raise UtcapError(f"ranges.json holds no {end} end of {cell_name} {pin} {edge}") from None
    runs = runs_for(entry["cell"], {(pin, edge) + state for (pin, edge, _), state in wanted.items()})
    jobs = [
        match_job(entry["cell"], entry["ports"], runs, header, context.models, entry["netlist"],
                  context.driver_netlist, context.osdi, name=f"{cell_name}.dcalc"),
        load_job(header, context.models, context.driver_netlist, context.osdi, [header.nominal_slew],
                 sorted({load for _, _, load in loads}), name=f"{cell_name}.dcalc.loads"),
    ]
    return {"cell": cell_name, "pins": pins, "header": header, "ports": ports, "wanted": wanted,
            "reports": reports, "jobs": jobs}


def _dcalc_rows(context, case, results):
    cell_name, pins, header = case["cell"], case["pins"], case["header"]
    unit = header.time_second
    driven = _driven([results[f"{cell_name}.dcalc"]], f"{cell_name} driver-delay runs")
    caps = {(r["load"], r["edge"]): r for r in collect([results[f"{cell_name}.dcalc.loads"]],
                                                         f"{cell_name} driver into loads")}
    rows = []
    for pin in pins:
        for edge in ("rise", "fall"):
            for analysis, end in ENDS.items():
                label, history = case["wanted"][(pin, edge, end)]
                port = case["ports"][(pin, edge, end)]
                pin_report = _report(case["reports"], f"drv_{pin}", analysis, cell_name)[edge]
                cap_report = _report(case["reports"], f"ref_{port}", analysis, cell_name)[edge]
                load = pins[pin][edge][0 if end == "lower" else 1]
                if abs(pin_report["load"] - load) > 1e-4 * load:
                    raise UtcapError(
                        f"{cell_name} pin {pin} {edge}: OpenSTA's {ANALYSES[analysis]} analysis loads the driver "
                        f"with {pin_report['load']:g}, not the {end} end {load:g} of the written range"
                    )
                check_table_delay(pin_report["delay"], case["tables"], edge, header.nominal_slew, load,
                                  f"{cell_name} pin {pin} {edge} {ANALYSES[analysis]}")
                spice = driven[(pin, edge, label, history)]["delay_s"] / unit
                spice_cap = caps[(load, edge)]["delay"]
                rows.append(DcalcRow(cell_name, pin, edge, ANALYSES[analysis], f"{label or '-'} ({history})", load,
                                     pin_report["delay"], spice, cap_report["delay"], spice_cap,
                                     dcalc_ratio(pin_report["delay"], spice, unit)))
    return rows


def check_table_delay(delay, tables, edge, slew, load, where):
    """OpenSTA's delay must be the written table's value at the slew and load,
    so that a swapped edge or a misread report stops the proof."""
    expected = tables.value(ARCS[edge][0], slew, load)
    if abs(delay - expected) > TABLE_AGREEMENT * max(1.0, abs(expected)):
        raise UtcapError(f"{where}: OpenSTA gives a driver delay of {delay:.6g} where the written {ARCS[edge][0]} "
                         f"table gives {expected:.6g} at slew {slew:g} and load {load:g}")


def _report(reports, instance, analysis, cell_name):
    if (instance, analysis) not in reports:
        raise UtcapError(f"{cell_name}: the OpenSTA output has no report_dcalc of {instance} ({analysis})")
    return reports[(instance, analysis)]


def dcalc_report(rows, path):
    femto = "load in the library's capacitance unit, delays in its time unit"
    lines = [
        f"driver delay into each pin, OpenSTA report_dcalc against ngspice, written by utcap prove-dcalc ({femto})",
        "error = OpenSTA - ngspice into the pin; table part = OpenSTA - ngspice into an ideal capacitor of the "
        "range end; pin part = ngspice into that capacitor - ngspice into the pin",
        "",
        f"{'cell':<24} {'pin':<7}{'edge':<6}{'analysis':<9}{'load':>9}{'OpenSTA':>10}{'ngspice':>10}{'error':>9}"
        f"{'table':>9}{'pin':>9}{'ratio':>8}  state",
    ]
    for row in rows:
        lines.append(
            f"{row.cell:<24} {row.pin:<7}{row.edge:<6}{row.analysis:<9}{row.load:>9.5f}{row.sta:>10.4f}"
            f"{row.spice:>10.4f}{row.error:>9.4f}{row.table_part:>9.4f}{row.pin_part:>9.4f}{row.ratio:>8.4f}  "
            f"{row.state or '-'}"
        )
    found = worst(rows, lambda r: r.ratio)
    lines += ["", f"driver_delay_worst_ratio = {found.ratio:.4f} ({found.cell} {found.pin} {found.edge} "
              f"{found.analysis})"]
    Path(path).write_text("\n".join(lines) + "\n")
    return found


# ----------------------------------------------------------------------------
# Timed path
# ----------------------------------------------------------------------------

def laddered(makers, runner):
    """Results of one job a maker, each job made again at the next level of
    the retry ladder while any of its runs fails; the last level's results
    stand."""
    results = [None] * len(makers)
    waiting = list(range(len(makers)))
    for level in range(len(LADDER)):
        for position, result in zip(waiting, runner([makers[position](level) for position in waiting])):
            results[position] = result
        waiting = [position for position in waiting
                   if not all(record["ok"] for record in results[position]["records"])]
        if not waiting:
            break
    return results


def written_path_cases(library, progress):
    """The path cases whose cell the library holds; a case whose cell was
    left out (a kit-median miss at SS) is named, and no case at all stops."""
    cases = []
    for cell_name, pin in PATH_CASES:
        if (Path(library) / f"{cell_name}.lib").is_file():
            cases.append((cell_name, pin))
        else:
            progress(f"note: the path case {cell_name} is not in {library}, so it is not timed")
    if not cases:
        raise UtcapError(f"{library} holds no cell of the path cases {', '.join(c for c, _ in PATH_CASES)}")
    return cases


def prove_path(context, runner, progress):
    """Rows of every case, edge and analysis, with the kit's own path."""
    driver_lib, _ = _written_libraries(context.library)
    states = range_states(context.results)
    cases = [_path_case(context, driver_lib, states, cell_name, pin)
             for cell_name, pin in written_path_cases(context.library, progress)]
    progress(f"timed path: OpenSTA done for {len(cases)} cases, ngspice next")
    makers = [maker for case in cases for maker in case["makers"]]
    results = laddered(makers, runner)
    rows = []
    for case in cases:
        driven = _driven([results[makers.index(maker)] for maker in case["makers"]], f"{case['cell']} path runs")
        for edge in ("rise", "fall"):
            for analysis, end in ENDS.items():
                label, history = case["labels"][(edge, end)]
                spice = driven[(case["pin"], edge, label, history)]["delay_s"] / case["header"].time_second
                rows.append(PathRow(case["cell"], edge, ANALYSES[analysis], f"{label or '-'} ({history})",
                                    case["arrivals"][("utcap", edge, analysis)], spice,
                                    case["arrivals"][("kit", edge, analysis)]))
    return rows


def _path_case(context, driver_lib, states, cell_name, pin):
    """OpenSTA's arrivals of one case, with the project's and the kit's
    Liberty, and one ngspice job a run."""
    path = context.library / f"{cell_name}.lib"
    if not path.is_file():
        raise UtcapError(f"the path case {cell_name} has no written library {path}")
    if cell_name not in states or pin not in states[cell_name]:
        raise UtcapError(f"ranges.json holds no states of {cell_name} {pin}")
    entry = context.entry(cell_name)
    header = entry["header"]
    cell = entry["cell"]

    folder = context.work / "path" / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "path_top.v"
    netlist.write_text(path_netlist(cell_name, pin, cell.inputs))
    arrivals = {}
    for source, libraries in (
        ("utcap", [str(driver_lib), str(path)]),
        ("kit", [str(context.kit_liberty(DRIVER, "INVBUF")), str(context.kit_liberty(cell_name, "SEQ"))]),
    ):
        text = run_sta(TCL / "path.tcl", {
            "UTCAP_LIBERTY": " ".join(libraries),
            "UTCAP_NETLIST": str(netlist),
            "UTCAP_TOP": "path_top",
            "UTCAP_SLEW": f"{header.nominal_slew:g}",
            "UTCAP_INPUT": "path_in",
            "UTCAP_ENDPOINT": f"x1/{pin}",
        }, folder, f"path_{source}")
        for key, lines in _sections(text, "path").items():
            arrivals[(source,) + key] = parse_arrival(lines, f"{cell_name} {source} {key[0]} {key[1]}")
    for source in ("utcap", "kit"):
        for edge in ("rise", "fall"):
            for analysis in ANALYSES:
                if (source, edge, analysis) not in arrivals:
                    raise UtcapError(f"{cell_name}: OpenSTA printed no {analysis} {edge} path with the {source} "
                                     "Liberty")

    labels = {}
    for edge in ("rise", "fall"):
        for end in ("lower", "upper"):
            try:
                found = states[cell_name][pin][edge][end]
                labels[(edge, end)] = (found["label"], found["history"])
            except KeyError:
                raise UtcapError(f"ranges.json holds no {end} end of {cell_name} {pin} {edge}") from None
    runs = runs_for(cell, {(pin, edge) + state for (edge, _), state in labels.items()})

    def maker(index, run):
        return lambda level: match_job(cell, entry["ports"], [run], header, context.models, entry["netlist"],
                                       context.driver_netlist, context.osdi, level=level,
                                       name=f"{cell_name}.path.r{index}.l{level}", stages=PATH_STAGES,
                                       fanout=PATH_FANOUT)

    makers = [maker(index, run) for index, run in enumerate(runs)]
    return {"cell": cell_name, "pin": pin, "header": header, "labels": labels, "arrivals": arrivals, "makers": makers}


def path_report(rows, path):
    lines = [
        f"timed path of two {DRIVER} stages into four clock pins, OpenSTA against ngspice, written by utcap "
        "prove-path (delays in the library's time unit)",
        "early analysis against ngspice with the pins in the state of the lower end, late against the upper end; "
        "the kit column times the same path with the kit's own Liberty and gates nothing",
        "",
        f"{'case':<24} {'edge':<6}{'analysis':<9}{'OpenSTA':>10}{'ngspice':>10}{'error %':>9}{'kit':>10}"
        f"{'kit %':>8}  state",
    ]
    for row in rows:
        lines.append(f"{row.case:<24} {row.edge:<6}{row.analysis:<9}{row.sta:>10.4f}{row.spice:>10.4f}"
                     f"{row.error_pct:>9.3f}{row.kit:>10.4f}{row.kit_error_pct:>8.3f}  {row.state or '-'}")
    found = worst(rows, lambda r: r.error_pct)
    kit = worst(rows, lambda r: r.kit_error_pct)
    lines += ["", f"timed_path_worst_error_pct = {found.error_pct:.4f} ({found.case} {found.edge} {found.analysis})",
              f"kit_path_worst_error_pct = {kit.kit_error_pct:.4f} ({kit.case} {kit.edge} {kit.analysis})"]
    Path(path).write_text("\n".join(lines) + "\n")
    return found, kit


# ----------------------------------------------------------------------------
# Context of a proof run
# ----------------------------------------------------------------------------

class ProofContext:
    """The written library, the characteriser's states and the kit inputs
    that a proof reads."""

    def __init__(self, kit, catalogue, corner, build):
        self.kit = kit
        self.corner = corner
        self.library = build.lib(corner).resolve()
        self.results = build.results(corner).resolve()
        self.work = (build.root / "prove" / corner.name).resolve()
        self.models = corner.models
        self.osdi = corner.osdi()
        self._catalogue = catalogue
        self._build = build
        self._entries = {}
        self.driver_netlist = kit_stage(kit, catalogue, [DRIVER], corner, build)[DRIVER]["driver"]

    def entry(self, cell):
        if cell not in self._entries:
            self._entries[cell] = kit_stage(self.kit, self._catalogue, [cell], self.corner, self._build)[cell]
        return self._entries[cell]

    def kit_liberty(self, cell, family):
        path = self.corner.liberty(flavour_of(cell), family)
        if family not in FAMILIES or not path.is_file():
            raise UtcapError(f"kit Liberty {path} does not exist")
        return path
