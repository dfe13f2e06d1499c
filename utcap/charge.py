# ============================================================================
# charge.py   threshold crossings, window integration, pin charge
# ============================================================================

import math
from pathlib import Path

import numpy

from . import UtcapError
from .spice import LADDER, STEP_LIMIT, number, render, spiceinit


class MeasurementError(UtcapError):
    """A waveform that does not give the expected figure."""


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames; every named column must be there and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform {path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"waveform {path} holds {max(len(lines) - 1, 0)} points")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"waveform {path} has no time column in its first line")
    for number, line in enumerate(lines[1:], start=2):
        if len(line.split()) != len(names):
            raise MeasurementError(f"waveform {path} line {number} has {len(line.split())} values for {len(names)} columns")
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"waveform {path} has a line that is not numbers: {error}") from None
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"waveform {path} holds a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"waveform {path} has time points out of order")
    result = {"time": data[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise MeasurementError(f"waveform {path} has no column {column}")
        result[column] = data[:, names.index(column.lower())]
    return result


# ----------------------------------------------------------------------------
# Crossings and integrals
# ----------------------------------------------------------------------------

def crossing(time, value, level, rising, start=None, stop=None):
    """First time in [start, stop] where value crosses level in the given
    direction, interpolated linearly between time points."""
    time = numpy.asarray(time)
    value = numpy.asarray(value)
    lo = time[0] if start is None else start
    hi = time[-1] if stop is None else stop
    for index in range(1, len(time)):
        if time[index] < lo or time[index - 1] > hi:
            continue
        before, after = value[index - 1] - level, value[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if lo <= moment <= hi:
                return float(moment)
    direction = "rising" if rising else "falling"
    raise MeasurementError(
        f"no {direction} crossing of {level:.4g} between {lo:.4g} s and {hi:.4g} s"
    )


def integrate(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with the end points
    interpolated on the waveform."""
    time = numpy.asarray(time)
    value = numpy.asarray(value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"integration window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, value)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


def value_at(time, value, moment):
    time = numpy.asarray(time)
    if not (time[0] <= moment <= time[-1]):
        raise MeasurementError(f"no waveform at {moment:.4g} s")
    return float(numpy.interp(moment, time, value))


# ----------------------------------------------------------------------------
# Pin charge
# ----------------------------------------------------------------------------

def thresholds(header, edge):
    """Lower and upper slew thresholds of an edge as fractions of the supply."""
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    if not 0 <= lower < upper <= 1:
        raise UtcapError(f"{header.source}: slew thresholds of the {edge} edge are {lower} and {upper}")
    return lower, upper


def ramp_time(header, edge, slew):
    """Rail-to-rail time of a linear ramp whose threshold-to-threshold time is
    the library slew (in time units), in seconds."""
    lower, upper = thresholds(header, edge)
    return slew * header.slew_derate_from_library * header.time_second / (upper - lower)


def window_capacitance(time, voltage, current, edge, vdd, lower, upper, start, stop):
    """Capacitance in farad from the charge into the pin between the lower and
    upper threshold crossings of its own voltage."""
    rising = edge == "rise"
    first, second = (lower, upper) if rising else (upper, lower)
    opens = crossing(time, voltage, first * vdd, rising, start, stop)
    closes = crossing(time, voltage, second * vdd, rising, opens, stop)
    charge = integrate(time, current, opens, closes)
    swing = (upper - lower) * vdd
    value = charge / swing if rising else -charge / swing
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(
            f"{edge} edge moved charge {charge:.4g} C into the pin between {opens:.4g} s and "
            f"{closes:.4g} s, which is not a positive capacitance"
        )
    return value, opens, closes, charge


# ----------------------------------------------------------------------------
# Sessions of charge runs
# ----------------------------------------------------------------------------

# run timing, in seconds
STEP_TIME = 200e-12
TAIL_TIME = 100e-12
MAX_STEP = 20e-12
# a measured ramp is split into this many straight pieces, so that each
# corner is a breakpoint and the window is resolved whatever the step
RAMP_PIECES = 32
# other input edges are split too; a 20 ps step across a whole 50 ps edge
# has left the BSIM-CMG solution where Newton fails at every later step
OTHER_PIECES = 8
# flat corners after every edge keep the step fine while the cell switches
FINE_STEP = 5e-12
SETTLE_WINDOW = 100e-12
# a state check passes within this share of the supply from its rail
CHECK_SHARE = 0.10


def _node(pin):
    return pin.lower()


def _pwl(pin, run, measured, ramps, vdd, pieces, fine_step):
    """PWL corners of one input over a run: each change starts at its step's
    time and ramps rail to rail; the measured pin's edges are split."""
    points = [(0.0, run.steps[0][pin] * vdd)]
    for index in range(1, len(run.steps)):
        old, new = run.steps[index - 1][pin], run.steps[index][pin]
        if old == new:
            continue
        start = index * STEP_TIME
        length = ramps["rise" if new > old else "fall"]
        count = pieces if (pin == run.pin and index in measured) else OTHER_PIECES
        for piece in range(count + 1):
            share = piece / count
            points.append((start + share * length, (old + (new - old) * share) * vdd))
        moment = start + length + fine_step
        while moment < start + length + SETTLE_WINDOW:
            points.append((moment, new * vdd))
            moment += fine_step
    return points


def charge_job(cell, ports, runs, header, models, netlist, osdi, level=0, slew=None, name=None, refine=1):
    """One ngspice session job that measures the given runs of one cell;
    refine divides every step control (the step study uses 2)."""
    pieces, max_step, fine_step = RAMP_PIECES * refine, MAX_STEP / refine, FINE_STEP / refine
    vdd = header.voltage
    slew = header.nominal_slew if slew is None else slew
    ramps = {edge: ramp_time(header, edge, slew) for edge in ("rise", "fall")}
    sources = []
    for pin in cell.inputs:
        node = _node(pin)
        sources.append(f"v_{node} src_{node} 0 pwl(0 0 1 0)")
        sources.append(f"vam_{node} src_{node} {node} 0")
    port_nodes = []
    for port in ports:
        if port.upper() in ("VDD", "VSS"):
            port_nodes.append(port.lower())
        elif port in cell.inputs or port in cell.outputs:
            port_nodes.append(_node(port))
        else:
            raise UtcapError(f"{cell.name}: netlist port {port} is not a pin of the catalogue")
    missing = set(cell.inputs + cell.outputs) - set(ports)
    if missing:
        raise UtcapError(f"{cell.name}: catalogue pins {sorted(missing)} are not ports of the kit netlist")

    blocks, points = [], []
    for index, run in enumerate(runs):
        measured = {measure.step for measure in run.measures}
        stop = (len(run.steps) - 1) * STEP_TIME + max(ramps.values()) + TAIL_TIME
        lines = [f"echo UTCAP point {index} begin"]
        for pin in cell.inputs:
            corners = _pwl(pin, run, measured, ramps, vdd, pieces, fine_step)
            values = " ".join(f"{number(time)} {number(level_)}" for time, level_ in corners)
            lines.append(f"alter @v_{_node(pin)}[pwl] = [ {values} ]")
        columns = [f"v({_node(run.pin)})", f"i(vam_{_node(run.pin)})"] + [f"v({_node(out)})" for out in cell.outputs]
        probes = sorted({key.split(":", 1)[1] for m in run.measures for key in m.expect if key.startswith("storage:")})
        columns += [f"v(x1.{node.lower()})" for node in probes]
        data = f"run{index}.dat"
        lines += [
            f"stop after {STEP_LIMIT}",
            f"tran 1e-12 {number(stop)} 0 {number(max_step)}",
            f"wrdata {data} {' '.join(columns)}",
            "destroy all",
            "delete all",
            f"echo UTCAP point {index} end",
        ]
        blocks.append("\n".join(lines))
        points.append(
            {
                "index": index,
                "kind": "charge",
                "data": data,
                "cell": cell.name,
                "pin": run.pin,
                "vdd": vdd,
                "stop": stop,
                "slew": slew,
                "columns": columns,
                "thresholds": {edge: thresholds(header, edge) for edge in ("rise", "fall")},
                "measures": [
                    {
                        "edge": m.edge,
                        "state": m.state,
                        "label": m.label,
                        "expect": m.expect,
                        "start": m.step * STEP_TIME,
                        "ramp": ramps[m.edge],
                    }
                    for m in run.measures
                ],
            }
        )
    deck = render(
        "charge.sp",
        cell=cell.name,
        corner=header.corner,
        level=level,
        models=models,
        netlist=netlist,
        temperature=f"{header.temperature:g}",
        options=LADDER[level],
        vdd=f"{vdd:g}",
        sources="\n".join(sources),
        ports=" ".join(port_nodes),
        runs="\n\n".join(blocks),
    )
    return {
        "name": name or f"{cell.name}.l{level}",
        "cell": cell.name,
        "deck": deck,
        "spiceinit": spiceinit(osdi),
        "points": points,
        "level": level,
    }


def measure_run(data, point):
    """Records of every measured edge of one charge run."""
    columns = point["columns"]
    wave = read_wrdata(data, columns)
    time = wave["time"]
    vdd = point["vdd"]
    pin_voltage, pin_current = wave[columns[0]], wave[columns[1]]
    where = f"{point['cell']} pin {point['pin']}"
    if time[-1] < point["stop"] * (1 - 1e-9):
        raise MeasurementError(f"{where}: the transient ended at {time[-1]:.4g} s before {point['stop']:.4g} s")

    records = []
    for measure in point["measures"]:
        edge, start, ramp = measure["edge"], measure["start"], measure["ramp"]
        label = f"{where} {edge} in state {measure['label']}"

        # state check before the edge
        checked = {}
        for name, level in measure["expect"].items():
            column = f"v(x1.{name.split(':', 1)[1].lower()})" if name.startswith("storage:") else f"v({name.lower()})"
            voltage = value_at(time, wave[column], start)
            checked[name] = voltage
            if abs(voltage - level * vdd) > CHECK_SHARE * vdd:
                raise MeasurementError(
                    f"{label}: state check failed, {name} is {voltage:.4f} V before the edge where the state "
                    f"needs {level * vdd:.3f} V"
                )

        # the stimulus reached both rails
        first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        settled = min(start + ramp + TAIL_TIME / 2, time[-1])
        for moment, rail in ((start, first), (settled, last)):
            if abs(value_at(time, pin_voltage, moment) - rail) > 0.01 * vdd:
                raise MeasurementError(f"{label}: the pin did not reach {rail:.3f} V at {moment:.4g} s")

        lower, upper = point["thresholds"][edge]
        value, opens, closes, charge = window_capacitance(
            time, pin_voltage, pin_current, edge, vdd, lower, upper, start, start + ramp + TAIL_TIME / 2
        )
        records.append(
            {
                "cell": point["cell"],
                "pin": point["pin"],
                "edge": edge,
                "state": measure["state"],
                "label": measure["label"],
                "capacitance_f": value,
                "charge_c": charge,
                "window_s": [opens, closes],
                "slew": point["slew"],
                "checked_v": checked,
            }
        )
    return records
