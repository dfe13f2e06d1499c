# ============================================================================
# direct.py   the direct runs' own decks and ngspice measures
# ============================================================================

import math
import re
from pathlib import Path

from . import UtcapError
from .match import DRIVEN_MAX_STEP, DRIVER, SWEEP_STEP
from .spice import STEP_LIMIT, deck_values, number, render, session_job, split_log
from .waveform import (
    FINE_STEP,
    MAX_STEP,
    OTHER_PIECES,
    RAMP_PIECES,
    STEP_TIME,
    TAIL_TIME,
    pwl,
    pwl_text,
    ramp_time,
    source_pwl,
)

EDGES = ("rise", "fall")

# ngspice 45 rounds the numbers of a meas line in the control block, and the
# result it stores, to seven significant digits (%e), whatever the deck
# writes; a window time that the rounding moves by more than this share of
# its window stops the run rather than measure another window
MEASURE_DIGITS = 7
WINDOW_SHIFT_SHARE = 1e-4

# a when measure of a threshold must agree with the time written into the
# deck within this, beside the seven-digit rounding
CROSSING_TOLERANCE = 1e-15

# a node is at its rail within this share of the supply
RAIL_SHARE = 0.01
STATE_SHARE = 0.10

# measures printed by one print command
PRINT_GROUP = 16

_VALUE = re.compile(r"^(m[a-z0-9_]+) = (\S+)$")


class DirectError(UtcapError):
    """A direct run whose measures do not give its figure."""


# ----------------------------------------------------------------------------
# Levels and times
# ----------------------------------------------------------------------------

def slew_levels(header, edge):
    """Lower and upper slew thresholds of an edge as fractions of the supply."""
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    if not 0 <= lower < upper <= 1:
        raise UtcapError(f"{header.source}: the {edge} slew thresholds are {lower * 100:g} % and {upper * 100:g} %")
    return lower, upper


def delay_level(header, kind, edge):
    """Input or output delay threshold of an edge as a fraction of the supply."""
    share = getattr(header, f"{kind}_threshold_pct_{edge}") / 100
    if not 0 < share < 1:
        raise UtcapError(f"{header.source}: the {kind} threshold of the {edge} edge is {share * 100:g} %")
    return share


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def pwl_crossing(corners, level, rising, after):
    """First time at or after `after` where straight pieces between the PWL
    corners reach level in the given direction."""
    for (time0, volt0), (time1, volt1) in zip(corners, corners[1:]):
        if time1 < after or volt0 == volt1:
            continue
        if (rising and volt0 < level <= volt1) or (not rising and volt0 > level >= volt1):
            moment = time0 + (level - volt0) * (time1 - time0) / (volt1 - volt0)
            if moment >= after:
                return moment
    direction = "rising" if rising else "falling"
    raise DirectError(f"the source never passes {level:.4g} V {direction} after {after:.6g} s")


def as_measured(value):
    """A number as ngspice's meas keeps it."""
    return float(f"{value:.{MEASURE_DIGITS - 1}e}")


def rounding(value):
    """Half a unit of the last digit that a meas keeps of value."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - MEASURE_DIGITS + 1)


def window(corners, edge, start, vdd, levels):
    """(opens, closes) of a measured edge of an ideal source: the times where
    it passes the first and the second slew threshold after start."""
    rising = edge == "rise"
    lower, upper = levels
    first, second = (lower, upper) if rising else (upper, lower)
    opens = pwl_crossing(corners, first * vdd, rising, start)
    closes = pwl_crossing(corners, second * vdd, rising, opens)
    for moment in (opens, closes):
        if abs(as_measured(moment) - moment) > WINDOW_SHIFT_SHARE * (closes - opens):
            raise DirectError(f"the window time {moment:.12g} s moves to {as_measured(moment):.12g} s in a meas line, "
                              f"more than {WINDOW_SHIFT_SHARE:g} of the {closes - opens:.4g} s window")
    return opens, closes


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def node(pin):
    return pin.lower()


def wiring(ports, names):
    """Deck nodes of a subcircuit's ports: supplies by name, the rest from names."""
    nodes = []
    for port in ports:
        if port.upper() in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in names:
            nodes.append(names[port])
        else:
            raise UtcapError(f"netlist port {port} has no node in the direct runs' deck")
    return nodes


