# ============================================================================
# test_logic.py   Liberty expressions and storage behaviour
# ============================================================================

import itertools

import pytest

from utcap import UtcapError
from utcap.logic import Expression, parse_statetable, truth_table

BITS = (0, 1)


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["!CLK", "CLK'", '"!CLK"'])
def test_negation(text):
    expression = Expression(text)
    assert expression({"CLK": 0}) == 1
    assert expression({"CLK": 1}) == 0


@pytest.mark.parametrize(
    "text, rule",
    [
        ("A & B", lambda a, b: a & b),
        ("A * B", lambda a, b: a & b),
        ("A B",   lambda a, b: a & b),
        ("A + B", lambda a, b: a | b),
        ("A | B", lambda a, b: a | b),
        ("A ^ B", lambda a, b: a ^ b),
    ],
)
def test_binary_operators(text, rule):
    expression = Expression(text)
    for a, b in itertools.product(BITS, repeat=2):
        assert expression({"A": a, "B": b}) == rule(a, b), f"{text} at A={a} B={b}"


@pytest.mark.parametrize(
    "text, rule",
    [
        ("!(A & B)",    lambda a, b, c: 1 - (a & b)),
        ("(A & B)'",    lambda a, b, c: 1 - (a & b)),
        ("(A + B) & C", lambda a, b, c: (a | b) & c),
        ("A + B & C",   lambda a, b, c: a | (b & c)),
        ("A !B C",      lambda a, b, c: a & (1 - b) & c),
        ("A' B",        lambda a, b, c: (1 - a) & b),
    ],
)
def test_parentheses_and_precedence(text, rule):
    expression = Expression(text)
    for a, b, c in itertools.product(BITS, repeat=3):
        assert expression({"A": a, "B": b, "C": c}) == rule(a, b, c), f"{text} at A={a} B={b} C={c}"


@pytest.mark.parametrize(
    "text, a, expected",
    [
        ("1", 0, 1),
        ("0", 1, 0),
        ("A & 1", 1, 1),
        ("A & 0", 1, 0),
        ("A | 1", 0, 1),
        ("A | 0", 0, 0),
        ("!0", 0, 1),
    ],
)
def test_constants(text, a, expected):
    assert Expression(text)({"A": a}) == expected


@pytest.mark.parametrize(
    "text, a, b, expected",
    [
        ("A & B", 0, None, 0),
        ("A & B", None, 0, 0),
        ("A & B", 1, None, None),
        ("A | B", 1, None, 1),
        ("A | B", None, 1, 1),
        ("A | B", 0, None, None),
        ("A ^ B", 1, None, None),
        ("!A", None, 0, None),
        ("A'", None, 0, None),
    ],
)
def test_unknown_values(text, a, b, expected):
    assert Expression(text)({"A": a, "B": b}) == expected


@pytest.mark.parametrize("text", ["A &", "(A", "", "A )", "A + + B", "&"])
def test_garbled_expression(text):
    with pytest.raises(UtcapError):
        Expression(text)


def test_variable_without_value():
    with pytest.raises(UtcapError, match="'C' has no value"):
        Expression("A & C")({"A": 1})


def test_names():
    assert Expression("(SE & SI) | (!SE & D)").names() == {"SE", "SI", "D"}


def test_truth_table_of_scan_mux():
    # rows in the order D SE SI = 000, 001, ..., 111
    table = truth_table(Expression("(SE & SI) | (!SE & D)"), ["D", "SE", "SI"])
    assert table == (0, 0, 0, 1, 1, 1, 0, 1)


def test_statetable_rows():
    rows = parse_statetable("L L L : - : L, L L H : - : H, H - - : - : N")
    assert rows == [(("L", "L", "L"), "-", "L"), (("L", "L", "H"), "-", "H"), (("H", "-", "-"), "-", "N")]
    with pytest.raises(UtcapError, match="statetable row"):
        parse_statetable("L L : L")


# ----------------------------------------------------------------------------
# Rising-edge flip-flop
# ----------------------------------------------------------------------------

def test_flop_captures_on_rising_clock(catalogue):
    storage = catalogue.cell("DFFHQNx3_ASAP7_75t_L").storage
    for data, held in itertools.product(BITS, repeat=2):
        assert storage.step(held, {"CLK": 0, "D": data}, {"CLK": 1, "D": data}) == data
        assert storage.step(held, {"CLK": 1, "D": data}, {"CLK": 0, "D": data}) == held
        for clock in BITS:
            assert storage.step(held, {"CLK": clock, "D": data}, {"CLK": clock, "D": 1 - data}) == held


