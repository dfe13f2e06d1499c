# ============================================================================
# test_fault_pins.py   moved faults sit on pins past the value bound
# ============================================================================

import csv
import math
import re
import tomllib
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.liberty import read_written
from utcap.verify import tolerance_ff

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "utcap.toml").read_text())
METHODS = ROOT / "reports" / "tt" / "methods.csv"

SAYS = re.compile(r"fail (\S+)/(\S+) (rise|fall) value: (capacitance|range lower end|range upper end)")
SWAPPED = re.compile(r'^\+\s+if cell\.name == "(\S+)" and pin\.name == "(\S+)":$', re.M)
SKIPPED = re.compile(r'^\+\s+if pin == "(\S+)" and other\.get\("(\S+)"\) == ([01]):$', re.M)


# ----------------------------------------------------------------------------
# Fault entries
# ----------------------------------------------------------------------------

def fault_entry(name):
    found = [fault for fault in CONFIG["fault"] if fault["name"] == name]
    assert len(found) == 1, f"signoff/utcap.toml holds {len(found)} [[fault]] entries named {name}"
    return found[0]


def value_target(entry):
    """(cell, pin, edge, quantity) of the value item that the fault's says names."""
    found = SAYS.fullmatch(entry["says"])
    assert found, f"{entry['name']}: says names no value item: {entry['says']!r}"
    return found.groups()


def data_input(cell):
    """The input that the catalogue's load sets to the stored value."""
    zero, one = cell.load_steps(0)[0], cell.load_steps(1)[0]
    found = [name for name in zero if zero[name] != one[name]]
    assert len(found) == 1, f"{cell.name}: the load sets {found} to the stored value"
    return found[0]


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

def edges_apart(rise, fall):
    """Rise and fall differ by more than the value bound of either edge."""
    gap = abs(rise - fall)
    return gap > tolerance_ff(rise) and gap > tolerance_ff(fall)


def _number(row, column):
    value = float(row[column])
    if not math.isfinite(value):
        raise ValueError(f"{column} is {row[column]!r} in {row}")
    return value


def lower_end(rows):
    """Least over the rows of the matched and fastest-slew charge values."""
    if not rows:
        raise ValueError("no rows to take a lower range end from")
    return min(min(_number(row, "matched_ff"), _number(row, "charge_fastest_ff")) for row in rows)


def state_of(row):
    return dict(item.split("=") for item in row["state"].split())


def lower_end_move(rows, variable, level):
    """Lower end over every row, and its move when only the rows with
    variable at level are kept."""
    every = lower_end(rows)
    kept = lower_end([row for row in rows if state_of(row)[variable] == str(level)])
    return every, kept - every


def methods_rows(cell, pin, edge):
    lines = [line for line in METHODS.read_text().splitlines() if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if (row["cell"], row["pin"], row["edge"]) == (cell, pin, edge)]
    assert rows, f"{METHODS} holds no rows of {cell} {pin} {edge}"
    return rows


# ----------------------------------------------------------------------------
# swapped_edges
# ----------------------------------------------------------------------------

def test_swapped_edges_patch_is_on_its_entry_pin():
    entry = fault_entry("swapped_edges")
    cell, pin, _, quantity = value_target(entry)
    assert quantity == "capacitance"
    assert SWAPPED.findall((ROOT / entry["patch"]).read_text()) == [(cell, pin)]


def test_swapped_edges_pin_edges_differ_past_the_bound():
    cell, pin, _, _ = value_target(fault_entry("swapped_edges"))
    written = read_written(ROOT / "lib" / "tt" / f"{cell}.lib")[cell][pin]
    assert edges_apart(written["rise"], written["fall"]), \
        f"{cell} {pin}: rise {written['rise']} and fall {written['fall']} fF lie within a value bound"


@pytest.mark.parametrize("rise, fall, apart", [
    (1.0, 1.0527, True),
    (1.0, 1.0526, False),
    (1.0527, 1.0, True),
    (1.0526, 1.0, False),
    (0.2, 0.2301, True),
    (0.2, 0.2299, False),
    (0.2301, 0.2, True),
    (0.2299, 0.2, False),
])
def test_edges_apart_at_the_bound(rise, fall, apart):
    assert edges_apart(rise, fall) is apart


def test_missing_written_library_fails(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        read_written(tmp_path / "nokit.lib")


# ----------------------------------------------------------------------------
# one_state_of_d
# ----------------------------------------------------------------------------

def test_one_state_patch_skips_the_data_input_of_its_cell(catalogue):
    entry = fault_entry("one_state_of_d")
    cell, pin, _, quantity = value_target(entry)
    assert quantity == "range lower end"
    skipped = SKIPPED.findall((ROOT / entry["patch"]).read_text())
    assert len(skipped) == 1 and skipped[0][0] == pin
    assert skipped[0][1] == data_input(catalogue.cell(cell))


def test_one_state_pin_lower_end_moves_past_the_bound():
    entry = fault_entry("one_state_of_d")
    cell, pin, edge, _ = value_target(entry)
    _, variable, skipped = SKIPPED.findall((ROOT / entry["patch"]).read_text())[0]
    every, move = lower_end_move(methods_rows(cell, pin, edge), variable, 1 - int(skipped))
    assert abs(move) > tolerance_ff(every), \
        f"{cell} {pin} {edge}: lower end {every} fF moves by {move} fF with {variable} held"


def _row(state, matched, fastest):
    return {"state": state, "matched_ff": str(matched), "charge_fastest_ff": str(fastest)}


@pytest.mark.parametrize("matched, fastest", [(0.40, 0.45), (0.45, 0.40)])
def test_lower_end_takes_the_least_of_both_methods(matched, fastest):
    assert lower_end([_row("D=0", matched, fastest)]) == 0.40


def test_lower_end_takes_the_least_row_in_both_orders():
    rows = [_row("D=0", 0.50, 0.51), _row("D=1", 0.60, 0.61)]
    assert lower_end(rows) == lower_end(rows[::-1]) == 0.50


@pytest.mark.parametrize("every, kept, past", [
    (1.0, 1.0501, True),
    (1.0, 1.0499, False),
    (0.6, 0.6301, True),
    (0.6, 0.6299, False),
])
def test_lower_end_move_at_the_bound(every, kept, past):
    rows = [_row("ENA=0", every, 2.0), _row("ENA=1", kept, 2.0)]
    found, move = lower_end_move(rows, "ENA", 1)
    assert found == every
    assert (abs(move) > tolerance_ff(found)) is past


def test_lower_end_without_kept_rows_fails():
    with pytest.raises(ValueError):
        lower_end_move([_row("ENA=0", 1.0, 1.1)], "ENA", 1)


@pytest.mark.parametrize("text", ["", "x", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        lower_end([_row("D=0", 0.40, 0.45) | {"matched_ff": text}])


def test_clock_gate_data_input_is_its_enable(catalogue):
    assert data_input(catalogue.cell("ICGx4_ASAP7_75t_SL")) == "ENA"
    assert data_input(catalogue.cell("DHLx2_ASAP7_75t_SL")) == "D"