def cell_nodes(cell, ports):
    names = {pin: node(pin) for pin in cell.inputs + cell.outputs}
    missing = set(names) - set(ports)
    if missing:
        raise UtcapError(f"{cell.name}: catalogue pins {sorted(missing)} are not ports of the kit netlist")
    return wiring(ports, names)


def probe(name):
    """Waveform of an expectation: an output pin, or storage:NODE inside the cell."""
    if name.startswith("storage:"):
        return f"v(xdut.{name.split(':', 1)[1].lower()})"
    return f"v({node(name)})"


def run_stop(run, header, slew):
    ramps = [ramp_time(header, edge, slew) for edge in EDGES]
    ramps += [ramp_time(header, m.edge, m.slew) for m in run.measures if m.slew is not None]
    return (len(run.steps) - 1) * STEP_TIME + max(ramps) + TAIL_TIME


def edge_checks(k, measure, pin_node, start, settled, lines, names):
    """find measures of the pin at both rails and of every expected node
    before edge k, added to lines and names; returns the edge's entry with
    what to hold each node to."""
    lines += [f"meas tran mb{k} find v({pin_node}) at={number(start)}",
              f"meas tran me{k} find v({pin_node}) at={number(settled)}"]
    names += [f"mb{k}", f"me{k}"]
    checks = []
    for count, (name, level) in enumerate(sorted(measure.expect.items())):
        label = f"m{k}s{count}"
        lines.append(f"meas tran {label} find {probe(name)} at={number(start)}")
        names.append(label)
        checks.append((label, name, level))
    return {"edge": measure.edge, "state": measure.state, "label": measure.label, "history": measure.history,
            "start": start, "checks": checks}


def print_lines(names):
    lines = ["echo UTCAP values"]
    for first in range(0, len(names), PRINT_GROUP):
        lines.append("print " + " ".join(names[first:first + PRINT_GROUP]))
    return lines


def end_line(probe_, stop):
    # the transient must reach its end; a find exactly at the last point is out of its interval
    return f"meas tran mend find {probe_} at={number(stop - 1e-12)}"


def open_run(index, cell, run, header, slew, source, invert):
    """The start of a run's block, every input source set by alter, and the
    PWL corners of each; invert drives a pin through an inverting driver."""
    lines, corners = [f"echo UTCAP point {index} begin"], {}
    for pin in cell.inputs:
        measures = run.measures if pin == run.pin else ()
        corners[pin] = source_pwl(run.steps, pin, measures, header, slew, header.voltage, invert=invert)
        lines.append(f"alter @{source}{node(pin)}[pwl] = [ {pwl_text(corners[pin], number)} ]")
    return lines, corners


def close_run(index, lines, names, probe_, stop):
    """The end of a run's block: the end check, the printed measures and the
    cleared plot; names gains the end check."""
    names.append("mend")
    return "\n".join(lines + [end_line(probe_, stop)] + print_lines(names)
                     + ["destroy all", "delete all", f"echo UTCAP point {index} end"])


def run_point(index, reader, cell, pin, vdd, names, edges):
    """What the reader of one run needs, with the edge, state and history of
    each measured edge for the runner's failure messages."""
    return {
        "index": index,
        "measure": reader,
        "data": "session.log",
        "cell": cell,
        "pin": pin,
        "vdd": vdd,
        "names": names,
        "edges": edges,
        "measures": [{"edge": m["edge"], "label": m["label"], "history": m["history"]} for m in edges],
    }


# ----------------------------------------------------------------------------
# Charge method
# ----------------------------------------------------------------------------

