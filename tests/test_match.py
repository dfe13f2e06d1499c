# ============================================================================
# test_match.py   matched capacitance and the capacitor sweep
# ============================================================================

import dataclasses

import pytest

from utcap import UtcapError
from utcap.match import SWEEP_STEP, SweepError, SweepPoint, _sweep_deck, matched_capacitance, sweep_values
from utcap.waveform import FINE_STEP, RAMP_PIECES, ramp_time

WHERE = "DLLx1_ASAP7_75t_R pin D rise"
FEMTO = 1e-15
PICO = 1e-12


def sweep(*pairs):
    """Sweep points from (fF, ps) pairs."""
    return [SweepPoint(capacitance * FEMTO, delay * PICO) for capacitance, delay in pairs]


CURVE = sweep((0.0, 10.0), (0.05, 11.0), (0.10, 13.0), (0.15, 16.0))


# ----------------------------------------------------------------------------
# Interpolation on the curve
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay, capacitance", [(10.0, 0.0), (11.0, 0.05), (13.0, 0.10), (16.0, 0.15)])
def test_delay_on_a_point(delay, capacitance):
    assert matched_capacitance(delay * PICO, CURVE, WHERE) == pytest.approx(capacitance * FEMTO, rel=1e-12, abs=0)


def test_delay_between_points():
    # 12 ps in 11..13 ps: 0.05 + (12 - 11) / (13 - 11) * 0.05 = 0.075 fF
    assert matched_capacitance(12.0 * PICO, CURVE, WHERE) == pytest.approx(0.075 * FEMTO, rel=1e-12, abs=0)


def test_delay_in_last_interval():
    # 15 ps in 13..16 ps: 0.10 + (15 - 13) / (16 - 13) * 0.05 = 0.133333 fF
    assert matched_capacitance(15.0 * PICO, CURVE, WHERE) == pytest.approx(0.4 / 3 * FEMTO, rel=1e-12, abs=0)


def test_unsorted_sweep():
    shuffled = [CURVE[2], CURVE[0], CURVE[3], CURVE[1]]
    assert matched_capacitance(12.0 * PICO, shuffled, WHERE) == pytest.approx(0.075 * FEMTO, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Ends of the sweep
# ----------------------------------------------------------------------------

def test_just_inside_both_ends():
    assert matched_capacitance(10.0 * PICO + 1e-18, CURVE, WHERE) == pytest.approx(0.0, abs=1e-21)
    assert matched_capacitance(16.0 * PICO - 1e-18, CURVE, WHERE) == pytest.approx(0.15 * FEMTO, rel=1e-6, abs=0)


def test_below_first_point():
    with pytest.raises(SweepError, match=f"^{WHERE}: delay .* lies outside the sweep") as error:
        matched_capacitance(10.0 * PICO - 1e-18, CURVE, WHERE)
    assert error.value.above is False


def test_above_last_point():
    with pytest.raises(SweepError, match=f"^{WHERE}: delay .* lies outside the sweep") as error:
        matched_capacitance(16.0 * PICO + 1e-18, CURVE, WHERE)
    assert error.value.above is True


# ----------------------------------------------------------------------------
# Sweeps that cannot be used
# ----------------------------------------------------------------------------

def test_delay_falls_back():
    curve = sweep((0.0, 10.0), (0.05, 12.0), (0.10, 11.0))
    with pytest.raises(UtcapError, match=f"^{WHERE}: the sweep delay is not monotone"):
        matched_capacitance(10.5 * PICO, curve, WHERE)


def test_flat_delay():
    curve = sweep((0.0, 10.0), (0.05, 11.0), (0.10, 11.0))
    with pytest.raises(UtcapError, match="not monotone"):
        matched_capacitance(10.5 * PICO, curve, WHERE)


def test_repeated_capacitance():
    curve = sweep((0.0, 10.0), (0.05, 11.0), (0.05, 12.0))
    with pytest.raises(UtcapError, match=f"^{WHERE}: the sweep holds 5e-17 F twice"):
        matched_capacitance(10.5 * PICO, curve, WHERE)


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_points(count):
    with pytest.raises(UtcapError, match=f"^{WHERE}: the capacitor sweep holds {count} points"):
        matched_capacitance(10.0 * PICO, CURVE[:count], WHERE)


def test_two_points_are_enough():
    # 10.5 ps in 10..11 ps: 0.5 * 0.05 = 0.025 fF
    assert matched_capacitance(10.5 * PICO, CURVE[:2], WHERE) == pytest.approx(0.025 * FEMTO, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Sweep values
# ----------------------------------------------------------------------------

def test_sweep_values():
    assert sweep_values(4) == [0.0, SWEEP_STEP, 2 * SWEEP_STEP, 3 * SWEEP_STEP]
    assert SWEEP_STEP == 0.05e-15


def test_empty_sweep_values():
    assert sweep_values(0) == []


# ----------------------------------------------------------------------------
# Sweep stimulus
# ----------------------------------------------------------------------------

def edge_lengths(deck, vdd):
    """Lengths of the falling and then the rising edge of the sweep source."""
    line = next(line for line in deck.splitlines() if line.startswith("v_sweep sweep 0 pwl("))
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    corners = list(zip(values[0::2], values[1::2]))
    lengths, start = [], 0
    for target in (0.0, vdd):
        end = next(k for k in range(start, len(corners)) if corners[k][1] == pytest.approx(target, rel=0, abs=1e-9))
        begin = max(k for k in range(end) if corners[k][1] == pytest.approx(vdd - target, rel=0, abs=1e-9))
        lengths.append(corners[end][0] - corners[begin][0])
        start = end
    return lengths


# rise and fall slew thresholds unequal, both ways round
@pytest.mark.parametrize("rise, fall", [((20, 80), (10, 90)), ((10, 90), (30, 70))])
def test_sweep_edges_take_their_own_thresholds(header, rise, fall):
    edited = dataclasses.replace(
        header,
        slew_lower_threshold_pct_rise=rise[0], slew_upper_threshold_pct_rise=rise[1],
        slew_lower_threshold_pct_fall=fall[0], slew_upper_threshold_pct_fall=fall[1],
    )
    slew = edited.nominal_slew
    deck = _sweep_deck(edited, slew, edited.voltage, [0.0, SWEEP_STEP], "models.pm", "driver.sp", 0,
                       RAMP_PIECES, FINE_STEP, "INVx1_ASAP7_75t_R")
    falling, rising = edge_lengths(deck, edited.voltage)
    assert ramp_time(edited, "fall", slew) != pytest.approx(ramp_time(edited, "rise", slew), rel=0.01)
    assert falling == pytest.approx(ramp_time(edited, "fall", slew), rel=1e-6, abs=0)
    assert rising == pytest.approx(ramp_time(edited, "rise", slew), rel=1e-6, abs=0)
