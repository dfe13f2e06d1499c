# ============================================================================
# match.py   delay method: driver delay matched with ideal capacitors
# ============================================================================

import math
from dataclasses import dataclass

from . import UtcapError
from .charge import measure_entries, node, port_nodes, run_start, state_columns
from .spice import STEP_LIMIT, deck_values, number, render, session_job, setting_lines, unplaced
from .waveform import (
    FINE_STEP,
    RAMP_PIECES,
    STEP_TIME,
    TAIL_TIME,
    MeasurementError,
    check_end,
    check_rails,
    check_state,
    crossing,
    pwl,
    pwl_text,
    ramp_time,
    delay_levels,
    edge_thresholds,
    read_wrdata,
    source_pwl,
    transition,
)

DRIVER = "INVx1_ASAP7_75t_R"

# Largest time step of the driven runs. make lib halves it with every other
# step control on one clock pin and reports the change of the matched
# values in resolution.txt; 0.01 fF is about 0.08 ps of driver delay.
DRIVEN_MAX_STEP = 2e-12

# capacitor sweep, in farad: values k * SWEEP_STEP from zero, grown by
# count until the delay curve brackets every pin
SWEEP_STEP = 0.05e-15
SWEEP_COUNT = 25
SWEEP_GROWTH = 16
SWEEP_ROUNDS = 3


