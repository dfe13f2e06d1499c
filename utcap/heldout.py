# ============================================================================
# heldout.py   held-out points of the surrogate and their judgement
# ============================================================================

import itertools
import math
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.stats import qmc

from . import UtcapError
from .points import PROCESSES, QUANTITIES, SLEW_PS, TEMPERATURE_C, VDD_V, Point, check_point, point_from

# held-out points of each kind that a run judges, by scope
LATIN_COUNTS = {"all": 8, "ci": 3}
VERTEX_COUNTS = {"all": 24, "ci": 1}
KINDS = ("latin", "vertex", "fixed")

HELDOUT_SEED = 1729
VERTEX_SEED = 2053

# misses that probes and reviews found, judged as held-out points of their pin
FIXED_CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "surrogate_fixed_cases.toml"

# allowed error of a predicted value: 5 % or 0.03 fF, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR_FF = 0.03


@dataclass(frozen=True)
class Held:
    """One held-out point of a pin and the kind it was drawn as."""

    kind: str
    point: Point
    source: str = ""


@dataclass(frozen=True)
class FixedCase:
    cell: str
    pin: str
    point: Point
    source: str


def flavour_of(cell):
    return cell.rsplit("_", 1)[-1]


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def latin_points(cell, pin, count=LATIN_COUNTS["all"], seed=HELDOUT_SEED):
    """Latin hypercube points of one pin over slew (on a log scale, as the
    kit's index_1 steps), supply, temperature and process. The pin's name
    enters the seed, so every pin has its own draw and the draw is the same
    on every run."""
    if count < 1:
        raise UtcapError(f"{cell}/{pin}: {count} held-out points asked for")
    stream = numpy.random.default_rng([seed, zlib.crc32(f"{cell}/{pin}".encode())])
    sample = qmc.LatinHypercube(d=4, rng=stream).random(count)
    points = []
    for slew_share, vdd_share, temperature_share, process_share in sample:
        low, high = math.log(SLEW_PS[0]), math.log(SLEW_PS[1])
        slew = round(float(math.exp(low + slew_share * (high - low))), 1)
        vdd = round(float(VDD_V[0] + vdd_share * (VDD_V[1] - VDD_V[0])), 3)
        temperature = round(float(TEMPERATURE_C[0] + temperature_share * (TEMPERATURE_C[1] - TEMPERATURE_C[0])), 1)
        process = PROCESSES[min(int(process_share * len(PROCESSES)), len(PROCESSES) - 1)]
        points.append(check_point(Point(process, vdd, temperature, slew), f"{cell}/{pin} held-out point"))
    return points


def vertices():
    """The 24 vertices of the space."""
    return [Point(process, vdd, temperature, slew)
            for process, vdd, temperature, slew in itertools.product(PROCESSES, VDD_V, TEMPERATURE_C, SLEW_PS)]


def is_vertex(point):
    return any(same_point(point, vertex) for vertex in vertices())


def heldout_vertices(flavour, count=VERTEX_COUNTS["all"], seed=VERTEX_SEED):
    """Vertices held out for every pin of a flavour, in an order drawn once
    a flavour, so that a run judging fewer takes the first ones."""
    every = vertices()
    if not 1 <= count <= len(every):
        raise UtcapError(f"flavour {flavour}: {count} held-out vertices asked for, of {len(every)}")
    stream = numpy.random.default_rng([seed, zlib.crc32(flavour.encode())])
    return [every[int(index)] for index in stream.choice(len(every), size=count, replace=False)]


def load_fixed_cases(path=FIXED_CASES):
    """Every fixed case of the file; a missing or garbled file stops with its
    name."""
    path = Path(path)
    if not path.is_file():
        raise UtcapError(f"fixed cases {path} do not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise UtcapError(f"fixed cases {path} cannot be read: {error}") from None
    cases = []
    for number, entry in enumerate(data.get("case", []), 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict):
            raise UtcapError(f"{where} is not a table")
        for key in ("cell", "pin", "source"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise UtcapError(f"{where} has no {key}")
        cases.append(FixedCase(entry["cell"], entry["pin"], point_from(entry.get("point"), where), entry["source"]))
    if not cases:
        raise UtcapError(f"fixed cases {path} hold no case")
    return cases


def heldout_set(cell, pin, scope="all", cases=None):
    """The held-out points that a run of scope judges on one pin: its first
    Latin hypercube points, its flavour's first held-out vertices and every
    fixed case of the pin."""
    if scope not in LATIN_COUNTS:
        raise UtcapError(f"held-out scope {scope!r} is not one of {', '.join(LATIN_COUNTS)}")
    cases = load_fixed_cases() if cases is None else cases
    found = [Held("latin", point) for point in latin_points(cell, pin)[:LATIN_COUNTS[scope]]]
    found += [Held("vertex", point) for point in heldout_vertices(flavour_of(cell))[:VERTEX_COUNTS[scope]]]
    for case in cases:
        if (case.cell, case.pin) == (cell, pin) and not any(same_point(case.point, h.point) for h in found):
            found.append(Held("fixed", case.point, case.source))
    return found


def refused_points(cell, pin, cases=None):
    """Points no fit of the pin may use: its own Latin hypercube points of
    make lib, every vertex of the space and the fixed cases of every pin of
    the flavour, whose law the pin's anchors also fit."""
    cases = load_fixed_cases() if cases is None else cases
    flavour = flavour_of(cell)
    return (latin_points(cell, pin) + heldout_vertices(flavour)
            + [case.point for case in cases if flavour_of(case.cell) == flavour])


def same_point(first, second):
    return (first.process == second.process and abs(first.vdd - second.vdd) < 1e-6
            and abs(first.temperature - second.temperature) < 1e-6 and abs(first.slew - second.slew) < 1e-6)


def refuse_heldout(cell, pin, anchors, cases=None):
    """Stop when an anchor of the pin is a point that no fit of it may use."""
    for held in refused_points(cell, pin, cases):
        for anchor in anchors:
            if same_point(anchor, held):
                raise UtcapError(f"{cell}/{pin}: the point {held.name} is held out and cannot be fitted")


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def error_ratio(predicted, measured):
    """Error of a predicted value over the allowed error."""
    for value, what in ((predicted, "predicted"), (measured, "measured")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UtcapError(f"the {what} value {value!r} is not a finite number")
    if measured <= 0:
        raise UtcapError(f"the measured value {measured!r} is not a positive capacitance")
    return abs(predicted - measured) / max(BOUND_SHARE * measured, BOUND_FLOOR_FF)


def worst(rows):
    """The row of the largest ratio; rows are mappings with a 'ratio'. Ties
    keep the first."""
    if not rows:
        raise UtcapError("no held-out value to judge")
    found = rows[0]
    for row in rows[1:]:
        if row["ratio"] > found["ratio"]:
            found = row
    return found


def judge(predicted, measured, where):
    """One row a quantity: predicted and measured values of a pin at a point,
    each a mapping of every quantity to fF."""
    rows = []
    for quantity in QUANTITIES:
        if quantity not in predicted or quantity not in measured:
            raise UtcapError(f"{where}: no {quantity}")
        rows.append({"where": where, "quantity": quantity, "predicted": predicted[quantity],
                     "measured": measured[quantity], "ratio": error_ratio(predicted[quantity], measured[quantity])})
    return rows
