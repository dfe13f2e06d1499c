# ============================================================================
# anchor.py   one transient with charge, driven and ladder copies
# ============================================================================

import math
from copy import deepcopy

from . import UtcapError
from .charge import measure_entries, measure_run, node, port_nodes, run_ramps, run_stop, state_columns
from .match import DRIVEN_MAX_STEP, DRIVER, _includes, _input_edge, edge_gap, measure_driven, measure_sweep
from .spice import STEP_LIMIT, deck_values, number, render, session_job
from .states import EDGES
from .waveform import (
    FINE_STEP,
    RAMP_PIECES,
    STEP_TIME,
    MeasurementError,
    delay_levels,
    edge_thresholds,
    pwl,
    ramp_time,
    source_pwl,
)

DATA = "anchor.dat"

# PWL corners on each continuation line of a source
CORNERS_PER_LINE = 6


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _check(cell, charge_runs, driven_runs, ladder, slew):
    if not charge_runs and not driven_runs:
        raise UtcapError(f"{cell.name}: the anchor holds no charge run and no driven run")
    for kind, runs in (("charge", charge_runs), ("driven", driven_runs)):
        for index, run in enumerate(runs):
            where = f"{cell.name}: {kind} run {index}"
            if run.cell != cell.name:
                raise UtcapError(f"{where} is a run of {run.cell}")
            if run.pin not in cell.inputs:
                raise UtcapError(f"{where} measures {run.pin}, which is not an input of the cell")
            if not run.measures:
                raise UtcapError(f"{where} (pin {run.pin}) has no measured edge")
            for measure in run.measures:
                if not 1 <= measure.step < len(run.steps):
                    raise UtcapError(f"{where} (pin {run.pin}) measures step {measure.step} of its "
                                     f"{len(run.steps)} steps")
    if not ladder:
        raise UtcapError(f"{cell.name}: the anchor's capacitor ladder is empty")
    for value in ladder:
        if not _positive(value):
            raise UtcapError(f"{cell.name}: the capacitor ladder holds {value!r} F, which is not a positive "
                             "finite value")
    if not _positive(slew):
        raise UtcapError(f"{cell.name}: the anchor slew {slew!r} ps is not a positive finite value")


def _positive(value):
    try:
        return math.isfinite(float(value)) and float(value) > 0
    except (TypeError, ValueError):
        return False


def first_step(run):
    return min(measure.step for measure in run.measures)


def aligned(runs, step, slew):
    """Copies of runs held at their first vector for as many more steps as
    bring the first measured edge of each to step. A measure without its
    own slew takes slew."""
    found = []
    for run in runs:
        extra = step - first_step(run)
        copied = deepcopy(run)
        copied.steps = [dict(run.steps[0]) for _ in range(extra)] + copied.steps
        for measure in copied.measures:
            measure.step += extra
            if measure.slew is None:
                measure.slew = slew
        found.append(copied)
    return found


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def _source(name, plus, corners):
    """A PWL voltage source from plus to ground, its corners on
    continuation lines."""
    words = [f"{number(time)} {number(level)}" for time, level in corners]
    lines = [f"{name} {plus} 0 pwl("]
    for first in range(0, len(words), CORNERS_PER_LINE):
        lines.append("+ " + " ".join(words[first:first + CORNERS_PER_LINE]))
    lines.append("+ )")
    return lines


def _names(copy_index):
    return f"xcopy{copy_index}", f"_copy{copy_index}"


def _cell_line(cell, ports, instance, suffix):
    nodes = [name if name in ("vdd", "vss") else name + suffix for name in port_nodes(cell, ports)]
    return f"{instance} {' '.join(nodes)} {cell.name}"


def _charge_copy(cell, ports, run, copy_index, header, slew, stop):
    instance, suffix = _names(copy_index)
    vdd = header.voltage
    lines = [f"* copy {copy_index}: charge method, pin {run.pin}"]
    for pin in cell.inputs:
        name = node(pin) + suffix
        measures = run.measures if pin == run.pin else ()
        corners = source_pwl(run.steps, pin, measures, header, header.nominal_slew, vdd, RAMP_PIECES, FINE_STEP)
        lines += _source(f"v_{name}", f"src_{name}", corners)
        lines.append(f"vam_{name} src_{name} {name} 0")
    lines.append(_cell_line(cell, ports, instance, suffix))

    pin = node(run.pin) + suffix
    columns = [f"v({pin})", f"i(vam_{pin})"] + [f"v({node(out)}{suffix})" for out in cell.outputs]
    probes = sorted({key.split(":", 1)[1] for m in run.measures for key in m.expect if key.startswith("storage:")})
    columns += [f"v({instance}.{probe.lower()})" for probe in probes]
    point = {
        "copy": copy_index,
        "measure": measure_run,
        "cell": cell.name,
        "pin": run.pin,
        "vdd": vdd,
        "stop": stop,
        "columns": columns,
        "instance": instance,
        "suffix": suffix,
        "thresholds": edge_thresholds(header),
        "measures": measure_entries(run, run_ramps(run, header, slew), slew),
    }
    return lines, columns, point