def charge_session(cell, ports, runs, header, models, netlist, osdi, level=0, slew=None, name=None):
    """One ngspice session of charge runs on the direct runs' deck."""
    vdd = header.voltage
    slew = header.nominal_slew if slew is None else slew
    sources = []
    for pin in cell.inputs:
        sources.append(f"v_{node(pin)} src_{node(pin)} 0 pwl(0 0 1 0)")
        sources.append(f"vam_{node(pin)} src_{node(pin)} {node(pin)} 0")

    blocks, points = [], []
    for index, run in enumerate(runs):
        stop = run_stop(run, header, slew)
        lines, corners = open_run(index, cell, run, header, slew, "v_", False)
        lines += [f"stop after {STEP_LIMIT}", f"tran 1e-12 {number(stop)} 0 {number(MAX_STEP)}"]

        pin_node, names, edges = node(run.pin), [], []
        for k, measure in enumerate(run.measures):
            start = measure.step * STEP_TIME
            levels = slew_levels(header, measure.edge)
            opens, closes = window(corners[run.pin], measure.edge, start, vdd, levels)
            rising = measure.edge == "rise"
            word = "rise" if rising else "fall"
            first, second = (levels[0], levels[1]) if rising else (levels[1], levels[0])
            reached = pwl_crossing(corners[run.pin], vdd if rising else 0.0, rising, closes)
            settled = min(reached + TAIL_TIME / 2, stop - 1e-12)
            lines += [
                f"meas tran mq{k} integ i(vam_{pin_node}) from={number(opens)} to={number(closes)}",
                f"meas tran mo{k} when v({pin_node})={first * vdd:.9g} {word}=1 td={number(start)}",
                f"meas tran mc{k} when v({pin_node})={second * vdd:.9g} {word}=1 td={number(start)}",
            ]
            names += [f"mq{k}", f"mo{k}", f"mc{k}"]
            entry = edge_checks(k, measure, pin_node, start, settled, lines, names)
            edges.append(dict(entry, opens=opens, closes=closes, swing=(levels[1] - levels[0]) * vdd,
                              slew=slew if measure.slew is None else measure.slew))
        blocks.append(close_run(index, lines, names, f"v({pin_node})", stop))
        points.append(run_point(index, read_charge, cell.name, run.pin, vdd, names, edges))
    deck = render(
        "verify_charge.sp",
        cell=cell.name,
        netlist=netlist,
        sources="\n".join(sources),
        ports=" ".join(cell_nodes(cell, ports)),
        runs="\n\n".join(blocks),
        pieces=RAMP_PIECES,
        other_pieces=OTHER_PIECES,
        fine_step=f"{FINE_STEP:g}",
        max_step=f"{MAX_STEP:g}",
        **deck_values(header, level, models),
    )
    return session_job(name or f"{cell.name}.direct.l{level}", cell.name, deck, osdi, points, level)


# ----------------------------------------------------------------------------
# Delay method
# ----------------------------------------------------------------------------

def sweep_values(count, first=0):
    return [index * SWEEP_STEP for index in range(first, count)]


def delay_lines(label, source, target, source_edge, edge, header, vdd, start):
    """trig and targ measures of a 50 % delay, and the arrival alone, each
    from its own edge."""
    launch = delay_level(header, "input", source_edge) * vdd
    arrive = delay_level(header, "output", edge) * vdd
    return [
        f"meas tran md{label} trig v({source}) val={launch:.9g} {source_edge}=1 td={number(start)} "
        f"targ v({target}) val={arrive:.9g} {edge}=1 td={number(start)}",
        f"meas tran ma{label} when v({target})={arrive:.9g} {edge}=1 td={number(start)}",
    ]


