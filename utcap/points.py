# ============================================================================
# points.py   pins measured at a point of the release 2 space
# ============================================================================

import copy
import dataclasses
import math
import re
from dataclasses import dataclass

from . import UtcapError
from .kit import Corner
from .match import edge_gap
from .ranges import worst_values
from .spice import Placed, Setting
from .states import EDGES
from .waveform import STEP_TIME, ramp_time

# the space of the surrogate
SLEW_PS = (5.0, 320.0)
VDD_V = (0.60, 0.80)
TEMPERATURE_C = (-55.0, 125.0)
PROCESSES = ("tt", "ff", "ss")

# below this the model cards are used outside the range they were fitted on
EXTRAPOLATION_BELOW_C = -40.0

# values of a pin at a point, in fF
QUANTITIES = (
    "charge_rise_ff", "charge_fall_ff",
    "range_rise_lower_ff", "range_rise_upper_ff",
    "range_fall_lower_ff", "range_fall_upper_ff",
)


@dataclass(frozen=True)
class Point:
    """Process, supply in V, temperature in C and input slew in ps."""

    process: str
    vdd: float
    temperature: float
    slew: float

    @property
    def name(self):
        text = f"{self.process}_{self.vdd:.4f}v_{self.temperature:+.2f}c_{self.slew:.3f}ps"
        return re.sub(r"[^a-z0-9_]", lambda found: {"+": "p", "-": "m", ".": "d"}[found.group(0)], text)

    @property
    def extrapolated(self):
        return self.temperature < EXTRAPOLATION_BELOW_C

    def as_dict(self):
        return dataclasses.asdict(self)


def point_from(data, where="point"):
    """A point from a mapping of its four fields; a missing or garbled field
    stops with where named."""
    try:
        point = Point(str(data["process"]), float(data["vdd"]), float(data["temperature"]), float(data["slew"]))
    except (KeyError, TypeError, ValueError) as error:
        raise UtcapError(f"{where} is not a point of process, vdd, temperature and slew: {error}") from None
    return check_point(point, where)


def check_point(point, where="point"):
    """The point itself, or a stop naming the field that lies outside the
    space."""
    if point.process not in PROCESSES:
        raise UtcapError(f"{where}: process '{point.process}' is not one of {', '.join(PROCESSES)}")
    for value, (low, high), what, unit in (
        (point.vdd, VDD_V, "supply", "V"),
        (point.temperature, TEMPERATURE_C, "temperature", "C"),
        (point.slew, SLEW_PS, "slew", "ps"),
    ):
        if not math.isfinite(value) or not low - 1e-9 <= value <= high + 1e-9:
            raise UtcapError(f"{where}: {what} {value:g} {unit} lies outside {low:g} {unit} to {high:g} {unit}")
    return point


# ----------------------------------------------------------------------------
# Corner of a point
# ----------------------------------------------------------------------------

def point_corner(process_corner, point):
    """The corner record of a point: model card, units and thresholds of the
    kit corner of the same process, supply and temperature of the point."""
    if process_corner.process.lower() != point.process:
        raise UtcapError(f"point {point.name} needs the {point.process} corner record, not {process_corner.name}")
    headers = {}
    for flavour, header in process_corner.headers.items():
        voltage_map = dict(header.voltage_map, VDD=point.vdd)
        headers[flavour] = dataclasses.replace(
            header, corner=point.name, voltage=point.vdd, nom_voltage=point.vdd, temperature=point.temperature,
            nom_temperature=point.temperature, voltage_map=voltage_map,
            operating_conditions=f"{point.process.upper()}_{point.vdd:g}V_{point.temperature:g}C",
        )
    return Corner(point.name, process_corner.process, process_corner.models, point.vdd, point.temperature, headers,
                  process_corner.kit, process_corner.facts)


# ----------------------------------------------------------------------------
# Runs at a slew
# ----------------------------------------------------------------------------

