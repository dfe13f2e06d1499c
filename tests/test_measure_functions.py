# ============================================================================
# test_measure_functions.py   waveform reading, crossings, integrals, pin charge
# ============================================================================

import numpy
import pytest

from utcap.waveform import (
    MeasurementError,
    crossing,
    integrate,
    ramp_time,
    read_wrdata,
    thresholds,
    value_at,
)
from utcap.charge import window_capacitance

HEAD = "time v(clk) i(vam_clk)"
ROWS = ["0 0 0", "1e-12 0.35 -1e-6", "2e-12 0.7 0"]

# synthetic pin: 0.5 fF driven by a 50 ps rail-to-rail ramp
VDD = 0.7
PIN_FARAD = 0.5e-15
RAMP = 50e-12
RAMP_START = 20e-12


def wrdata(tmp_path, lines, name="run0.dat"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def message_of(error):
    return str(error.value)


def pin_waveform(edge):
    """Time, voltage and current of the synthetic pin on a 1 ps grid."""
    time = numpy.arange(0, 101) * 1e-12
    share = numpy.clip((time - RAMP_START) / RAMP, 0, 1)
    inside = (time >= RAMP_START) & (time <= RAMP_START + RAMP)
    slope = VDD / RAMP
    if edge == "rise":
        return time, share * VDD, numpy.where(inside, PIN_FARAD * slope, 0.0)
    return time, (1 - share) * VDD, numpy.where(inside, -PIN_FARAD * slope, 0.0)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    wave = read_wrdata(wrdata(tmp_path, [HEAD] + ROWS), ["v(clk)", "I(VAM_CLK)"])
    assert list(wave["time"]) == [0, 1e-12, 2e-12]
    assert list(wave["v(clk)"]) == [0, 0.35, 0.7]
    assert list(wave["I(VAM_CLK)"]) == [0, -1e-6, 0]


def test_wrdata_missing(tmp_path):
    path = tmp_path / "run9.dat"
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)


