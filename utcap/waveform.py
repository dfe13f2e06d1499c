# ============================================================================
# waveform.py   waveforms, crossings, stimulus and state checks
# ============================================================================

import math
from pathlib import Path

import numpy

from . import UtcapError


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
    steps = numpy.diff(data[:, 0])
    if numpy.any(steps < 0):
        raise MeasurementError(f"waveform {path} has time points out of order")

    # wrdata prints eight digits, so steps below about 1e-17 s near 1 ns (seen
    # at FF) print as one time; the last point of each such group is kept
    if numpy.any(steps == 0):
        data = data[numpy.append(steps > 0, True)]
        if len(data) < 2:
            raise MeasurementError(f"waveform {path} holds fewer than two distinct time points")
    result = {"time": data[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise MeasurementError(f"waveform {path} has no column {column}")
        result[column] = data[:, names.index(column.lower())]
    return result


def check_end(time, stop, where):
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{where}: the transient ended at {time[-1]:.4g} s before {stop:.4g} s")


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


def transition(time, value, edge, vdd, lower, upper, start, stop):
    """Time between the lower and upper slew thresholds of one edge, with the
    moments where it opens and closes."""
    rising = edge == "rise"
    first, second = (lower, upper) if rising else (upper, lower)
    opens = crossing(time, value, first * vdd, rising, start, stop)
    closes = crossing(time, value, second * vdd, rising, opens, stop)
    return closes - opens, opens, closes


# ----------------------------------------------------------------------------
# Library thresholds
# ----------------------------------------------------------------------------

def thresholds(header, edge):
    """Lower and upper slew thresholds of an edge as fractions of the supply."""
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100
    if not 0 <= lower < upper <= 1:
        raise UtcapError(f"{header.source}: slew thresholds of the {edge} edge are {lower} and {upper}")
    return lower, upper


def edge_thresholds(header):
    return {edge: thresholds(header, edge) for edge in ("rise", "fall")}


def delay_levels(header):
    """Input and output delay thresholds of each edge as fractions of the
    supply."""
    return {
        "input": {edge: getattr(header, f"input_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
        "output": {edge: getattr(header, f"output_threshold_pct_{edge}") / 100 for edge in ("rise", "fall")},
    }


def ramp_time(header, edge, slew):
    """Rail-to-rail time of a linear ramp whose threshold-to-threshold time is
    the library slew (in time units), in seconds."""
    lower, upper = thresholds(header, edge)
    return slew * header.slew_derate_from_library * header.time_second / (upper - lower)


def library_slew(header, edge, seconds):
    """A measured threshold-to-threshold time in seconds as a library slew."""
    return seconds / header.slew_derate_from_library / header.time_second


# ----------------------------------------------------------------------------
# Stimulus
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


def pwl(levels, ramps, vdd, measured=(), pieces=RAMP_PIECES, fine_step=FINE_STEP):
    """PWL corners of one source over the steps of a run.

    levels holds the source's logic level at each step; each change starts at
    its step's time and ramps rail to rail in ramps[step] seconds, and the
    steps in measured are split into pieces straight parts."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        old, new = levels[index - 1], levels[index]
        if old == new:
            continue
        start = index * STEP_TIME
        length = ramps[index]
        count = pieces if index in measured else OTHER_PIECES
        for piece in range(count + 1):
            share = piece / count
            points.append((start + share * length, (old + (new - old) * share) * vdd))
        moment = start + length + fine_step
        while moment < start + length + SETTLE_WINDOW:
            points.append((moment, new * vdd))
            moment += fine_step
    return points


def pwl_text(points, number):
    return " ".join(f"{number(time)} {number(level)}" for time, level in points)


def source_pwl(steps, pin, measures, header, slew, vdd, pieces=RAMP_PIECES, fine_step=FINE_STEP, invert=False):
    """PWL corners of the source of one input over the steps of a run.

    Each change ramps at slew, and the steps of the measures at their own
    slew where they have one. invert gives the source of a driver that
    inverts onto the pin, whose edges run the other way."""
    levels = [step[pin] for step in steps]
    if invert:
        levels = [1 - level for level in levels]
    own = {m.step: slew if m.slew is None else m.slew for m in measures}
    ramps = {}
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = "rise" if levels[index] > levels[index - 1] else "fall"
            ramps[index] = ramp_time(header, edge, own.get(index, slew))
    return pwl(levels, ramps, vdd, set(own), pieces, fine_step)


# ----------------------------------------------------------------------------
# State checks
# ----------------------------------------------------------------------------

def check_state(time, wave, columns, expect, moment, vdd, label):
    """Every expected node against its rail at a moment; columns maps each
    expectation's name to its waveform column. Returns the voltages."""
    checked = {}
    for name, level in expect.items():
        voltage = value_at(time, wave[columns[name]], moment)
        checked[name] = voltage
        if abs(voltage - level * vdd) > CHECK_SHARE * vdd:
            raise MeasurementError(
                f"{label}: state check failed, {name} is {voltage:.4f} V before the edge where the state "
                f"needs {level * vdd:.3f} V"
            )
    return checked


def check_rails(time, voltage, edge, vdd, start, settled, label, share=0.01):
    """The node starts at one rail before the edge and reaches the other."""
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    for moment, rail in ((start, first), (min(settled, time[-1]), last)):
        if abs(value_at(time, voltage, moment) - rail) > share * vdd:
            raise MeasurementError(f"{label}: the pin did not reach {rail:.3f} V at {moment:.4g} s")


def finite_positive(value, what):
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} is {value}, not a positive finite number")
    return value
