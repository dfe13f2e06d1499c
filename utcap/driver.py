# ============================================================================
# driver.py   reference driver tables and their check at the proof points
# ============================================================================

import bisect
from dataclasses import dataclass, field

from . import UtcapError
from .spice import LADDER, STEP_LIMIT, deck_values, number, render, session_job
from .waveform import (
    FINE_STEP,
    RAMP_PIECES,
    check_end,
    check_rails,
    crossing,
    delay_levels,
    edge_thresholds,
    pwl_text,
    ramp_time,
    read_wrdata,
    transition,
)

DRIVER = "INVx1_ASAP7_75t_R"
DRIVER_PIN = "A"
DRIVER_OUTPUT = "Y"

# load axis in the library's capacitance unit, dense below 2 fF where the
# pins and the path loads lie
LOAD_AXIS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.7, 2.0, 3.0, 4.0, 5.0)

# table bound at the proof points: 0.3 ps or 1 %, whichever is larger
TABLE_LIMIT_SECONDS = 0.3e-12
TABLE_LIMIT_SHARE = 0.01
# rounds of added load points before the table fails
REFINE_ROUNDS = 4

# timed path: two driver stages into four clock pins of each case
PATH_STAGES = 2
PATH_FANOUT = 4
PATH_CASES = (("DFFHQNx3_ASAP7_75t_L", "CLK"), ("DLLx1_ASAP7_75t_R", "CLK"))

# table runs: the time after each input ramp, and the largest time step
SETTLE_TIME = 300e-12
TABLE_MAX_STEP = 1e-12

# Liberty groups of each output edge
ARCS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass
class Table:
    """One table of the driver arc: values[slew index][load index]."""

    index_1: list
    index_2: list
    values: list


@dataclass
class DriverTables:
    """The four tables of the driver arc, by Liberty group name."""

    tables: dict = field(default_factory=dict)

    def value(self, group, slew, load):
        return interpolate(self.tables[group], slew, load)


@dataclass
class ProofPoint:
    """A slew and load where the driver table must hold, with its output edge."""

    slew: float
    load: float
    edge: str
    why: str


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def _interval(axis, value, name):
    if len(axis) < 2:
        raise UtcapError(f"table axis {name} holds {len(axis)} points")
    if any(after <= before for before, after in zip(axis, axis[1:])):
        raise UtcapError(f"table axis {name} is not increasing: {axis}")
    if not axis[0] <= value <= axis[-1]:
        raise UtcapError(f"{name} {value:g} lies outside the table axis {axis[0]:g} to {axis[-1]:g}")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    share = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, share


def interpolate(table, slew, load):
    """Bilinear interpolation inside the table, as OpenSTA does for a table
    of input transition and output load."""
    row, x = _interval(table.index_1, slew, "input transition")
    column, y = _interval(table.index_2, load, "output load")
    values = table.values
    if len(values) != len(table.index_1) or any(len(line) != len(table.index_2) for line in values):
        raise UtcapError(f"a table of {len(values)} rows does not fit its axes of {len(table.index_1)} input "
                         f"transitions and {len(table.index_2)} loads")
    return (
        (1 - x) * (1 - y) * values[row][column]
        + x * (1 - y) * values[row + 1][column]
        + (1 - x) * y * values[row][column + 1]
        + x * y * values[row + 1][column + 1]
    )


def table_ratio(table_value, spice_value, time_unit):
    """Error of a table value over its bound of 0.3 ps or 1 %; both values in
    the library's time unit, time_unit in seconds."""
    return abs(table_value - spice_value) / max(TABLE_LIMIT_SECONDS / time_unit, TABLE_LIMIT_SHARE * abs(spice_value))


def within(ratio):
    """A ratio of error to allowed error passes up to 1."""
    return ratio <= 1.0


# ----------------------------------------------------------------------------
# Driver into ideal capacitors
# ----------------------------------------------------------------------------