def slewed_runs(runs, header, slew):
    """Copies of runs whose measured edges ramp at slew, the other edges at
    the run's own slew. Where a measured edge and its tail outlast one run
    step, the following steps wait, so the edge after it starts once it has
    settled; the steps before the first measured edge keep their times."""
    gap = edge_gap(max(ramp_time(header, edge, slew) for edge in EDGES))
    extra = round(gap / STEP_TIME) - 1
    found = []
    for run in runs:
        copied = copy.deepcopy(run)
        measured = sorted(measure.step for measure in copied.measures)
        inserted = 0
        steps = list(copied.steps)
        shift = {}
        for step in range(len(run.steps)):
            shift[step] = inserted
            if step in measured and step != measured[-1] and extra:
                position = step + inserted + 1
                steps[position:position] = [dict(steps[step + inserted]) for _ in range(extra)]
                inserted += extra
        copied.steps = steps
        for measure in copied.measures:
            measure.step += shift[measure.step]
            measure.slew = slew
        found.append(copied)
    return found


# ----------------------------------------------------------------------------
# Values of a pin
# ----------------------------------------------------------------------------

def pin_values(pin, charge, matched, unit=1e-15):
    """The six values of one pin in fF: the largest charge value of each
    edge and the least and largest matched value, over the states and both
    histories."""
    worst = worst_values([record for record in charge if record["pin"] == pin])
    values = {}
    for edge in EDGES:
        if (pin, edge) not in worst:
            raise UtcapError(f"pin {pin}: no charge value of the {edge} edge")
        values[f"charge_{edge}_ff"] = worst[(pin, edge)]["capacitance_f"] / unit
        found = [record["capacitance_f"] for record in matched if record["pin"] == pin and record["edge"] == edge]
        if not found:
            raise UtcapError(f"pin {pin}: no matched value of the {edge} edge")
        values[f"range_{edge}_lower_ff"] = min(found) / unit
        values[f"range_{edge}_upper_ff"] = max(found) / unit
    return values


# ----------------------------------------------------------------------------
# Measurement at points
# ----------------------------------------------------------------------------

@dataclass
class Request:
    """Pins of one cell to measure at one point."""

    cell: str
    pins: tuple
    point: Point

    @property
    def key(self):
        return f"{self.cell}/{'+'.join(self.pins)}@{self.point.name}"


def _grouped(requests):
    """Requests of the same cell, pins and process, whose runs share looping
    sessions."""
    groups = {}
    for request in requests:
        group = groups.setdefault((request.cell, tuple(request.pins), request.point.process), [])
        if any(other.key == request.key for other in group):
            raise UtcapError(f"{request.key} is requested twice")
        group.append(request)
    return groups


def _task_name(cell, pins, process):
    return f"{cell}.{'+'.join(pins)}.{process}"


def _by_tag(records, requests):
    """Records of a group's sessions split by the point tag of each."""
    found = {request.key: [] for request in requests}
    for record in records:
        tag = record.get("at") if record["ok"] else record["point"].get("at")
        if tag not in found:
            raise UtcapError(f"a record of {tag} came back from sessions of {', '.join(found)}")
        found[tag].append(record)
    return found