def test_flop_output_is_inverted_state(catalogue):
    storage = catalogue.cell("DFFHQNx3_ASAP7_75t_L").storage
    for stored in BITS:
        assert storage.output_values(stored, {"CLK": 0, "D": 0}) == {"QN": 1 - stored}
    assert storage.forced({"CLK": 0, "D": 1}) is None


def test_flop_unknown_clock_loses_state(catalogue):
    storage = catalogue.cell("DFFHQNx3_ASAP7_75t_L").storage
    assert storage.step(1, {"CLK": 1, "D": 0}, {"CLK": None, "D": 0}) is None


# ----------------------------------------------------------------------------
# Latches
# ----------------------------------------------------------------------------

def test_low_latch_transparent_at_clock_low(catalogue):
    storage = catalogue.cell("DLLx1_ASAP7_75t_R").storage
    for data in BITS:
        assert storage.forced({"CLK": 0, "D": data}) == data
        assert storage.forced({"CLK": 1, "D": data}) is None


def test_low_latch_holds_at_clock_high(catalogue):
    storage = catalogue.cell("DLLx1_ASAP7_75t_R").storage
    for data, held in itertools.product(BITS, repeat=2):
        assert storage.step(held, {"CLK": 1, "D": data}, {"CLK": 1, "D": 1 - data}) == held
        assert storage.step(held, {"CLK": 0, "D": data}, {"CLK": 1, "D": data}) == held


def test_high_latch_transparent_at_clock_high(catalogue):
    storage = catalogue.cell("DHLx2_ASAP7_75t_R").storage
    for data in BITS:
        assert storage.forced({"CLK": 1, "D": data}) == data
        assert storage.forced({"CLK": 0, "D": data}) is None


# ----------------------------------------------------------------------------
# Flip-flop with set and reset
# ----------------------------------------------------------------------------

def test_set_wins_over_reset(catalogue):
    storage = catalogue.cell("DFFASRHQNx1_ASAP7_75t_R").storage
    for clock, data in itertools.product(BITS, repeat=2):
        inputs = {"CLK": clock, "D": data, "RESETN": 0, "SETN": 0}
        assert storage.forced(inputs) == 1
        assert storage.output_values(1, inputs)["QN"] == 0


def test_set_and_reset_alone(catalogue):
    storage = catalogue.cell("DFFASRHQNx1_ASAP7_75t_R").storage
    reset = {"CLK": 0, "D": 1, "RESETN": 0, "SETN": 1}
    preset = {"CLK": 0, "D": 0, "RESETN": 1, "SETN": 0}
    assert storage.forced(reset) == 0
    assert storage.output_values(0, reset)["QN"] == 1
    assert storage.forced(preset) == 1
    assert storage.output_values(1, preset)["QN"] == 0

    # a clock edge under reset does not store D
    assert storage.step(0, {**reset, "CLK": 0}, {**reset, "CLK": 1}) == 0


# ----------------------------------------------------------------------------
# Clock gate statetable
# ----------------------------------------------------------------------------

def test_clock_gate_latches_enable_while_clock_low(catalogue):
    storage = catalogue.cell("ICGx4_ASAP7_75t_R").storage
    for enable, scan, held in itertools.product(BITS, repeat=3):
        low = {"CLK": 0, "ENA": enable, "SE": scan}
        assert storage.forced(low) == enable | scan
        assert storage.step(held, low, low) == enable | scan


def test_clock_gate_holds_while_clock_high(catalogue):
    storage = catalogue.cell("ICGx4_ASAP7_75t_R").storage
    for enable, scan, held in itertools.product(BITS, repeat=3):
        high = {"CLK": 1, "ENA": enable, "SE": scan}
        assert storage.forced(high) is None
        assert storage.step(held, high, {**high, "ENA": 1 - enable}) == held
        assert storage.step(held, high, {**high, "SE": 1 - scan}) == held


def test_clock_gate_output(catalogue):
    storage = catalogue.cell("ICGx4_ASAP7_75t_R").storage
    for clock, stored in itertools.product(BITS, repeat=2):
        inputs = {"CLK": clock, "ENA": 0, "SE": 0}
        assert storage.output_values(stored, inputs)["GCLK"] == clock & stored