def driven_session(cell, ports, driver_ports, runs, header, models, netlist, driver_netlist, osdi, level=0,
                   name=None, sweep=(), driver=DRIVER):
    """One ngspice session that drives runs of a cell through the reference
    driver on the direct runs' deck, and then the capacitor sweep."""
    vdd = header.voltage
    slew = header.nominal_slew
    drivers = []
    for pin in cell.inputs:
        drive = f"drv_{node(pin)}"
        drivers.append(f"v_{drive} {drive} 0 pwl(0 0 1 0)")
        drivers.append(f"x{drive} {' '.join(wiring(driver_ports, driver_pins(drive, node(pin))))} {driver}")

    blocks, points = [], []
    for index, run in enumerate(runs):
        stop = run_stop(run, header, slew)
        lines, corners = open_run(index, cell, run, header, slew, "v_drv_", True)
        lines += [f"stop after {STEP_LIMIT}", f"tran 1e-12 {number(stop)} 0 {number(DRIVEN_MAX_STEP)}"]

        pin_node, names, edges = node(run.pin), [], []
        for k, measure in enumerate(run.measures):
            start = measure.step * STEP_TIME
            source_edge = other_edge(measure.edge)
            ramp_end = pwl_crossing(corners[run.pin], vdd if source_edge == "rise" else 0.0, source_edge == "rise",
                                    start)
            settled = min(ramp_end + TAIL_TIME, stop - 1e-12)
            lines += delay_lines(k, f"drv_{pin_node}", pin_node, source_edge, measure.edge, header, vdd, start)
            names += [f"md{k}", f"ma{k}"]
            edges.append(dict(edge_checks(k, measure, pin_node, start, settled, lines, names), slew=slew))
        blocks.append(close_run(index, lines, names, f"v({pin_node})", stop))
        points.append(run_point(index, read_driven, cell.name, run.pin, vdd, names, edges))

    files = {}
    if sweep:
        index = len(runs)
        files["sweep.sp"] = sweep_deck(header, slew, vdd, sweep, models, driver_netlist, driver_ports, level, driver)
        block, names = sweep_block(index, sweep, header, vdd)
        blocks.append(block)
        points.append({
            "index": index,
            "measure": read_sweep,
            "data": "session.log",
            "cell": cell.name,
            "vdd": vdd,
            "names": names,
            "sweep": list(sweep),
            "slew": slew,
        })

    deck = render(
        "verify_driven.sp",
        cell=cell.name,
        driver_netlist=driver_netlist,
        netlist=netlist,
        drivers="\n".join(drivers),
        ports=" ".join(cell_nodes(cell, ports)),
        runs="\n\n".join(blocks),
        pieces=RAMP_PIECES,
        other_pieces=OTHER_PIECES,
        fine_step=f"{FINE_STEP:g}",
        max_step=f"{DRIVEN_MAX_STEP:g}",
        **deck_values(header, level, models),
    )
    return session_job(name or f"{cell.name}.direct.match.l{level}", cell.name, deck, osdi, points, level, files)


def driver_pins(source, target):
    """The reference driver's input and output, by their kit port names."""
    return {"A": source, "Y": target}


def sweep_deck(header, slew, vdd, sweep, models, driver_netlist, driver_ports, level, driver=DRIVER):
    """The sweep circuit: its source falls at the first step and rises at the
    second, each with the ramp of its own edge."""
    ramps = {1: ramp_time(header, "fall", slew), 2: ramp_time(header, "rise", slew)}
    corners = pwl([1, 0, 1], ramps, vdd, {1, 2})
    loads = []
    for index, value in enumerate(sweep):
        loads.append(f"xsweep{index} {' '.join(wiring(driver_ports, driver_pins('sweep', f'load{index}')))} {driver}")
        loads.append(f"cload{index} load{index} 0 {number(value)}")
    return render(
        "verify_sweep.sp",
        driver=driver,
        driver_netlist=driver_netlist,
        stimulus=pwl_text(corners, number),
        loads="\n".join(loads),
        **deck_values(header, level, models),
    )


def sweep_block(index, sweep, header, vdd):
    stop = 3 * STEP_TIME
    lines = [f"echo UTCAP point {index} begin", "source sweep.sp", f"stop after {STEP_LIMIT}",
             f"tran 1e-12 {number(stop)} 0 {number(DRIVEN_MAX_STEP)}"]
    names = []
    for load in range(len(sweep)):
        for edge, start in (("rise", STEP_TIME), ("fall", 2 * STEP_TIME)):
            label = f"{load}{edge[0]}"
            lines += delay_lines(label, "sweep", f"load{load}", other_edge(edge), edge, header, vdd, start)
            lines += [
                f"meas tran mb{label} find v(load{load}) at={number(start)}",
                f"meas tran me{label} find v(load{load}) at={number(start + STEP_TIME - 1e-12)}",
            ]
            names += [f"md{label}", f"ma{label}", f"mb{label}", f"me{label}"]
    return close_run(index, lines, names, "v(sweep)", stop), names


# ----------------------------------------------------------------------------
# Reading the measures
# ----------------------------------------------------------------------------