def test_wrdata_nan(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "1e-12 nan 0", "2e-12 0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)
    assert "finite" in message_of(error)


def test_wrdata_without_column(tmp_path):
    path = wrdata(tmp_path, [HEAD] + ROWS)
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(d)"])
    assert str(path) in message_of(error)
    assert "v(d)" in message_of(error)


def test_wrdata_without_time(tmp_path):
    path = wrdata(tmp_path, ["v(clk) i(vam_clk)", "0 0", "0.35 -1e-6", "0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)
    assert "time" in message_of(error)


def test_wrdata_one_row(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)


def test_wrdata_text_in_row(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "1e-12 0.35 oops", "2e-12 0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)


def test_wrdata_short_row(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "1e-12 0.35", "2e-12 0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)


def test_wrdata_time_out_of_order(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "2e-12 0.35 0", "1e-12 0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error)


def test_wrdata_equal_times_keep_the_last(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "1.40612269e-09 0.30 -1e-6", "1.40612269e-09 0.35 -2e-6",
                             "1.40612269e-09 0.36 -3e-6", "2e-09 0.7 0"])
    wave = read_wrdata(path, ["v(clk)", "i(vam_clk)"])
    assert list(wave["time"]) == [0, 1.40612269e-09, 2e-09]
    assert list(wave["v(clk)"]) == [0, 0.36, 0.7]
    assert list(wave["i(vam_clk)"]) == [0, -3e-6, 0]


def test_wrdata_equal_times_then_out_of_order(tmp_path):
    path = wrdata(tmp_path, [HEAD, "0 0 0", "2e-12 0.35 0", "2e-12 0.4 0", "1e-12 0.7 0"])
    with pytest.raises(MeasurementError, match="out of order"):
        read_wrdata(path, ["v(clk)"])


def test_wrdata_one_time_only(tmp_path):
    path = wrdata(tmp_path, [HEAD, "1e-12 0 0", "1e-12 0.35 0", "1e-12 0.7 0"])
    with pytest.raises(MeasurementError) as error:
        read_wrdata(path, ["v(clk)"])
    assert str(path) in message_of(error) and "two distinct" in message_of(error)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_rising_ramp():
    # v = 0.1 t on t = 0..10, so 0.25 is crossed at t = 2.5
    time = numpy.arange(11.0)
    assert crossing(time, 0.1 * time, 0.25, True) == pytest.approx(2.5, rel=1e-12, abs=0)


def test_crossing_falling_ramp():
    # v = 1 - 0.1 t, so 0.25 is crossed at t = 7.5
    time = numpy.arange(11.0)
    assert crossing(time, 1 - 0.1 * time, 0.25, False) == pytest.approx(7.5, rel=1e-12, abs=0)


def test_crossing_direction_respected():
    time = numpy.arange(11.0)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing(time, 0.1 * time, 0.25, False)


def test_crossing_window():
    # triangle 0 -> 1 -> 0 -> 1 with corners at t = 0, 4, 8, 12
    time = numpy.arange(13.0)
    value = numpy.interp(time, [0, 4, 8, 12], [0, 1, 0, 1])
    assert crossing(time, value, 0.5, True) == pytest.approx(2.0, rel=1e-12, abs=0)
    assert crossing(time, value, 0.5, True, start=2.5) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert crossing(time, value, 0.5, False, start=2.5) == pytest.approx(6.0, rel=1e-12, abs=0)

    # a window that opens between samples still takes the later crossing
    assert crossing(time, value, 0.5, True, start=9.5, stop=10.5) == pytest.approx(10.0, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        crossing(time, value, 0.5, True, start=2.5, stop=9.5)


# ----------------------------------------------------------------------------
# Integrals and values
# ----------------------------------------------------------------------------

def test_integrate_constant():
    # 3 from 0.5 to 7.25 is 3 * 6.75 = 20.25
    time = numpy.arange(11.0)
    assert integrate(time, numpy.full(11, 3.0), 0.5, 7.25) == pytest.approx(20.25, rel=1e-12, abs=0)


def test_integrate_linear_ramp():
    # 2 t from 1.5 to 6.25 is 6.25^2 - 1.5^2 = 36.8125
    time = numpy.arange(11.0)
    assert integrate(time, 2 * time, 1.5, 6.25) == pytest.approx(36.8125, rel=1e-12, abs=0)


def test_integrate_on_picosecond_grid():
    # 7 uA over 40 ps is 2.8e-16 C
    time = numpy.arange(0, 101) * 1e-12
    assert integrate(time, numpy.full(101, 7e-6), 25e-12, 65e-12) == pytest.approx(2.8e-16, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, stop", [(-1.0, 5.0), (5.0, 11.0), (6.0, 5.0), (12.0, 13.0)])
def test_integrate_outside_waveform(start, stop):
    time = numpy.arange(11.0)
    with pytest.raises(MeasurementError, match="outside the waveform"):
        integrate(time, time, start, stop)


def test_value_at():
    time = numpy.arange(11.0)
    assert value_at(time, 0.1 * time, 4.5) == pytest.approx(0.45, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        value_at(time, 0.1 * time, 10.5)


# ----------------------------------------------------------------------------
# Pin charge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_capacitance(edge):
    # window 10 % to 90 % of the ramp is 25 ps to 65 ps for both edges
    time, voltage, current = pin_waveform(edge)
    value, opens, closes, charge = window_capacitance(time, voltage, current, edge, VDD, 0.1, 0.9, 0, 100e-12)
    assert value == pytest.approx(PIN_FARAD, rel=1e-6, abs=0)
    assert opens == pytest.approx(25e-12, rel=1e-9, abs=0)
    assert closes == pytest.approx(65e-12, rel=1e-9, abs=0)
    assert abs(charge) == pytest.approx(PIN_FARAD * 0.8 * VDD, rel=1e-6, abs=0)


def test_window_capacitance_wrong_sign():
    time, voltage, current = pin_waveform("rise")
    with pytest.raises(MeasurementError, match="not a positive capacitance"):
        window_capacitance(time, voltage, -current, "rise", VDD, 0.1, 0.9, 0, 100e-12)


def test_window_capacitance_without_edge():
    time, voltage, current = pin_waveform("rise")
    with pytest.raises(MeasurementError, match="no rising crossing"):
        window_capacitance(time, voltage, current, "rise", VDD, 0.1, 0.9, 80e-12, 100e-12)


def test_thresholds(header):
    assert thresholds(header, "rise") == pytest.approx((0.1, 0.9), rel=1e-6, abs=0)
    assert thresholds(header, "fall") == pytest.approx((0.1, 0.9), rel=1e-6, abs=0)


def test_ramp_time(header):
    # 40 ps between 10 % and 90 % is 40 / 0.8 = 50 ps rail to rail
    assert header.nominal_slew == 40.0
    for edge in ("rise", "fall"):
        assert ramp_time(header, edge, header.nominal_slew) == pytest.approx(50e-12, rel=1e-12, abs=0)
