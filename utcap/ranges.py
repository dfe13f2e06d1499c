# ============================================================================
# ranges.py   worst states and delay-effective capacitance ranges
# ============================================================================

from dataclasses import dataclass

from . import UtcapError
from .states import record_key

# where a range end comes from
MATCHED = "matched"
FAST_CHARGE = "charge at the fastest slew"


@dataclass
class RangeEnd:
    value_f: float
    label: str
    source: str
    history: str


@dataclass
class CapacitanceRange:
    lower: RangeEnd
    upper: RangeEnd


def worst_values(records):
    """Largest value over the states and histories for every pin and edge,
    with its record."""
    worst = {}
    for record in records:
        key = (record["pin"], record["edge"])
        if key not in worst or record["capacitance_f"] > worst[key]["capacitance_f"]:
            worst[key] = record
    return worst


def capacitance_ranges(matched, fast):
    """Range of every pin and edge from the matched values of its states in
    both histories and the charge values at the fastest slew of the same
    state and history.

    The upper end is the largest matched value. The lower end is the least,
    over the states, of the matched value and the fast charge value of that
    state, because a strong driver's fast edge draws less Miller charge
    before its 50 % point than the reference driver's edge."""
    fast_by_state = {record_key(r): r["capacitance_f"] for r in fast}
    ranges = {}
    for record in matched:
        key = (record["pin"], record["edge"])
        state = record_key(record)
        if state not in fast_by_state:
            raise UtcapError(
                f"{record['cell']} pin {record['pin']} {record['edge']}: no charge value at the fastest slew in "
                f"state {record['label']} ({record['history']})"
            )
        history = record["history"]
        lower = RangeEnd(record["capacitance_f"], record["label"], MATCHED, history)
        if fast_by_state[state] < lower.value_f:
            lower = RangeEnd(fast_by_state[state], record["label"], FAST_CHARGE, history)
        upper = RangeEnd(record["capacitance_f"], record["label"], MATCHED, history)
        if key not in ranges:
            ranges[key] = CapacitanceRange(lower, upper)
            continue
        if lower.value_f < ranges[key].lower.value_f:
            ranges[key].lower = lower
        if upper.value_f > ranges[key].upper.value_f:
            ranges[key].upper = upper
    return ranges


def check_range(cell, pin, edge, lower, upper):
    if not lower <= upper:
        raise UtcapError(f"{cell} pin {pin}: the {edge} capacitance range has its lower end {lower:.6g} above "
                         f"its upper end {upper:.6g}")
    if lower <= 0:
        raise UtcapError(f"{cell} pin {pin}: the {edge} capacitance range has a lower end of {lower:.6g}")