def _driven_copy(cell, ports, run, copy_index, header, slew, stop):
    instance, suffix = _names(copy_index)
    vdd = header.voltage
    lines = [f"* copy {copy_index}: delay method, pin {run.pin}"]
    for pin in cell.inputs:
        drive, name = f"drive_{node(pin)}{suffix}", node(pin) + suffix
        measures = run.measures if pin == run.pin else ()
        corners = source_pwl(run.steps, pin, measures, header, header.nominal_slew, vdd, RAMP_PIECES, FINE_STEP,
                             True)
        lines += _source(f"v_{drive}", drive, corners)
        lines.append(f"xdrv1_{name} vss vdd {drive} {name} {DRIVER}")
    lines.append(_cell_line(cell, ports, instance, suffix))

    chain = [f"v(drive_{node(run.pin)}{suffix})", f"v({node(run.pin)}{suffix})"]
    point = {
        "copy": copy_index,
        "measure": measure_driven,
        "cell": cell.name,
        "pin": run.pin,
        "vdd": vdd,
        "stop": stop,
        "chain": chain,
        "inverting": True,
        "fanout": 1,
        "instances": [(instance, suffix)],
        "thresholds": edge_thresholds(header),
        "levels": delay_levels(header),
        "measures": measure_entries(run, run_ramps(run, header, slew), slew),
    }
    return lines, point


def _ladder(cell, ladder, copy_index, header, slew, step, gap, stop):
    """Driver copies into the ladder's capacitors from one source, which
    falls at step and rises one gap later, so the loads see a rising and
    then a falling edge."""
    vdd = header.voltage
    steps = round(gap / STEP_TIME)
    ramps = {step: ramp_time(header, "fall", slew), step + steps: ramp_time(header, "rise", slew)}
    corners = pwl([1] * step + [0] * steps + [1], ramps, vdd, set(ramps), RAMP_PIECES, FINE_STEP)
    lines = [f"* copy {copy_index}: {len(ladder)} driver copies into capacitors"] + _source("v_sweep", "sweep", corners)
    for index, value in enumerate(ladder):
        lines.append(f"xsweep{index} vss vdd sweep load{index} {DRIVER}")
        lines.append(f"cload{index} load{index} 0 {number(float(value))}")

    start = step * STEP_TIME
    columns = ["v(sweep)"] + [f"v(load{index})" for index in range(len(ladder))]
    point = {
        "copy": copy_index,
        "measure": measure_sweep,
        "cell": cell.name,
        "vdd": vdd,
        "stop": stop,
        "sweep": [float(value) for value in ladder],
        "thresholds": edge_thresholds(header),
        "levels": delay_levels(header),
        "starts": {"rise": start, "fall": start + gap},
        "window": gap,
        "ramps": {edge: ramp_time(header, _input_edge(edge, True), slew) for edge in EDGES},
        "slew": slew,
    }
    return lines, columns, point


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

def anchor_job(cell, ports, charge_runs, driven_runs, ladder, header, models, netlist, driver_netlist, osdi, slew,
               level=0, name=None):
    """One ngspice session of one transient that measures every charge run
    and every driven run of a cell on its own copy, and the driver's delay
    into every capacitor of the ladder.

    slew (library time units) drives the ladder and every measured edge
    without its own slew; the other edges ramp at the header's nominal
    slew. The session's one point returns the records of every copy, each
    with its copy number."""
    _check(cell, charge_runs, driven_runs, ladder, slew)
    step = max(first_step(run) for run in [*charge_runs, *driven_runs])
    charge_runs, driven_runs = aligned(charge_runs, step, slew), aligned(driven_runs, step, slew)
    gap = edge_gap(max(ramp_time(header, edge, slew) for edge in EDGES))

    # one transient to the end of the latest copy
    default = {edge: ramp_time(header, edge, header.nominal_slew) for edge in EDGES}
    stops = [run_stop(run, {**default, **run_ramps(run, header, slew)}) for run in charge_runs + driven_runs]
    stop = max(stops + [step * STEP_TIME + 2 * gap])

    groups = {"charge": [], "driven": []}
    columns, copies = [], []
    for copy_index, run in enumerate(charge_runs):
        lines, found, point = _charge_copy(cell, ports, run, copy_index, header, slew, stop)
        groups["charge"].append("\n".join(lines))
        columns += found
        copies.append(point)
    for copy_index, run in enumerate(driven_runs, start=len(charge_runs)):
        lines, point = _driven_copy(cell, ports, run, copy_index, header, slew, stop)
        groups["driven"].append("\n".join(lines))
        columns += point["chain"]
        for measure in point["measures"]:
            columns += state_columns(measure["expect"], *_names(copy_index)).values()
        copies.append(point)
    lines, found, point = _ladder(cell, ladder, len(copies), header, slew, step, gap, stop)
    columns += found
    copies.append(point)

    deck = render(
        "anchor.sp",
        cell=cell.name,
        includes=_includes(models, [driver_netlist, netlist]),
        charge="\n\n".join(groups["charge"]),
        driven="\n\n".join(groups["driven"]),
        ladder="\n".join(lines),
        step_limit=STEP_LIMIT,
        stop=number(stop),
        max_step=number(DRIVEN_MAX_STEP),
        data=DATA,
        columns=" ".join(dict.fromkeys(columns)),
        **deck_values(header, level, models),
    )
    points = [{"index": 0, "measure": measure_anchor, "data": DATA, "cell": cell.name, "stop": stop,
               "copies": copies}]
    return session_job(name or f"{cell.name}.anchor.l{level}", cell.name, deck, osdi, points, level)


def measure_anchor(data, point):
    """Records of every copy of the anchor, each with its copy number."""
    records = []
    for part in point["copies"]:
        try:
            found = part["measure"](data, part)
        except UtcapError as error:
            raise MeasurementError(f"anchor copy {part['copy']}: {error}") from None
        records += [dict(record, copy=part["copy"]) for record in found]
    return records
