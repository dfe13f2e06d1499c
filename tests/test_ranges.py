# ============================================================================
# test_ranges.py   delay-effective capacitance ranges
# ============================================================================

import math

import pytest

from utcap import UtcapError
from utcap.ranges import FAST_CHARGE, MATCHED, capacitance_ranges, check_range
from utcap.states import ENTERED, TOGGLED

CELL = "DLLx1_ASAP7_75t_R"
FEMTO = 1e-15
LOW, HIGH = "D=0 IQ=0", "D=1 IQ=1"


def record(label, value, pin="CLK", edge="rise", history=ENTERED):
    return {"cell": CELL, "pin": pin, "edge": edge, "label": label, "history": history,
            "capacitance_f": value * FEMTO}


def ends(found):
    """Lower and upper end as (fF, label, source)."""
    return tuple((round(end.value_f / FEMTO, 9), end.label, end.source) for end in (found.lower, found.upper))


def both_orders(records):
    return [records, records[::-1]]


# ----------------------------------------------------------------------------
# Range ends
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("matched", both_orders([record(LOW, 0.45), record(HIGH, 0.50)]))
def test_matched_values_give_both_ends(matched):
    fast = [record(LOW, 0.47), record(HIGH, 0.52)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found) == ((0.45, LOW, MATCHED), (0.50, HIGH, MATCHED))


@pytest.mark.parametrize("matched", both_orders([record(LOW, 0.45), record(HIGH, 0.50)]))
def test_fast_charge_of_the_other_state_gives_the_lower_end(matched):
    # the least matched state is LOW, but HIGH draws the least charge at the fastest slew
    fast = [record(LOW, 0.46), record(HIGH, 0.40)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found) == ((0.40, HIGH, FAST_CHARGE), (0.50, HIGH, MATCHED))


@pytest.mark.parametrize("fast", both_orders([record(LOW, 0.43), record(HIGH, 0.44)]))
def test_least_fast_charge_wins(fast):
    matched = [record(LOW, 0.45), record(HIGH, 0.50)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found)[0] == (0.43, LOW, FAST_CHARGE)


@pytest.mark.parametrize("matched", both_orders([record(LOW, 0.45), record(LOW, 0.41, history=TOGGLED),
                                                 record(HIGH, 0.44), record(HIGH, 0.48, history=TOGGLED)]))
def test_ends_over_both_histories(matched):
    # the least end is LOW toggled, the largest HIGH toggled; fast values lie above them
    fast = [record(LOW, 0.47), record(LOW, 0.46, history=TOGGLED), record(HIGH, 0.47),
            record(HIGH, 0.49, history=TOGGLED)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found) == ((0.41, LOW, MATCHED), (0.48, HIGH, MATCHED))
    assert (found.lower.history, found.upper.history) == (TOGGLED, TOGGLED)


@pytest.mark.parametrize("fast", both_orders([record(LOW, 0.46), record(LOW, 0.40, history=TOGGLED)]))
def test_fast_charge_of_the_same_history_only(fast):
    # the toggled fast value is least, and pairs with the toggled matched value, not the entered one
    matched = [record(LOW, 0.45), record(LOW, 0.47, history=TOGGLED)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found) == ((0.40, LOW, FAST_CHARGE), (0.47, LOW, MATCHED))
    assert (found.lower.history, found.upper.history) == (TOGGLED, TOGGLED)


def test_fast_charge_of_the_other_history_does_not_stand_in():
    with pytest.raises(UtcapError, match=r"state D=0 IQ=0 \(toggled\)"):
        capacitance_ranges([record(LOW, 0.45), record(LOW, 0.45, history=TOGGLED)], [record(LOW, 0.44)])


def test_fast_charge_never_raises_the_upper_end():
    matched = [record(LOW, 0.45), record(HIGH, 0.50)]
    fast = [record(LOW, 0.47), record(HIGH, 0.60)]
    found = capacitance_ranges(matched, fast)[("CLK", "rise")]
    assert ends(found)[1] == (0.50, HIGH, MATCHED)


def test_fast_charge_equal_to_matched():
    found = capacitance_ranges([record(LOW, 0.45)], [record(LOW, 0.45)])[("CLK", "rise")]
    assert ends(found) == ((0.45, LOW, MATCHED), (0.45, LOW, MATCHED))


def test_pins_and_edges_kept_apart():
    matched = [record(LOW, 0.45), record(LOW, 0.55, pin="D"), record(LOW, 0.48, edge="fall")]
    fast = [record(LOW, 0.44), record(LOW, 0.56, pin="D"), record(LOW, 0.47, edge="fall")]
    found = capacitance_ranges(matched, fast)
    assert set(found) == {("CLK", "rise"), ("D", "rise"), ("CLK", "fall")}
    assert ends(found[("D", "rise")]) == ((0.55, LOW, MATCHED), (0.55, LOW, MATCHED))
    assert ends(found[("CLK", "fall")]) == ((0.47, LOW, FAST_CHARGE), (0.48, LOW, MATCHED))


def test_missing_fast_record():
    matched = [record(LOW, 0.45), record(HIGH, 0.50)]
    with pytest.raises(UtcapError, match=f"^{CELL} pin CLK rise: no charge value at the fastest slew in state "
                                         fr"{HIGH} \(entered\)$"):
        capacitance_ranges(matched, [record(LOW, 0.46), record(HIGH, 0.40, edge="fall")])


# ----------------------------------------------------------------------------
# Range check
# ----------------------------------------------------------------------------

def test_lower_equal_to_upper():
    check_range(CELL, "CLK", "rise", 0.45, 0.45)


def test_lower_just_below_upper():
    check_range(CELL, "CLK", "rise", 0.45 - 1e-9, 0.45)


def test_lower_just_above_upper():
    with pytest.raises(UtcapError, match=f"^{CELL} pin CLK: the rise capacitance range has its lower end"):
        check_range(CELL, "CLK", "rise", 0.45 + 1e-9, 0.45)


def test_lower_not_a_number():
    with pytest.raises(UtcapError, match=f"^{CELL} pin D: the fall capacitance range"):
        check_range(CELL, "D", "fall", math.nan, 0.45)


def test_lower_just_above_zero():
    check_range(CELL, "CLK", "rise", 1e-9, 0.45)


@pytest.mark.parametrize("lower", [0.0, -1e-9])
def test_lower_not_positive(lower):
    with pytest.raises(UtcapError, match=f"^{CELL} pin CLK: the rise capacitance range has a lower end of"):
        check_range(CELL, "CLK", "rise", lower, 0.45)
