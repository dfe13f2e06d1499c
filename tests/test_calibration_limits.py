# ============================================================================
# test_calibration_limits.py   0.5 % limit on the calibration figures
# ============================================================================

import math

import pytest

from utcap.calibration import EXACT, LIMIT_PCT, Figure, within_limit

# 100.0 and 100.5 are used because exact * (1 - 0.005) lands a few ulp past
# 0.5 % for most exact values, while 0.5 / 100 * 100 is exactly 0.5 in floats
EXACT_VALUE = 100.0


def test_limit_is_half_a_percent():
    assert LIMIT_PCT == 0.5


@pytest.mark.parametrize("value", [100.5, 99.5])
def test_exactly_at_limit_passes(value):
    figure = Figure("rc_delay_ps", value, EXACT_VALUE)
    assert figure.error_pct == 0.5
    assert figure.passed
    assert within_limit(value, EXACT_VALUE)


@pytest.mark.parametrize("value", [100.2, 99.8, 100.4999, 99.5001, 100.0])
def test_inside_limit_passes(value):
    assert Figure("rc_delay_ps", value, EXACT_VALUE).passed
    assert within_limit(value, EXACT_VALUE)


@pytest.mark.parametrize("value", [100.5001, 99.4999, 101.0, 99.0])
def test_past_limit_fails(value):
    assert not Figure("rc_delay_ps", value, EXACT_VALUE).passed
    assert not within_limit(value, EXACT_VALUE)


@pytest.mark.parametrize("name", sorted(EXACT))
def test_limit_on_exact_values(name):
    exact = EXACT[name]
    assert within_limit(exact * 1.004, exact)
    assert within_limit(exact * 0.996, exact)
    assert not within_limit(exact * 1.005001, exact)
    assert not within_limit(exact * 0.994999, exact)


def test_exact_values():
    # ln 2 and ln 9 times 4 kohm * 20 fF = 80 ps, and C V^2 = 10 fF * 1.44 V^2
    assert EXACT["rc_delay_ps"] == pytest.approx(80 * math.log(2), rel=1e-12, abs=0)
    assert EXACT["rc_slew_ps"] == pytest.approx(80 * math.log(9), rel=1e-12, abs=0)
    assert EXACT["supply_energy_fj"] == pytest.approx(14.4, rel=1e-12, abs=0)


def test_other_limit():
    assert within_limit(101.0, 100.0, limit_pct=1.0)
    assert not within_limit(101.0, 100.0, limit_pct=0.9)