class SweepError(UtcapError):
    """A pin delay that the capacitor sweep does not bracket."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


@dataclass
class SweepPoint:
    capacitance_f: float
    delay_s: float


# ----------------------------------------------------------------------------
# Matched capacitance
# ----------------------------------------------------------------------------

def sweep_values(count):
    return [index * SWEEP_STEP for index in range(count)]


def matched_capacitance(delay, sweep, where="pin"):
    """The capacitance whose driver delay equals delay, by linear
    interpolation in the bracketing interval of a monotone sweep."""
    points = sorted(sweep, key=lambda point: point.capacitance_f)
    if len(points) < 2:
        raise UtcapError(f"{where}: the capacitor sweep holds {len(points)} points")
    for before, after in zip(points, points[1:]):
        if after.capacitance_f == before.capacitance_f:
            raise UtcapError(f"{where}: the sweep holds {before.capacitance_f:.4g} F twice")
        if after.delay_s <= before.delay_s:
            raise UtcapError(
                f"{where}: the sweep delay is not monotone, {after.delay_s:.5g} s at "
                f"{after.capacitance_f:.4g} F after {before.delay_s:.5g} s at {before.capacitance_f:.4g} F"
            )
    if delay < points[0].delay_s or delay > points[-1].delay_s:
        above = delay > points[-1].delay_s
        raise SweepError(
            f"{where}: delay {delay:.5g} s lies outside the sweep, {points[0].delay_s:.5g} s at "
            f"{points[0].capacitance_f:.4g} F to {points[-1].delay_s:.5g} s at {points[-1].capacitance_f:.4g} F",
            above,
        )
    for before, after in zip(points, points[1:]):
        if before.delay_s <= delay <= after.delay_s:
            share = (delay - before.delay_s) / (after.delay_s - before.delay_s)
            return before.capacitance_f + share * (after.capacitance_f - before.capacitance_f)
    raise UtcapError(f"{where}: no sweep interval holds {delay:.5g} s")


# ----------------------------------------------------------------------------
# Sessions of driven runs
# ----------------------------------------------------------------------------

def _chain_nodes(pin, stages):
    names = [f"drive_{node(pin)}"] + [f"stage{k}_{node(pin)}" for k in range(1, stages)] + [node(pin)]
    return names


def _includes(models, netlists):
    seen, lines = set(), [f'.include "{models}"']
    for path in netlists:
        if str(path) not in seen:
            seen.add(str(path))
            lines.append(f'.include "{path}"')
    return "\n".join(lines)


def _suffix(instance, fanout):
    return "" if fanout == 1 else f"_{instance}"


def match_job(cell, ports, runs, header, models, netlist, driver_netlist, osdi, level=0, name=None, refine=1,
              stages=1, fanout=1, sweep=(), slew=None, driver=DRIVER, sweep_slew=None, sweeps=()):
    """One ngspice session that drives the given runs of a cell through the
    reference driver, and then the capacitor sweep when there is one.

    stages and fanout set the driver chain and the count of cells on its
    end (the timed path uses 2 and 4). sweep_slew drives the sweep where it
    differs from the slew of the unmeasured edges. Runs and sweeps placed
    at points (sweeps, each with its capacitors in .values) loop over them
    as the charge sessions do; every sweep after the first is the loaded
    sweep circuit moved to its point by alter, or a new one where its
    capacitors differ."""
    pieces, max_step, fine_step = RAMP_PIECES * refine, DRIVEN_MAX_STEP / refine, FINE_STEP / refine
    entries = unplaced(runs, header)
    if entries:
        header = entries[0][2]
    elif sweeps:
        header = sweeps[0].setting.header
    inverting = stages % 2 == 1

    chains = []
    for pin in cell.inputs:
        names = _chain_nodes(pin, stages)
        chains.append(f"v_{names[0]} {names[0]} 0 pwl(0 0 1 0)")
        for stage in range(stages):
            chains.append(f"xdrv{stage + 1}_{node(pin)} vss vdd {names[stage]} {names[stage + 1]} {driver}")
    instances = []
    for instance in range(1, fanout + 1):
        nodes = port_nodes(cell, ports, _suffix(instance, fanout))
        instances.append(f"x{instance} {' '.join(nodes)} {cell.name}")

    blocks, points = [], []
    for index, (run, setting, run_header) in enumerate(entries):
        vdd = run_header.voltage
        lines, run_slew, measured, stop = run_start(index, run, setting, run_header, slew)
        for pin in cell.inputs:
            measures = run.measures if pin == run.pin else ()
            corners = source_pwl(run.steps, pin, measures, run_header, run_slew, vdd, pieces, fine_step, inverting)
            lines.append(f"alter @v_drive_{node(pin)}[pwl] = [ {pwl_text(corners, number)} ]")
        chain = _chain_nodes(run.pin, stages)
        columns = [f"v({name})" for name in chain]
        for instance in range(1, fanout + 1):
            suffix = _suffix(instance, fanout)
            for m in run.measures:
                columns += [c for c in state_columns(m.expect, f"x{instance}", suffix).values() if c not in columns]
        data = f"run{index}.dat"
        lines += [
            f"stop after {STEP_LIMIT}",
            f"tran 1e-12 {number(stop)} 0 {number(max_step)}",
            f"wrdata {data} {' '.join(columns)}",
            "destroy all",
            f"echo UTCAP point {index} end",
        ]
        blocks.append("\n".join(lines))
        point = {
            "index": index,
            "measure": measure_driven,
            "data": data,
            "cell": cell.name,
            "pin": run.pin,
            "vdd": vdd,
            "stop": stop,
            "chain": columns[: stages + 1],
            "inverting": inverting,
            "fanout": fanout,
            "thresholds": edge_thresholds(run_header),
            "levels": delay_levels(run_header),
            "measures": measure_entries(run, measured, run_slew),
        }
        if setting is not None:
            point["at"] = setting.tag
        points.append(point)

    # capacitor sweeps, after every driven run because each is a circuit of
    # its own that the session loads last
    loads = []
    if sweep:
        loads.append((list(sweep), None, header,
                      (header.nominal_slew if slew is None else slew) if sweep_slew is None else sweep_slew))
    for placed in sweeps:
        loads.append((list(placed.item.values), placed.setting, placed.setting.header, placed.setting.slew))
    files, loaded = {}, None
    for position, (values, setting, sweep_header, load_slew) in enumerate(loads):
        index = len(entries) + position
        vdd = sweep_header.voltage
        gap = edge_gap(max(ramp_time(sweep_header, edge, load_slew) for edge in ("rise", "fall")))
        if values != loaded:
            deck_name = "sweep.sp" if not files else f"sweep{position}.sp"
            files[deck_name] = _sweep_deck(sweep_header, load_slew, vdd, values, models, driver_netlist, level,
                                           pieces, fine_step, driver, gap)
            moves = [f"source {deck_name}"] + (setting_lines(setting) if setting is not None else [])
            loaded = values
        else:
            corners = _sweep_stimulus(sweep_header, load_slew, vdd, pieces, fine_step, gap)
            moves = setting_lines(setting) + [f"alter @v_sweep[pwl] = [ {pwl_text(corners, number)} ]"]
        blocks.append(_sweep_block(index, values, max_step, gap, moves))
        point = {
            "index": index,
            "measure": measure_sweep,
            "data": f"run{index}.dat",
            "cell": cell.name,
            "vdd": vdd,
            "stop": 3 * gap,
            "sweep": list(values),
            "thresholds": edge_thresholds(sweep_header),
            "levels": delay_levels(sweep_header),
            "starts": {"rise": gap, "fall": 2 * gap},
            "window": gap,
            "ramps": {edge: ramp_time(sweep_header, _input_edge(edge, True), load_slew) for edge in ("rise", "fall")},
            "slew": load_slew,
        }
        if setting is not None:
            point["at"] = setting.tag
        points.append(point)

    deck = render(
        "delay_match.sp",
        cell=cell.name,
        includes=_includes(models, [driver_netlist, netlist]),
        chains="\n".join(chains),
        cells="\n".join(instances),
        runs="\n\n".join(blocks),
        **deck_values(header, level, models),
    )
    return session_job(name or f"{cell.name}.match.l{level}", cell.name, deck, osdi, points, level, files)


def _input_edge(edge, inverting):
    if not inverting:
        return edge
    return "fall" if edge == "rise" else "rise"


def edge_gap(ramp):
    """Time from an edge to the next one: one run step, or whole steps that
    hold the ramp and its tail where a slow edge needs more."""
    return STEP_TIME * max(1, math.ceil((ramp + TAIL_TIME) / STEP_TIME - 1e-9))


def _sweep_stimulus(header, slew, vdd, pieces, fine_step, gap):
    """PWL corners of the sweep input: it falls at the first gap and rises
    at the second, so the loads see a rising and then a falling edge."""
    steps = round(gap / STEP_TIME)
    ramps = {steps: ramp_time(header, "fall", slew), 2 * steps: ramp_time(header, "rise", slew)}
    levels = [1] * steps + [0] * steps + [1]
    return pwl(levels, ramps, vdd, set(ramps), pieces, fine_step)


def _sweep_deck(header, slew, vdd, sweep, models, driver_netlist, level, pieces, fine_step, driver, gap=STEP_TIME):
    """The sweep circuit of the driver copies and their loads."""
    corners = _sweep_stimulus(header, slew, vdd, pieces, fine_step, gap)
    loads = []
    for index, value in enumerate(sweep):
        loads.append(f"xsweep{index} vss vdd sweep load{index} {driver}")
        loads.append(f"cload{index} load{index} 0 {number(value)}")
    return render(
        "delay_sweep.sp",
        driver=driver,
        driver_netlist=driver_netlist,
        stimulus=pwl_text(corners, number),
        loads="\n".join(loads),
        **deck_values(header, level, models),
    )


def _sweep_block(index, sweep, max_step, gap=STEP_TIME, moves=("source sweep.sp",)):
    columns = ["v(sweep)"] + [f"v(load{k})" for k in range(len(sweep))]
    return "\n".join([
        f"echo UTCAP point {index} begin",
        *moves,
        f"stop after {STEP_LIMIT}",
        f"tran 1e-12 {number(3 * gap)} 0 {number(max_step)}",
        f"wrdata run{index}.dat {' '.join(columns)}",
        "destroy all",
        f"echo UTCAP point {index} end",
    ])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def edge_delay(time, source, target, source_edge, target_edge, levels, vdd, start, stop):
    """Delay from the source's input-threshold crossing to the target's
    output-threshold crossing, both the first after the edge starts."""
    launch = crossing(time, source, levels["input"][source_edge] * vdd, source_edge == "rise", start, stop)
    arrive = crossing(time, target, levels["output"][target_edge] * vdd, target_edge == "rise", start, stop)
    return arrive - launch, launch, arrive


def driven_instances(point):
    """Instance name and node suffix of every cell on the chain's end: the
    point's own list, or those that match_job gives its fanout."""
    if "instances" in point:
        return [tuple(item) for item in point["instances"]]
    return [(f"x{instance}", _suffix(instance, point["fanout"])) for instance in range(1, point["fanout"] + 1)]