def measure(requests, prepared, plans, process_corners, build, workers, progress, command, cache=None, meter=None):
    """Every reachable state of the requested pins in both histories, by the
    charge method with the pin ramped at the point's slew and by the delay
    method with the driver's input ramped at it. The requests of one cell,
    pins and process share sessions that loop over their points. Returns,
    per request key, the charge and matched records and the transients run,
    or the failure that stopped it."""
    from .flow import (SWEEP_COUNT, SWEEP_GROWTH, SWEEP_ROUNDS, SWEEP_STEP, Sweep, Task, charge_maker, match_maker,
                       matched_records, run_failure, simulate, sweep_points, sweep_values, unbracketed)

    settings = {}
    for request in requests:
        check_point(request.point, request.key)
        corner = point_corner(process_corners[request.point.process], request.point)
        header = corner.header(prepared[request.cell]["cell"].flavour)
        settings[request.key] = Setting(request.key, header, request.point.slew)
    groups = _grouped(requests)

    tasks = []
    for (cell, pins, process), group in groups.items():
        charge, driven, sweeps = [], [], []
        for request in group:
            setting = settings[request.key]
            runs = slewed_runs([run for run in plans[cell].runs if run.pin in pins], setting.header, setting.slew)
            if not runs:
                raise UtcapError(f"{cell}: the plan has no run of pins {', '.join(pins)}")
            charge += [Placed(run, setting) for run in runs]
            driven += [Placed(run, setting) for run in runs]
            sweeps.append(Placed(Sweep(sweep_values(SWEEP_COUNT)), setting))
        name = _task_name(cell, pins, process)
        tasks.append(Task(f"{name}.charge", cell, charge, charge_maker(process_corners[process])))
        tasks.append(Task(f"{name}.match", cell, driven + sweeps, match_maker(process_corners[process])))
    tally = {}
    records = simulate(tasks, prepared, build, workers, progress, command=command, cache=cache, meter=meter,
                       tally=tally)
    found_records = {}
    for (cell, pins, process), group in groups.items():
        name = _task_name(cell, pins, process)
        for method in ("charge", "match"):
            for key, kept in _by_tag(records[f"{name}.{method}"], group).items():
                found_records[f"{key}.{method}"] = kept

    # sweeps grow by count, every request's in one round side by side
    found = {}
    for request in requests:
        key = request.key
        bad = [record for method in ("charge", "match") for record in found_records[f"{key}.{method}"]
               if not record["ok"]]
        if bad:
            found[key] = {"failure": "; ".join(run_failure(record) for record in bad)}
    count = SWEEP_COUNT
    for round_ in range(SWEEP_ROUNDS + 1):
        above = {}
        for request in requests:
            key = request.key
            if key in found:
                continue
            try:
                edges = unbracketed(request.cell, found_records[f"{key}.match"],
                                    sweep_points(found_records[f"{key}.match"]))
            except UtcapError as error:
                found[key] = {"failure": str(error)}
                continue
            if edges:
                above[key] = (request, edges)
        if not above:
            break
        if round_ == SWEEP_ROUNDS:
            for key, (request, edges) in above.items():
                found[key] = {"failure": f"{request.cell}: the capacitor sweep up to "
                                         f"{(count - 1) * SWEEP_STEP * 1e15:.2f} fF does not bracket the "
                                         f"{', '.join(sorted(edges))} edge after {SWEEP_ROUNDS} rounds"}
            break
        values = [index * SWEEP_STEP for index in range(count, count + SWEEP_GROWTH)]
        count += SWEEP_GROWTH
        progress(f"{len(above)} pin points: the sweep does not bracket every pin, {SWEEP_GROWTH} capacitors up to "
                 f"{values[-1] * 1e15:.2f} fF added")
        grow = _grouped([request for request, _ in above.values()])
        tasks = [Task(f"{_task_name(cell, pins, process)}.grow{round_}", cell,
                      [Placed(Sweep(values), settings[request.key]) for request in group],
                      match_maker(process_corners[process]))
                 for (cell, pins, process), group in grow.items()]
        grown = simulate(tasks, prepared, build, workers, progress, command=command, cache=cache, meter=meter,
                         tally=tally)
        for (cell, pins, process), group in grow.items():
            split = _by_tag(grown[f"{_task_name(cell, pins, process)}.grow{round_}"], group)
            for key, kept in split.items():
                bad = [record for record in kept if not record["ok"]]
                if bad:
                    found[key] = {"failure": "; ".join(run_failure(record) for record in bad)}
                else:
                    found_records[f"{key}.match"] += kept

    for request in requests:
        key = request.key
        if key in found:
            continue
        try:
            matched = matched_records(request.cell, found_records[f"{key}.match"],
                                      sweep_points(found_records[f"{key}.match"]))
        except UtcapError as error:
            found[key] = {"failure": str(error)}
            continue
        found[key] = {"charge": found_records[f"{key}.charge"], "matched": matched}
    for request in requests:
        found[request.key]["transients"] = tally.get(request.key, 0)
    return found
