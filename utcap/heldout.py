# ============================================================================
# heldout.py   held-out points of the surrogate and their judgement
# ============================================================================

import math
import zlib

import numpy
from scipy.stats import qmc

from . import UtcapError
from .points import PROCESSES, QUANTITIES, SLEW_PS, TEMPERATURE_C, VDD_V, Point, check_point

# held-out points a pin, drawn once with this seed
HELDOUT_COUNT = 3
HELDOUT_SEED = 1729

# allowed error of a predicted value: 5 % or 0.03 fF, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR_FF = 0.03


def heldout_points(cell, pin, count=HELDOUT_COUNT, seed=HELDOUT_SEED):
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


def same_point(first, second):
    return (first.process == second.process and abs(first.vdd - second.vdd) < 1e-6
            and abs(first.temperature - second.temperature) < 1e-6 and abs(first.slew - second.slew) < 1e-6)


def refuse_heldout(cell, pin, anchors):
    """Stop when an anchor of the pin is one of its held-out points."""
    for held in heldout_points(cell, pin):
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
