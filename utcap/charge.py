# ============================================================================
# charge.py   charge method: pin charge between the slew thresholds
# ============================================================================

import math

from . import UtcapError
from .spice import STEP_LIMIT, deck_values, number, render, session_job, setting_lines, unplaced
from .waveform import (
    FINE_STEP,
    MAX_STEP,
    RAMP_PIECES,
    STEP_TIME,
    TAIL_TIME,
    MeasurementError,
    check_end,
    check_rails,
    check_state,
    crossing,
    edge_thresholds,
    integrate,
    pwl_text,
    ramp_time,
    read_wrdata,
    source_pwl,
)


# ----------------------------------------------------------------------------
# Pin charge
# ----------------------------------------------------------------------------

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

def node(pin):
    return pin.lower()


def port_nodes(cell, ports, output_suffix=""):
    """Deck nodes of the kit subcircuit's ports, in port order."""
    nodes = []
    for port in ports:
        if port.upper() in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in cell.inputs:
            nodes.append(node(port))
        elif port in cell.outputs:
            nodes.append(node(port) + output_suffix)
        else:
            raise UtcapError(f"{cell.name}: netlist port {port} is not a pin of the catalogue")
    missing = set(cell.inputs + cell.outputs) - set(ports)
    if missing:
        raise UtcapError(f"{cell.name}: catalogue pins {sorted(missing)} are not ports of the kit netlist")
    return nodes


def run_ramps(run, header, slew):
    """Ramp time of each measured step of a run, from the measure's own slew
    where it has one."""
    return {m.step: ramp_time(header, m.edge, slew if m.slew is None else m.slew) for m in run.measures}


def measure_entries(run, measured, slew):
    """What the measure function needs of each measured edge of a run."""
    return [
        {
            "edge": m.edge,
            "state": m.state,
            "label": m.label,
            "history": m.history,
            "expect": m.expect,
            "start": m.step * STEP_TIME,
            "ramp": measured[m.step],
            "slew": slew if m.slew is None else m.slew,
        }
        for m in run.measures
    ]


def run_stop(run, ramps):
    return (len(run.steps) - 1) * STEP_TIME + max(ramps.values()) + TAIL_TIME


def run_start(index, run, setting, header, slew):
    """The first lines of a run's block, its slew, the ramps of its measured
    steps and its stop time. A placed run after the first resets the circuit
    and moves it to its own point."""
    run_slew = header.nominal_slew if slew is None else slew
    default = {edge: ramp_time(header, edge, run_slew) for edge in ("rise", "fall")}
    measured = run_ramps(run, header, run_slew)
    lines = [f"echo UTCAP point {index} begin"]
    # Without the reset the operating point starts from the state that the
    # last run left. At SS, 0.80 V, -55 C the operating point of SDFLx2_R
    # then needed the transient method, and its solution took 14,000 steps
    # of the first 100 ps (368 s) against 19 from a reset circuit.
    if setting is not None and index:
        lines += ["reset"] + setting_lines(setting)
    return lines, run_slew, measured, run_stop(run, {**default, **measured})


def charge_job(cell, ports, runs, header, models, netlist, osdi, level=0, slew=None, name=None, refine=1,
               options=None):
    """One ngspice session job that measures the given runs of one cell;
    refine divides every step control (the step study uses 2). A measure
    with its own slew is driven at that slew, the others at slew. Runs
    placed at points loop over them: the deck starts at the first point,
    and each later run resets the circuit, alters the supply and sets the
    temperature before its transient."""
    pieces, max_step, fine_step = RAMP_PIECES * refine, MAX_STEP / refine, FINE_STEP / refine
    entries = unplaced(runs, header)
    if entries:
        header = entries[0][2]
    sources = []
    for pin in cell.inputs:
        sources.append(f"v_{node(pin)} src_{node(pin)} 0 pwl(0 0 1 0)")
        sources.append(f"vam_{node(pin)} src_{node(pin)} {node(pin)} 0")
    nodes = port_nodes(cell, ports)

    blocks, points = [], []
    for index, (run, setting, run_header) in enumerate(entries):
        vdd = run_header.voltage
        lines, run_slew, measured, stop = run_start(index, run, setting, run_header, slew)
        for pin in cell.inputs:
            measures = run.measures if pin == run.pin else ()
            corners = source_pwl(run.steps, pin, measures, run_header, run_slew, vdd, pieces, fine_step)
            lines.append(f"alter @v_{node(pin)}[pwl] = [ {pwl_text(corners, number)} ]")
        columns = [f"v({node(run.pin)})", f"i(vam_{node(run.pin)})"] + [f"v({node(out)})" for out in cell.outputs]
        probes = sorted({key.split(":", 1)[1] for m in run.measures for key in m.expect if key.startswith("storage:")})
        columns += [f"v(x1.{probe.lower()})" for probe in probes]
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
        point = {
            "index": index,
            "measure": measure_run,
            "data": data,
            "cell": cell.name,
            "pin": run.pin,
            "vdd": vdd,
            "stop": stop,
            "columns": columns,
            "thresholds": edge_thresholds(run_header),
            "measures": measure_entries(run, measured, run_slew),
        }
        if setting is not None:
            point["at"] = setting.tag
        points.append(point)
    deck = render(
        "charge.sp",
        cell=cell.name,
        netlist=netlist,
        sources="\n".join(sources),
        **deck_values(header, level, models, options),
        ports=" ".join(nodes),
        runs="\n\n".join(blocks),
    )
    return session_job(name or f"{cell.name}.l{level}", cell.name, deck, osdi, points, level)


def state_columns(expect, instance="x1", output_suffix=""):
    """Waveform column of each expectation of a state."""
    columns = {}
    for name in expect:
        if name.startswith("storage:"):
            columns[name] = f"v({instance}.{name.split(':', 1)[1].lower()})"
        else:
            columns[name] = f"v({name.lower()}{output_suffix})"
    return columns


def measure_run(data, point):
    """Records of every measured edge of one charge run. The point may name
    the cell's instance and node suffix, x1 and none by default."""
    columns = point["columns"]
    instance, suffix = point.get("instance", "x1"), point.get("suffix", "")
    wave = read_wrdata(data, columns)
    time = wave["time"]
    vdd = point["vdd"]
    pin_voltage, pin_current = wave[columns[0]], wave[columns[1]]
    where = f"{point['cell']} pin {point['pin']}"
    check_end(time, point["stop"], where)

    records = []
    for measure in point["measures"]:
        edge, start, ramp = measure["edge"], measure["start"], measure["ramp"]
        label = f"{where} {edge} in state {measure['label']} ({measure['history']})"
        checked = check_state(time, wave, state_columns(measure["expect"], instance, suffix), measure["expect"], start,
                              vdd, label)
        check_rails(time, pin_voltage, edge, vdd, start, start + ramp + TAIL_TIME / 2, label)
        lower, upper = point["thresholds"][edge]
        value, opens, closes, charge = window_capacitance(
            time, pin_voltage, pin_current, edge, vdd, lower, upper, start, start + ramp + TAIL_TIME / 2
        )
        records.append(
            {
                "method": "charge",
                "cell": point["cell"],
                "pin": point["pin"],
                "edge": edge,
                "state": measure["state"],
                "label": measure["label"],
                "history": measure["history"],
                "capacitance_f": value,
                "charge_c": charge,
                "window_s": [opens, closes],
                "slew": measure["slew"],
                "checked_v": checked,
            }
        )
    return records
