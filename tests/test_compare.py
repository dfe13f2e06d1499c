# ============================================================================
# test_compare.py   written capacitance against the kit values
# ============================================================================

import pytest

from utcap import UtcapError
from utcap.compare import error_pct, median_error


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
    assert median_error([(1.1, 1.0), (0.45, 0.5), (0.5, 0.5)]) == pytest.approx(10.0, rel=1e-9)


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
