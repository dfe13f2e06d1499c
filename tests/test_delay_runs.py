# ============================================================================
# test_delay_runs.py   delay method against hand values in ngspice
# ============================================================================

import math
import re
from pathlib import Path

import numpy
import pytest

from utcap import UtcapError
from utcap.catalogue import Cell, Pin
from utcap.driver import collect
from utcap.match import SweepPoint, edge_delay, match_job, matched_capacitance, sweep_values
from utcap.spice import number, run_jobs
from utcap.states import Measure, Run
from utcap.waveform import (
    STEP_TIME,
    crossing,
    delay_levels,
    pwl_text,
    ramp_time,
    source_pwl,
    thresholds,
    transition,
)

CASES = Path(__file__).parent / "cases"
IDEAL = (CASES / "ideal_driver.sp").resolve()
SHARP = (CASES / "sharp_driver.sp").resolve()
DRIVER = "UTCAP_IDEAL_DRIVER"

# the ideal load of the test case and the driver's resistor
LOAD_FARAD = 0.437e-15
DRIVE_OHM = 4e3

# fixed step of the exact responses
EXACT_STEP = 1e-15


@pytest.fixture
def load_cell():
    return Cell("UTCAP_IDEAL_LOAD", "test load", [Pin("A", "input")], storage=None, load=[])


def edge_run(cell):
    run = Run(cell.name, "A", [{"A": 0}, {"A": 1}, {"A": 0}])
    run.measures = [Measure("A", "rise", {}, {}, 1), Measure("A", "fall", {}, {}, 2)]
    return run


def driven_job(kit, header, cell, driver_netlist=IDEAL, driver=DRIVER, **options):
    return match_job(cell, ["VSS", "VDD", "A"], [edge_run(cell)], header, kit.models("tt"), IDEAL, driver_netlist,
                     kit.osdi(), driver=driver, **options)


def records(kit, header, cell, tmp_path, **options):
    job = driven_job(kit, header, cell, **options)
    return collect(run_jobs([job], workers=1, runs_folder=tmp_path), "ideal driver")


# ----------------------------------------------------------------------------
# Exact responses
# ----------------------------------------------------------------------------

def tanh_gain(netlist):
    found = re.search(r"tanh\(\(v\(A, VSS\) - 0\.5 \* v\(VDD, VSS\)\) \* ([0-9.e+]+)\)\)", netlist.read_text())
    assert found, f"{netlist} holds no tanh step"
    return float(found.group(1))


def step_source(vdd, gain):
    return lambda volt: vdd * (0.5 - 0.5 * numpy.tanh((volt - 0.5 * vdd) * gain))