def measure_driven(data, point):
    """Records of every measured edge of one driven run: the delay from the
    chain's input to the pin, the pin's transition and the stage delays."""
    chain = point["chain"]
    instances = driven_instances(point)
    columns = list(chain)
    for m in point["measures"]:
        for instance, suffix in instances:
            columns += [c for c in state_columns(m["expect"], instance, suffix).values() if c not in columns]
    wave = read_wrdata(data, columns)
    time = wave["time"]
    vdd = point["vdd"]
    where = f"{point['cell']} pin {point['pin']}"
    check_end(time, point["stop"], where)
    levels = point["levels"]

    records = []
    for measure in point["measures"]:
        edge, start, ramp = measure["edge"], measure["start"], measure["ramp"]
        label = f"{where} {edge} in state {measure['label']} ({measure['history']})"
        checked = {}
        for instance, suffix in instances:
            names = state_columns(measure["expect"], instance, suffix)
            found = check_state(time, wave, names, measure["expect"], start, vdd, f"{label}, instance {instance}")
            checked.update({f"{instance}:{name}": value for name, value in found.items()})
        settled = start + ramp + TAIL_TIME
        stop = start + edge_gap(ramp)
        source_edge = _input_edge(edge, point["inverting"])
        check_rails(time, wave[chain[0]], source_edge, vdd, start, start + ramp, f"{label}, driver input")
        check_rails(time, wave[chain[-1]], edge, vdd, start, settled, label)

        delay, launch, arrive = edge_delay(time, wave[chain[0]], wave[chain[-1]], source_edge, edge, levels, vdd,
                                           start, stop)
        lower, upper = point["thresholds"][edge]
        pin_transition, _, _ = transition(time, wave[chain[-1]], edge, vdd, lower, upper, start, stop)
        stages, previous, node_edge = [], launch, source_edge
        for name in chain[1:]:
            node_edge = _input_edge(node_edge, True)
            moment = crossing(time, wave[name], levels["output"][node_edge] * vdd, node_edge == "rise", start, stop)
            stages.append(moment - previous)
            previous = moment
        records.append(
            {
                "method": "driven",
                "cell": point["cell"],
                "pin": point["pin"],
                "edge": edge,
                "state": measure["state"],
                "label": measure["label"],
                "history": measure["history"],
                "delay_s": delay,
                "stage_delays_s": stages,
                "transition_s": pin_transition,
                "slew": measure["slew"],
                "checked_v": checked,
            }
        )
    return records


