# ============================================================================
# test_compare.py   written capacitance against the kit values
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.compare import (
    KIT_MEDIAN_LIMIT_PCT,
    error_pct,
    group_errors,
    leave_out,
    median_error,
    missed_cells,
    write_groups,
)

ROOT = Path(__file__).resolve().parent.parent


def test_error_pct():
    # |1.5 - 1| / 1 = 50 %, |0.75 - 1| / 1 = 25 %
    assert error_pct(1.5, 1.0) == 50.0
    assert error_pct(0.75, 1.0) == 25.0
    assert error_pct(2.0, 2.0) == 0.0


def test_median_of_three_exact():
    # errors 50 %, 25 %, 0 %, so the median is 25 %
    assert median_error([(1.5, 1.0), (0.75, 1.0), (2.0, 2.0)]) == 25.0


def test_median_of_three():
    # 0.1 / 1.0 = 10 %, 0.05 / 0.5 = 10 %, 0 / 0.5 = 0 %, so the median is 10 %
    assert median_error([(1.1, 1.0), (0.45, 0.5), (0.5, 0.5)]) == pytest.approx(10.0, rel=1e-9, abs=0)


def test_median_order_free():
    pairs = [(1.5, 1.0), (0.75, 1.0), (2.0, 2.0)]
    assert median_error(pairs[::-1]) == median_error(pairs)


def test_empty_list():
    with pytest.raises(UtcapError, match="no written value"):
        median_error([])


@pytest.mark.parametrize("reference", [0.0, -0.5])
def test_kit_value_not_positive(reference):
    with pytest.raises(UtcapError) as error:
        error_pct(0.5, reference)
    assert str(reference) in str(error.value)
    with pytest.raises(UtcapError):
        median_error([(1.0, 1.0), (0.5, reference)])


# ----------------------------------------------------------------------------
# Kinds, flavours and cells
# ----------------------------------------------------------------------------

def _row(cell, pin, edge, error):
    return (cell, pin, edge, 1.0 + error / 100, 1.0, error)


def test_group_median_and_worst_in_both_orders():
    rows = [_row("A_R", "CLK", "rise", 2.0), _row("A_R", "CLK", "fall", 9.0), _row("A_R", "D", "rise", 4.0)]
    for ordered in (rows, rows[::-1]):
        (group,) = group_errors(ordered, lambda row: "A")
        assert group.count == 3
        assert group.median == 4.0
        assert group.worst == 9.0
        assert group.worst_at == "A_R CLK fall"


def test_groups_kept_apart():
    rows = [_row("A_R", "D", "rise", 1.0), _row("A_L", "D", "rise", 7.0), _row("A_R", "D", "fall", 3.0)]
    groups = {group.name: group for group in group_errors(rows, lambda row: row[0])}
    assert groups["A_R"].median == 2.0
    assert groups["A_L"].median == 7.0


def test_cell_just_past_the_limit_missed():
    at = [_row("AT", "D", edge, KIT_MEDIAN_LIMIT_PCT) for edge in ("rise", "fall")]
    past = [_row("PAST", "D", edge, KIT_MEDIAN_LIMIT_PCT + 0.01) for edge in ("rise", "fall")]
    assert [group.name for group in missed_cells(at + past, KIT_MEDIAN_LIMIT_PCT)] == ["PAST"]


def test_missed_cells_worst_first_in_both_orders():
    rows = [_row("B", "D", "rise", 12.0), _row("C", "D", "rise", 30.0), _row("A", "D", "rise", 1.0)]
    for ordered in (rows, rows[::-1]):
        assert [group.name for group in missed_cells(ordered, 10.0)] == ["C", "B"]


def test_limit_is_the_specification_bound():
    limits = tomllib.loads((ROOT / "signoff" / "utcap.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "kit_median"]
    assert KIT_MEDIAN_LIMIT_PCT == row["max"]


def test_leave_out_moves_the_file(tmp_path):
    library = tmp_path / "tt"
    library.mkdir()
    (library / "A.lib").write_text("library (a) {}\n")
    (library / "B.lib").write_text("library (b) {}\n")
    moved = leave_out(library, "A")
    assert moved == tmp_path / "tt.missed" / "A.lib"
    assert sorted(path.name for path in library.iterdir()) == ["B.lib"]


def test_leave_out_of_a_missing_cell(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        leave_out(tmp_path, "A")


def test_groups_written(tmp_path):
    groups = group_errors([_row("A_R", "D", "rise", 2.5)], lambda row: ("latch", "R"))
    write_groups(groups, tmp_path / "groups.csv", "tt", "lib")
    lines = (tmp_path / "groups.csv").read_text().splitlines()
    assert lines[1] == "kind,flavour,values,median_pct,worst_pct,worst_at"
    assert lines[2] == "latch,R,1,2.50,2.50,A_R D rise"