def settle(source, start_volt, start, length):
    """Pin voltage of the driver's resistor into the load, dV/dt = (u - V) / RC,
    by RK4 at EXACT_STEP from start; source gives u at an array of times."""
    tau = DRIVE_OHM * LOAD_FARAD
    half = EXACT_STEP / 2
    count = round(length / EXACT_STEP)
    forcing = source(start + numpy.arange(2 * count + 1) * half).tolist()
    volt, volts = start_volt, [start_volt]
    for n in range(count):
        now, middle, after = forcing[2 * n], forcing[2 * n + 1], forcing[2 * n + 2]
        k1 = (now - volt) / tau
        k2 = (middle - volt - half * k1) / tau
        k3 = (middle - volt - half * k2) / tau
        k4 = (after - volt - EXACT_STEP * k3) / tau
        volt += EXACT_STEP * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        volts.append(volt)
    return start + numpy.arange(count + 1) * EXACT_STEP, numpy.array(volts)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_exact_response_of_a_true_step(header, edge):
    vdd = header.voltage
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    tau = DRIVE_OHM * LOAD_FARAD
    time, volt = settle(lambda moments: numpy.full_like(moments, new), old, STEP_TIME, 10 * tau)
    assert volt[-1] == pytest.approx(new, rel=0, abs=1e-4 * vdd)

    # ln9 R C from 10 % to 90 % and ln2 R C to 50 %
    slew, _, _ = transition(time, volt, edge, vdd, 0.1, 0.9, STEP_TIME, time[-1])
    assert slew == pytest.approx(math.log(9) * tau, rel=1e-6, abs=0)
    arrive = crossing(time, volt, 0.5 * vdd, edge == "rise")
    assert arrive - STEP_TIME == pytest.approx(math.log(2) * tau, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_ideal_driver_matches_its_capacitor(kit, header, load_cell, tmp_path):
    found = records(kit, header, load_cell, tmp_path, sweep=sweep_values(25))
    sweep = {edge: [SweepPoint(r["capacitance_f"], r["delay_s"]) for r in found
                    if r["method"] == "sweep" and r["edge"] == edge] for edge in ("rise", "fall")}
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    assert set(driven) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        matched = matched_capacitance(driven[edge]["delay_s"], sweep[edge])
        assert matched == pytest.approx(LOAD_FARAD, rel=0.01, abs=0)

        # a step through R into C: ln2 R C to 50 %
        assert driven[edge]["delay_s"] == pytest.approx(math.log(2) * DRIVE_OHM * LOAD_FARAD, rel=0.05, abs=0)


# Listed miss (signoff/pending plan:test:ideal_driver_transition). The driven
# transition is 4.081 ps against ln9 R C = 3.841 ps (+6.2 %, bound 5 %).
# About 0.087 ps of the gap is the source, whose tanh takes 0.8 ps of the
# input ramp from 10 % to 90 %. The circuit's exact response to that input
# is 3.928 ps, and the driven runs come to 3.934 ps with the ramp cut into
# eight times as many pieces. The other 0.153 ps is the driven runs' step at
# the pin's edge, where ngspice restarts its step at every ramp corner.
# Neither share alone exceeds 5 %. Before this file took abs=0, pytest's
# default absolute tolerance of 1e-12 let this test pass at any value.
@pytest.mark.xfail(strict=True, reason="listed miss plan:test:ideal_driver_transition: the tanh source's own edge adds "
                                       "2.3 % and the driven runs' step 4.0 % to ln9 R C, bound 5 %")
def test_ideal_driver_transition_is_a_step_transition(kit, header, load_cell, tmp_path):
    found = records(kit, header, load_cell, tmp_path)
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    for edge in ("rise", "fall"):
        # a step through R into C: ln9 R C from 10 % to 90 %
        assert driven[edge]["transition_s"] == pytest.approx(math.log(9) * DRIVE_OHM * LOAD_FARAD, rel=0.05, abs=0)


# Only the source differs from the case above. Its driven transition is
# 3.803 ps (-1.0 %), so the miss above needs the smooth tanh edge as well as
# the step.
def test_sharp_driver_transition_is_a_step_transition(kit, header, load_cell, tmp_path):
    found = records(kit, header, load_cell, tmp_path, driver_netlist=SHARP, driver="UTCAP_SHARP_DRIVER")
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    assert set(driven) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        assert driven[edge]["transition_s"] == pytest.approx(math.log(9) * DRIVE_OHM * LOAD_FARAD, rel=0.05, abs=0)


# Listed miss (signoff/pending plan:test:sharp_switch_delay). Against
# ln2 R C = 1.2116 ps the driven 50 % delay on the rising and falling pin edge
# is 1.0664 and 1.0664 ps at the normal step controls (-12.0 %), 1.1773 and
# 1.1303 ps halved (refine=2) and 1.1601 and 1.1560 ps quartered (refine=4).
# The switch sits exactly on a ramp corner, where ngspice places a time
# point with the source half switched. The implicit step into that point
# charges the load as if the source had stood at half supply over the whole
# step before it, so the pin leads the exact response from the corner on.
# That step was 0.69 ps at the normal controls and 0.09 to 0.26 ps at the
# finer ones, set by the step control of ngspice rather than by refine.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss plan:test:sharp_switch_delay: the driven 50 % delay is 1.066 ps at normal, "
                          "1.130 to 1.177 ps at halved and 1.156 to 1.160 ps at quartered step controls against "
                          "ln2 R C = 1.212 ps, bound 0.5 %")
@pytest.mark.parametrize("refine", [1, 2, 4])
def test_sharp_driver_delay_is_a_step_delay(kit, header, load_cell, tmp_path, refine):
    found = records(kit, header, load_cell, tmp_path, driver_netlist=SHARP, driver="UTCAP_SHARP_DRIVER", refine=refine)
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    delays = {edge: driven[edge]["delay_s"] for edge in ("rise", "fall")}
    exact = math.log(2) * DRIVE_OHM * LOAD_FARAD
    assert delays == pytest.approx({"rise": exact, "fall": exact}, rel=0.005, abs=0)