def load_job(header, models, driver_netlist, osdi, slews, loads, level=0, name="driver", refine=1):
    """One session of the driver into every load at every slew; slews are in
    the library's time unit and loads in its capacitance unit."""
    if not slews or not loads:
        raise UtcapError("a driver load job needs at least one slew and one load")
    vdd = header.voltage
    unit = header.capacitance_farad
    lines = []
    for index, load in enumerate(loads):
        lines.append(f"xload{index} vss vdd in out{index} {DRIVER}")
        lines.append(f"cload{index} out{index} 0 {number(load * unit)}")
    blocks, points = [], []
    for index, slew in enumerate(slews):
        ramps = {edge: ramp_time(header, edge, slew) for edge in ("rise", "fall")}
        step = max(ramps.values()) + SETTLE_TIME
        # the input falls at the first step (output rise) and rises at the second
        corners = [(0.0, vdd)]
        for start, edge, old, new in ((step, "fall", vdd, 0.0), (2 * step, "rise", 0.0, vdd)):
            count = RAMP_PIECES * refine
            for piece in range(count + 1):
                share = piece / count
                corners.append((start + share * ramps[edge], old + (new - old) * share))
            moment = start + ramps[edge] + FINE_STEP / refine
            while moment < start + ramps[edge] + 100e-12:
                corners.append((moment, new))
                moment += FINE_STEP / refine
        stop = 3 * step
        columns = ["v(in)"] + [f"v(out{k})" for k in range(len(loads))]
        blocks.append("\n".join([
            f"echo UTCAP point {index} begin",
            f"alter @v_in[pwl] = [ {pwl_text(corners, number)} ]",
            f"stop after {STEP_LIMIT}",
            f"tran 1e-12 {number(stop)} 0 {number(TABLE_MAX_STEP / refine)}",
            f"wrdata run{index}.dat {' '.join(columns)}",
            "destroy all",
            f"echo UTCAP point {index} end",
        ]))
        points.append({
            "index": index,
            "measure": measure_loads,
            "data": f"run{index}.dat",
            "vdd": vdd,
            "stop": stop,
            "slew": slew,
            "loads": list(loads),
            "starts": {"rise": step, "fall": 2 * step},
            "ramps": {"rise": ramps["fall"], "fall": ramps["rise"]},
            "time_second": header.time_second,
            "thresholds": edge_thresholds(header),
            "levels": delay_levels(header),
        })
    deck = render(
        "driver_table.sp",
        driver=DRIVER,
        driver_netlist=driver_netlist,
        loads="\n".join(lines),
        runs="\n\n".join(blocks),
        **deck_values(header, level, models),
    )
    return session_job(name, DRIVER, deck, osdi, points, level)


def measure_loads(data, point):
    """Delay and transition of the driver into each load, for the rising and
    the falling output edge, in the library's time unit."""
    loads = point["loads"]
    columns = ["v(in)"] + [f"v(out{k})" for k in range(len(loads))]
    wave = read_wrdata(data, columns)
    time = wave["time"]
    vdd = point["vdd"]
    check_end(time, point["stop"], f"{DRIVER} at slew {point['slew']:g}")
    unit = point["time_second"]
    records = []
    for edge, start in point["starts"].items():
        input_edge = "fall" if edge == "rise" else "rise"
        stop = start + point["ramps"][edge] + 0.9 * SETTLE_TIME
        check_rails(time, wave["v(in)"], input_edge, vdd, start, start + point["ramps"][edge], "driver input")
        launch = crossing(time, wave["v(in)"], point["levels"]["input"][input_edge] * vdd, input_edge == "rise",
                          start, stop)
        for index, load in enumerate(loads):
            output = wave[f"v(out{index})"]
            label = f"{DRIVER} slew {point['slew']:g} load {load:g} {edge}"
            check_rails(time, output, edge, vdd, start, stop, label)
            arrive = crossing(time, output, point["levels"]["output"][edge] * vdd, edge == "rise", start, stop)
            lower, upper = point["thresholds"][edge]
            slew_time, _, _ = transition(time, output, edge, vdd, lower, upper, start, stop)
            records.append({
                "method": "driver",
                "slew": point["slew"],
                "load": load,
                "edge": edge,
                "delay": (arrive - launch) / unit,
                "transition": slew_time / unit,
            })
    return records