def run_values(log, point):
    """{name: value} that the print lines of one run give, every name of the
    point there once and finite."""
    log = Path(log)
    if not log.is_file():
        raise DirectError(f"{point['cell']}: session log {log} was not written")
    _, runs = split_log(log.read_text(errors="replace"))
    lines = runs.get(point["index"])
    if lines is None or "UTCAP values" not in [line.strip() for line in lines]:
        raise DirectError(f"{point['cell']}: run {point['index']} printed no measures")
    found = {}
    start = [line.strip() for line in lines].index("UTCAP values")
    for line in lines[start + 1:]:
        text = line.strip()
        if not text or text == "UTCAP end":
            continue
        match = _VALUE.match(text)
        if match is None:
            raise DirectError(f"{point['cell']}: run {point['index']} printed a line that is no measure: '{text}'")
        name, value = match.groups()
        if name in found:
            raise DirectError(f"{point['cell']}: run {point['index']} printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise DirectError(f"{point['cell']}: run {point['index']} printed {name} = {value}") from None
    missing = [name for name in point["names"] if name not in found]
    if missing:
        raise DirectError(f"{point['cell']}: run {point['index']} printed no value of {', '.join(missing)}")
    extra = sorted(set(found) - set(point["names"]))
    if extra:
        raise DirectError(f"{point['cell']}: run {point['index']} printed measures it never asked for: "
                          f"{', '.join(extra)}")
    bad = [name for name in point["names"] if not math.isfinite(found[name])]
    if bad:
        raise DirectError(f"{point['cell']}: run {point['index']} gave values that are not finite: {', '.join(bad)}")
    return found


def at_rail(value, rail, vdd, share, what):
    if abs(value - rail) > share * vdd:
        raise DirectError(f"{what} is {value:.4f} V where it must be within {share * 100:g} % of {rail:.3f} V")


def check_states(values, edge, vdd, where):
    for label, name, level in edge["checks"]:
        if abs(values[label] - level * vdd) > STATE_SHARE * vdd:
            raise DirectError(f"{where}: state check failed, {name} is {values[label]:.4f} V before the edge where "
                              f"the state needs {level * vdd:.3f} V")


def checked_edges(values, point):
    """Each measured edge of a run whose state and rails passed, as its
    number, its entry and the fields that every record of it carries."""
    vdd = point["vdd"]
    for k, edge in enumerate(point["edges"]):
        where = f"{point['cell']} pin {point['pin']} {edge['edge']} in state {edge['label']} ({edge['history']})"
        rising = edge["edge"] == "rise"
        check_states(values, edge, vdd, where)
        at_rail(values[f"mb{k}"], 0.0 if rising else vdd, vdd, RAIL_SHARE, f"{where}: the pin before its edge")
        at_rail(values[f"me{k}"], vdd if rising else 0.0, vdd, RAIL_SHARE, f"{where}: the pin after its edge")
        fields = {name: edge[name] for name in ("edge", "state", "label", "history", "slew")}
        yield k, edge, where, dict(fields, cell=point["cell"], pin=point["pin"])


def read_charge(log, point):
    """Records of every measured edge of one charge run."""
    values = run_values(log, point)
    records = []
    for k, edge, where, fields in checked_edges(values, point):
        for label, written in ((f"mo{k}", edge["opens"]), (f"mc{k}", edge["closes"])):
            if abs(values[label] - written) > CROSSING_TOLERANCE + rounding(written):
                raise DirectError(f"{where}: the pin crossed its threshold at {values[label]:.9e} s, not at "
                                  f"{written:.9e} s where the source was written to cross it")
        charge = values[f"mq{k}"]
        value = (charge if edge["edge"] == "rise" else -charge) / edge["swing"]
        if not math.isfinite(value) or value <= 0:
            raise DirectError(f"{where}: charge {charge:.4g} C between {edge['opens']:.6g} s and {edge['closes']:.6g} s "
                              "is not a positive capacitance")
        records.append(dict(fields, method="charge", capacitance_f=value, charge_c=charge,
                            window_s=[edge["opens"], edge["closes"]]))
    return records


def delay_record(values, label, start, where):
    """The 50 % delay of one edge, with its arrival inside the step of its edge."""
    delay, arrival = values[f"md{label}"], values[f"ma{label}"]
    if not start - rounding(start) <= arrival <= start + STEP_TIME:
        raise DirectError(f"{where}: the output threshold is crossed at {arrival:.6g} s, outside the step from "
                          f"{start:.6g} s")
    if not abs(delay) < STEP_TIME:
        raise DirectError(f"{where}: the delay of {delay:.4g} s is longer than a step")
    return delay


def read_driven(log, point):
    """Records of every measured edge of one driven run."""
    values = run_values(log, point)
    return [dict(fields, method="driven", delay_s=delay_record(values, k, edge["start"], where))
            for k, edge, where, fields in checked_edges(values, point)]


def read_sweep(log, point):
    """The driver's delay into every capacitor of the sweep, both edges."""
    values = run_values(log, point)
    vdd = point["vdd"]
    records = []
    for load, value in enumerate(point["sweep"]):
        for edge, start in (("rise", STEP_TIME), ("fall", 2 * STEP_TIME)):
            label = f"{load}{edge[0]}"
            where = f"{point['cell']} sweep {value * 1e15:.3f} fF {edge}"
            rising = edge == "rise"
            at_rail(values[f"mb{label}"], 0.0 if rising else vdd, vdd, RAIL_SHARE, f"{where}: the load before its edge")
            at_rail(values[f"me{label}"], vdd if rising else 0.0, vdd, RAIL_SHARE, f"{where}: the load after its edge")
            records.append({
                "method": "sweep",
                "cell": point["cell"],
                "edge": edge,
                "capacitance_f": value,
                "delay_s": delay_record(values, label, start, where),
                "slew": point["slew"],
            })
    return records


# ----------------------------------------------------------------------------
# Matched capacitance
# ----------------------------------------------------------------------------

class OutsideSweep(DirectError):
    """A pin delay that the sweep does not bracket; above tells which side."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


def matched(delay, points, where):
    """The capacitance of the sweep whose delay equals delay, by a straight
    line in the interval that brackets it; points are (farad, seconds)."""
    points = sorted(points)
    if len(points) < 2:
        raise DirectError(f"{where}: the sweep holds {len(points)} points")
    for (c0, d0), (c1, d1) in zip(points, points[1:]):
        if c1 == c0:
            raise DirectError(f"{where}: the sweep holds {c0:.4g} F twice")
        if d1 <= d0:
            raise DirectError(f"{where}: the sweep delay falls from {d0:.6g} s at {c0:.4g} F to {d1:.6g} s at "
                              f"{c1:.4g} F")
    if not points[0][1] <= delay <= points[-1][1]:
        raise OutsideSweep(f"{where}: delay {delay:.6g} s lies outside the sweep, {points[0][1]:.6g} s at "
                           f"{points[0][0]:.4g} F to {points[-1][1]:.6g} s at {points[-1][0]:.4g} F",
                           delay > points[-1][1])
    for (c0, d0), (c1, d1) in zip(points, points[1:]):
        if d0 <= delay <= d1:
            return c0 + (delay - d0) / (d1 - d0) * (c1 - c0)
    raise DirectError(f"{where}: no sweep interval holds {delay:.6g} s")


def sweep_curves(records):
    curves = {edge: [] for edge in EDGES}
    for record in records:
        if record["method"] == "sweep":
            curves[record["edge"]].append((record["capacitance_f"], record["delay_s"]))
    return curves


def matched_records(cell, records):
    """One record a driven run, with its matched capacitance."""
    curves = sweep_curves(records)
    found = []
    for record in records:
        if record["method"] != "driven":
            continue
        where = f"{cell} pin {record['pin']} {record['edge']} in state {record['label']} ({record['history']})"
        found.append(dict(record, method="matched", capacitance_f=matched(record["delay_s"], curves[record["edge"]],
                                                                          where)))
    return found


def unbracketed(cell, records):
    """Edges whose pin delays lie above the sweep; one below it stops the cell."""
    curves = sweep_curves(records)
    above = set()
    for record in records:
        if record["method"] != "driven":
            continue
        where = f"{cell} pin {record['pin']} {record['edge']} in state {record['label']} ({record['history']})"
        try:
            matched(record["delay_s"], curves[record["edge"]], where)
        except OutsideSweep as error:
            if not error.above:
                raise
            above.add(record["edge"])
    return above