# Listed miss (signoff/pending plan:test:ideal_driver_exact_response). The
# bound is the 0.5 % to which the rc_delay and rc_slew rows of the
# specification hold a measured delay and transition against the exact
# value. On both edges the driven run gives 4.081 ps and 1.251 ps against
# 3.928 ps and 1.241 ps exact (+3.9 % and +0.7 %). With every step control
# quartered (refine=4) both are within 0.5 %.
@pytest.mark.xfail(strict=True, reason="listed miss plan:test:ideal_driver_exact_response: the driven transition is "
                                       "3.9 % and the delay 0.7 % above the circuit's exact response, bound 0.5 %")
def test_ideal_driver_matches_its_exact_response(kit, header, load_cell, tmp_path):
    vdd = header.voltage
    run = edge_run(load_cell)
    job = driven_job(kit, header, load_cell)

    # driver input as the deck applies it
    corners = source_pwl(run.steps, "A", run.measures, header, header.nominal_slew, vdd, invert=True)
    assert f"[ {pwl_text(corners, number)} ]" in job["deck"]
    corner_time, corner_volt = numpy.array(corners).T
    step = step_source(vdd, tanh_gain(IDEAL))

    def source(moments):
        return step(numpy.interp(moments, corner_time, corner_volt))

    found = collect(run_jobs([job], workers=1, runs_folder=tmp_path), "ideal driver")
    driven = {r["edge"]: r for r in found if r["method"] == "driven"}
    assert set(driven) == {"rise", "fall"}

    # exact response over each input ramp
    measured, exact = {}, {}
    for measure in run.measures:
        edge = measure.edge
        input_edge = "fall" if edge == "rise" else "rise"
        start = measure.step * STEP_TIME
        ramp = ramp_time(header, input_edge, header.nominal_slew)
        time, volt = settle(source, float(source(start)), start, ramp)
        lower, upper = thresholds(header, edge)
        slew, _, _ = transition(time, volt, edge, vdd, lower, upper, start, time[-1])
        drive = numpy.interp(time, corner_time, corner_volt)
        delay, _, _ = edge_delay(time, drive, volt, input_edge, edge, delay_levels(header), vdd, start, time[-1])
        measured.update({f"{edge} transition": driven[edge]["transition_s"], f"{edge} delay": driven[edge]["delay_s"]})
        exact.update({f"{edge} transition": slew, f"{edge} delay": delay})
    assert measured == pytest.approx(exact, rel=0.005, abs=0)


def test_chain_of_two_into_four_loads(kit, header, load_cell, tmp_path):
    # the first stage drives the ideal driver's input, which draws nothing, and
    # the second drives four loads, so the path is ln2 R (4 C) after one step
    found = [r for r in records(kit, header, load_cell, tmp_path, stages=2, fanout=4) if r["method"] == "driven"]
    assert {r["edge"] for r in found} == {"rise", "fall"}
    for record in found:
        first, second = record["stage_delays_s"]
        assert abs(first) < 0.05e-12
        assert second == pytest.approx(math.log(2) * DRIVE_OHM * 4 * LOAD_FARAD, rel=0.05, abs=0)
        assert record["delay_s"] == pytest.approx(first + second, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_failed_driver_run_fails_with_its_deck(kit, header, load_cell, tmp_path):
    job = match_job(load_cell, ["VSS", "VDD", "A"], [edge_run(load_cell)], header, kit.models("tt"), IDEAL,
                    tmp_path / "missing_driver.sp", kit.osdi(), driver=DRIVER, name="no_driver")
    with pytest.raises(UtcapError, match="no_driver failed.*deck"):
        collect(run_jobs([job], workers=1, runs_folder=tmp_path / "runs"), "ideal driver")


def test_missing_ngspice_fails(kit, header, load_cell, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = match_job(load_cell, ["VSS", "VDD", "A"], [edge_run(load_cell)], header, kit.models("tt"), IDEAL, IDEAL,
                    kit.osdi(), driver=DRIVER)
    with pytest.raises(UtcapError, match="ngspice is not on PATH"):
        run_jobs([job], workers=1, runs_folder=tmp_path / "runs")
