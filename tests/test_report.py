# ============================================================================
# test_report.py   step study arithmetic and the last waveform interval
# ============================================================================

import numpy
import pytest

from utcap import UtcapError
from utcap.waveform import crossing, value_at
from utcap.report import resolution_report


def record(edge, label, value, pin="CLK", history="entered", transition=10e-12):
    return {"ok": True, "pin": pin, "edge": edge, "label": label, "history": history, "capacitance_f": value,
            "transition_s": transition}


@pytest.mark.parametrize("order", [1, -1])
def test_resolution_is_the_largest_difference_in_either_order(tmp_path, order):
    # differences by hand: charge 0.002 fF and 0.0005 fF, matched 0.0003 fF and 0.001 fF,
    # transition 0.02 ps and 0.15 ps
    coarse = [record("rise", "D=0 IQ=0", 0.460e-15), record("fall", "D=1 IQ=1", 0.440e-15)][::order]
    fine = [record("rise", "D=0 IQ=0", 0.462e-15), record("fall", "D=1 IQ=1", 0.4395e-15)][::order]
    matched = [record("rise", "D=0 IQ=0", 0.3270e-15, transition=14.00e-12),
               record("fall", "D=1 IQ=1", 0.3290e-15, transition=11.00e-12)][::order]
    halved = [record("rise", "D=0 IQ=0", 0.3273e-15, transition=13.98e-12),
              record("fall", "D=1 IQ=1", 0.3280e-15, transition=10.85e-12)][::order]
    worst = resolution_report("CELL", "CLK", coarse, fine, matched, halved, tmp_path / "resolution.txt")
    assert worst == pytest.approx((0.002, 0.001, 0.15), rel=1e-6, abs=0)
    assert "numerical resolution = 0.00200 fF (charge), 0.00100 fF (matched), 0.1500 ps (pin transition)" in (
        tmp_path / "resolution.txt").read_text()


def test_resolution_keeps_the_histories_apart(tmp_path):
    # the toggled record differs by 0.004 fF, the entered one by nothing
    coarse = [record("rise", "s", 0.460e-15), record("rise", "s", 0.420e-15, history="toggled")]
    fine = [record("rise", "s", 0.460e-15), record("rise", "s", 0.424e-15, history="toggled")]
    worst = resolution_report("CELL", "CLK", coarse, fine, coarse, coarse, tmp_path / "resolution.txt")
    assert worst[0] == pytest.approx(0.004, rel=1e-6, abs=0)


@pytest.mark.parametrize("method", ["charge", "matched"])
def test_resolution_needs_the_same_states(tmp_path, method):
    same = [record("rise", "D=0 IQ=0", 0.46e-15)]
    other = [record("rise", "D=1 IQ=1", 0.46e-15)]
    pairs = (same, other, same, same) if method == "charge" else (same, same, same, other)
    with pytest.raises(UtcapError, match="same states"):
        resolution_report("CELL", "CLK", *pairs, tmp_path / "resolution.txt")


def test_failed_refined_run_fails_the_study(tmp_path):
    coarse = [record("rise", "D=0 IQ=0", 0.46e-15)]
    fine = [{"ok": False, "faults": ["timestep too small"]}]
    with pytest.raises(UtcapError, match="timestep too small"):
        resolution_report("CELL", "CLK", coarse, fine, coarse, coarse, tmp_path / "resolution.txt")


def test_crossing_and_value_in_the_last_interval():
    # last interval runs from 3 ps to 4 ps, 0.5 V to 0.7 V; 0.63 V is 0.65 of the way
    time = numpy.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    volts = numpy.array([0.0, 0.1, 0.3, 0.5, 0.7])
    assert crossing(time, volts, 0.63, True) == pytest.approx(3.65e-12, rel=1e-12, abs=0)
    assert value_at(time, volts, 3.25e-12) == pytest.approx(0.55, rel=1e-12, abs=0)
    with pytest.raises(UtcapError):
        value_at(time, volts, 4.5e-12)