def measure_sweep(data, point):
    """The driver's delay into every capacitor of the sweep, for both edges
    of the loads."""
    count = len(point["sweep"])
    columns = ["v(sweep)"] + [f"v(load{k})" for k in range(count)]
    wave = read_wrdata(data, columns)
    time = wave["time"]
    vdd = point["vdd"]
    check_end(time, point["stop"], f"{point['cell']} capacitor sweep")
    records = []
    for edge, start in point["starts"].items():
        source_edge = _input_edge(edge, True)
        ramp = point["ramps"][edge]
        check_rails(time, wave["v(sweep)"], source_edge, vdd, start, start + ramp, "sweep input")
        window = point.get("window", STEP_TIME)
        for k, value in enumerate(point["sweep"]):
            label = f"{point['cell']} sweep {value * 1e15:.3f} fF {edge}"
            check_rails(time, wave[f"v(load{k})"], edge, vdd, start, start + window - 1e-12, label)
            delay, _, _ = edge_delay(time, wave["v(sweep)"], wave[f"v(load{k})"], source_edge, edge,
                                     point["levels"], vdd, start, start + window)
            lower, upper = point["thresholds"][edge]
            load_transition, _, _ = transition(time, wave[f"v(load{k})"], edge, vdd, lower, upper, start,
                                               start + window)
            records.append(
                {
                    "method": "sweep",
                    "cell": point["cell"],
                    "edge": edge,
                    "capacitance_f": value,
                    "delay_s": delay,
                    "transition_s": load_transition,
                    "slew": point["slew"],
                }
            )
    if not records:
        raise MeasurementError(f"{point['cell']}: the capacitor sweep measured nothing")
    return records