def collect(results, what):
    """Records of load jobs; a failed run stops with its faults."""
    found = []
    for result in results:
        for record in result["records"]:
            if not record["ok"]:
                raise UtcapError(
                    f"{what}: run {result['name']} failed: {'; '.join(record['faults'])} "
                    f"(deck {record['deck']}, log {record['log']})"
                )
            found.append(record)
    return found


def laddered(make, runner, what):
    """Records of one load job, made again at the next level of the retry
    ladder while any of its runs fails; a run that fails at every level
    stops with its faults."""
    for level in range(len(LADDER)):
        results = runner([make(level)])
        if all(record["ok"] for result in results for record in result["records"]):
            break
    return collect(results, f"{what} (level {level} of the retry ladder)")


def by_point(records):
    return {(r["slew"], r["load"], r["edge"]): r for r in records}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def build_tables(records, slews, loads):
    """The four Liberty tables from load records on the full grid."""
    found = by_point(records)
    tables = {}
    for edge, (delay_group, transition_group) in ARCS.items():
        for group, key in ((delay_group, "delay"), (transition_group, "transition")):
            values = []
            for slew in slews:
                row = []
                for load in loads:
                    record = found.get((slew, load, edge))
                    if record is None:
                        raise UtcapError(f"driver table {group} has no run at slew {slew:g} and load {load:g}")
                    row.append(record[key])
                values.append(row)
            tables[group] = Table(list(slews), list(loads), values)
    return DriverTables(tables)


def check_points(tables, points, records, time_unit):
    """Rows of every proof point: table and ngspice values of the delay and
    the transition, and the ratio to the bound; the worst row last."""
    found = by_point(records)
    rows = []
    for point in points:
        record = found.get((point.slew, point.load, point.edge))
        if record is None:
            raise UtcapError(f"no ngspice run of the driver at slew {point.slew:g} and load {point.load:g}")
        for group, key in zip(ARCS[point.edge], ("delay", "transition")):
            table_value = tables.value(group, point.slew, point.load)
            rows.append({
                "point": point,
                "group": group,
                "table": table_value,
                "spice": record[key],
                "ratio": table_ratio(table_value, record[key], time_unit),
            })
    if not rows:
        raise UtcapError("the driver table has no proof point to be checked at")
    return sorted(rows, key=lambda row: row["ratio"])


def added_loads(rows, loads):
    """Midpoints of the load intervals that hold a failing proof point."""
    added = set()
    for row in rows:
        if within(row["ratio"]):
            continue
        index = min(max(bisect.bisect_right(loads, row["point"].load) - 1, 0), len(loads) - 2)
        added.add(round((loads[index] + loads[index + 1]) / 2, 6))
    return sorted(added - set(loads))


# ----------------------------------------------------------------------------
# Proof points
# ----------------------------------------------------------------------------

def first_points(ranges, nominal):
    """Proof points at the nominal slew: the driver into every pin's range
    ends, and the path's first stage into the driver's own pin.

    ranges[cell][pin][edge] holds (lower, upper) in the library's unit."""
    points = []
    for cell in sorted(ranges):
        for pin in sorted(ranges[cell]):
            for edge in ("rise", "fall"):
                for end, value in zip(("lower", "upper"), ranges[cell][pin][edge]):
                    points.append(ProofPoint(nominal, value, edge, f"{cell}/{pin} {edge} {end} end"))
    return _unique(points)


def path_points(ranges, stage_one):
    """Proof points of the path's second stage: four clock pins at the
    transition that the first stage gives; stage_one[(edge, end)] holds it."""
    points = []
    for cell, pin in PATH_CASES:
        if cell not in ranges:
            continue
        for edge in ("rise", "fall"):
            for position, end in enumerate(("lower", "upper")):
                slew = stage_one[(edge, end)]
                load = PATH_FANOUT * ranges[cell][pin][edge][position]
                points.append(ProofPoint(slew, load, edge, f"path into 4 x {cell}/{pin} {edge} {end} end"))
    return _unique(points)


def stage_one_points(ranges, nominal):
    """The path's first stage: the driver into the second driver's pin, whose
    edge is the opposite of the path's last edge."""
    points = {}
    for edge in ("rise", "fall"):
        inner = "fall" if edge == "rise" else "rise"
        for position, end in enumerate(("lower", "upper")):
            load = ranges[DRIVER][DRIVER_PIN][inner][position]
            points[(edge, end)] = ProofPoint(nominal, load, inner, f"path first stage {edge} {end} end")
    return points


def _unique(points):
    seen, kept = set(), []
    for point in points:
        key = (point.slew, point.load, point.edge)
        if key not in seen:
            seen.add(key)
            kept.append(point)
    return kept


def run_points(points, header, models, driver_netlist, osdi, runner, name):
    """ngspice records of the driver at every proof point."""
    slews = sorted({point.slew for point in points})
    loads = sorted({point.load for point in points})
    return laddered(lambda level: load_job(header, models, driver_netlist, osdi, slews, loads, level=level,
                                           name=f"{name}.l{level}"), runner, name)


def all_proof_points(ranges, header, models, driver_netlist, osdi, runner):
    """Every proof point with its ngspice record; the second stage of the
    path takes the transition of its first stage from ngspice."""
    nominal = header.nominal_slew
    first = first_points(ranges, nominal)
    stages = stage_one_points(ranges, nominal) if DRIVER in ranges else {}
    records = run_points(_unique(first + list(stages.values())), header, models, driver_netlist, osdi, runner,
                         "driver.points")
    found = by_point(records)
    second = []
    if stages:
        slews = {key: round(found[(p.slew, p.load, p.edge)]["transition"], 3) for key, p in stages.items()}
        second = path_points(ranges, slews)
    if second:
        records += run_points(second, header, models, driver_netlist, osdi, runner, "driver.path_points")
    return first + list(stages.values()) + second, records


# ----------------------------------------------------------------------------
# Characterisation with added load points
# ----------------------------------------------------------------------------

def characterise_tables(ranges, header, models, driver_netlist, osdi, runner, progress=lambda line: None):
    """Tables on the load axis, with load points added where a proof point
    misses the bound, for at most REFINE_ROUNDS rounds. Returns the tables,
    the check rows and the rounds taken."""
    slews = list(header.slew_index)
    loads = list(LOAD_AXIS)
    records = laddered(lambda level: load_job(header, models, driver_netlist, osdi, slews, loads, level=level,
                                              name=f"driver.table.l{level}"), runner, "driver table")
    points, point_records = all_proof_points(ranges, header, models, driver_netlist, osdi, runner)
    for round_ in range(REFINE_ROUNDS + 1):
        tables = build_tables(records, slews, loads)
        rows = check_points(tables, points, point_records, header.time_second)
        worst = rows[-1]
        progress(f"driver table: {len(loads)} loads, worst ratio {worst['ratio']:.3f} at "
                 f"{worst['point'].why} ({worst['group']})")
        if within(worst["ratio"]):
            return tables, rows, round_
        new = added_loads(rows, loads)
        if not new or round_ == REFINE_ROUNDS:
            break
        records += laddered(lambda level: load_job(header, models, driver_netlist, osdi, slews, new, level=level,
                                                   name=f"driver.table.r{round_ + 1}.l{level}"),
                            runner, "driver table")
        loads = sorted(loads + new)
    raise UtcapError(
        f"the {DRIVER} table misses its bound of {TABLE_LIMIT_SECONDS * 1e12:g} ps or {TABLE_LIMIT_SHARE:.0%} after "
        f"{REFINE_ROUNDS} rounds of added loads: {worst['group']} at {worst['point'].why} (slew "
        f"{worst['point'].slew:g}, load {worst['point'].load:g}) is {worst['table']:.4f} against ngspice "
        f"{worst['spice']:.4f}, ratio {worst['ratio']:.3f}"
    )
