# ============================================================================
# test_direct.py   the direct runs' own decks and measures
# ============================================================================

import dataclasses
from pathlib import Path

import pytest

from utcap import UtcapError, direct
from utcap.catalogue import Cell, Pin
from utcap.spice import run_jobs
from utcap.states import Measure, Run
from utcap.waveform import STEP_TIME, ramp_time

CASES = Path(__file__).parent / "cases"
IDEAL = (CASES / "ideal_driver.sp").resolve()
TEST_PIN = (CASES / "test_pin.sp").resolve()
IDEAL_DRIVER = "UTCAP_IDEAL_DRIVER"
LOAD_FARAD = 0.437e-15

# the bound of the calibration rows of the specification
CALIBRATION_BOUND = 0.005

VDD = 0.7


def load_cell(name="UTCAP_IDEAL_LOAD"):
    return Cell(name, "test load", [Pin("A", "input")], storage=None, load=[])


def edge_run(cell, edges=("rise", "fall")):
    levels = [0]
    for edge in edges:
        levels.append(1 if edge == "rise" else 0)
    run = Run(cell.name, "A", [{"A": level} for level in levels])
    run.measures = [Measure("A", edge, {}, {}, step, history="entered" if step < 3 else "toggled")
                    for step, edge in enumerate(edges, start=1)]
    return run


def ok_records(results):
    records = [record for result in results for record in result["records"]]
    bad = [record for record in records if not record["ok"]]
    assert not bad, [record["faults"] for record in bad]
    return records


# ----------------------------------------------------------------------------
# Times of an ideal source
# ----------------------------------------------------------------------------

RAMP = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, VDD), (1.4e-9, VDD), (1.45e-9, 0.0)]


def test_pwl_crossing_rises_and_falls():
    assert direct.pwl_crossing(RAMP, 0.07, True, 0.0) == pytest.approx(1.005e-9, rel=1e-12, abs=0)
    assert direct.pwl_crossing(RAMP, 0.63, False, 1.2e-9) == pytest.approx(1.405e-9, rel=1e-12, abs=0)


def test_pwl_crossing_starts_at_its_edge():
    # the falling edge is the second crossing of 0.35 V; the rising one lies before td
    assert direct.pwl_crossing(RAMP, 0.35, False, 1.1e-9) == pytest.approx(1.425e-9, rel=1e-12, abs=0)
    with pytest.raises(UtcapError, match="never passes"):
        direct.pwl_crossing(RAMP, 0.35, True, 1.1e-9)


def test_window_of_both_edges():
    assert direct.window(RAMP, "rise", 1e-9, VDD, (0.1, 0.9)) == pytest.approx((1.005e-9, 1.045e-9), rel=1e-12)
    assert direct.window(RAMP, "fall", 1.4e-9, VDD, (0.1, 0.9)) == pytest.approx((1.405e-9, 1.445e-9), rel=1e-12)


def ramp_at(start, length):
    return [(0.0, 0.0), (start, 0.0), (start + length, VDD)]


def test_window_time_that_a_meas_line_keeps():
    # 1.2345670005e-8 s keeps 0.5 fs of rounding, below 1e-4 of an 8 ps window
    start = 1.2345670005e-8 - 1e-12
    opens, closes = direct.window(ramp_at(start, 10e-12), "rise", start, VDD, (0.1, 0.9))
    assert closes - opens == pytest.approx(8e-12, rel=1e-9)


def test_window_time_that_a_meas_line_moves_fails():
    # 1.2345674e-8 s is kept as 1.234567e-08 s, 4 fs off, past 1e-4 of an 8 ps window
    start = 1.2345674e-8 - 1e-12
    with pytest.raises(UtcapError, match="seven|moves to"):
        direct.window(ramp_at(start, 10e-12), "rise", start, VDD, (0.1, 0.9))


def test_meas_rounding():
    assert direct.as_measured(1.23456789e-9) == 1.234568e-9
    assert direct.rounding(1.2e-9) == pytest.approx(0.5e-15, rel=1e-12)
    assert direct.rounding(1.2e-8) == pytest.approx(0.5e-14, rel=1e-12)


# ----------------------------------------------------------------------------
# Reading the printed measures
# ----------------------------------------------------------------------------

def session_log(tmp_path, values, index=0, marker=True):
    lines = [f"UTCAP point {index} begin", "No. of Data Rows : 99", "mq0                 =  1.2e-16"]
    if marker:
        lines.append("UTCAP values")
    lines += values + [f"UTCAP point {index} end"]
    path = tmp_path / "session.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def charge_point(names=("mq0", "mo0", "mc0", "mb0", "me0", "mend"), checks=(), edge="rise"):
    return {
        "index": 0, "cell": "TEST", "pin": "A", "vdd": VDD, "names": list(names) + [c[0] for c in checks],
        "edges": [{"edge": edge, "state": {}, "label": "", "history": "entered", "start": 1e-9,
                   "opens": 1.005e-9, "closes": 1.045e-9, "swing": 0.8 * VDD, "checks": list(checks),
                   "slew": 40.0}],
    }


def charge_values(charge=2.8e-16, opens=1.005e-9, closes=1.045e-9, before=0.0, after=VDD, extra=()):
    return [f"mq0 = {charge:.12e}", f"mo0 = {opens:.12e}", f"mc0 = {closes:.12e}", f"mb0 = {before:.12e}",
            f"me0 = {after:.12e}", "mend = 7.000000000000e-01"] + list(extra)


def test_charge_of_a_rise_and_a_fall(tmp_path):
    # 0.5 fF over the 0.56 V between 10 % and 90 % of 0.7 V
    found = direct.read_charge(session_log(tmp_path, charge_values(2.8e-16)), charge_point())
    assert found[0]["capacitance_f"] == pytest.approx(0.5e-15, rel=1e-12)
    point = charge_point(edge="fall")
    point["edges"][0].update(opens=1.005e-9, closes=1.045e-9)
    values = charge_values(-2.8e-16, before=VDD, after=0.0)
    assert direct.read_charge(session_log(tmp_path, values), point)[0]["capacitance_f"] == pytest.approx(
        0.5e-15, rel=1e-12)


def test_charge_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(UtcapError, match="not a positive capacitance"):
        direct.read_charge(session_log(tmp_path, charge_values(-2.8e-16)), charge_point())


@pytest.mark.parametrize("late, fails", [(1.4e-15, False), (1.6e-15, True)])
def test_crossing_cross_check_at_its_limit(tmp_path, late, fails):
    # 1 fs beside the 0.5 fs that seven digits keep of a time near 1 ns
    values = charge_values(opens=1.005e-9 + late)
    if fails:
        with pytest.raises(UtcapError, match="crossed its threshold"):
            direct.read_charge(session_log(tmp_path, values), charge_point())
    else:
        direct.read_charge(session_log(tmp_path, values), charge_point())


@pytest.mark.parametrize("volt, fails", [(0.069, False), (0.071, True)])
def test_state_check_at_its_limit(tmp_path, volt, fails):
    checks = [("m0s0", "QN", 0)]
    values = charge_values(extra=[f"m0s0 = {volt:.12e}"])
    if fails:
        with pytest.raises(UtcapError, match="state check failed, QN"):
            direct.read_charge(session_log(tmp_path, values), charge_point(checks=checks))
    else:
        direct.read_charge(session_log(tmp_path, values), charge_point(checks=checks))


def test_pin_short_of_its_rail_fails(tmp_path):
    with pytest.raises(UtcapError, match="after its edge"):
        direct.read_charge(session_log(tmp_path, charge_values(after=0.69)), charge_point())


@pytest.mark.parametrize("values, words", [
    (["mq0 = 2.8e-16"], "printed no value of mo0"),
    (charge_values() + ["mq0 = 2.8e-16"], "twice"),
    (charge_values() + ["Error: measure mq0 failed"], "no measure"),
    (charge_values()[:-1] + ["mend = nan"], "not finite"),
    (charge_values() + ["mx9 = 1.0"], "never asked for"),
    (["mq0 = 2.8e-16x"], "printed mq0"),
])
def test_garbled_or_missing_measures_fail(tmp_path, values, words):
    with pytest.raises(UtcapError, match=words):
        direct.read_charge(session_log(tmp_path, values), charge_point())


def test_run_without_printed_measures_fails(tmp_path):
    with pytest.raises(UtcapError, match="printed no measures"):
        direct.read_charge(session_log(tmp_path, charge_values(), marker=False), charge_point())
    with pytest.raises(UtcapError, match="printed no measures"):
        direct.read_charge(session_log(tmp_path, charge_values(), index=1), charge_point())


def test_missing_log_fails(tmp_path):
    with pytest.raises(UtcapError, match="was not written"):
        direct.read_charge(tmp_path / "session.log", charge_point())


@pytest.mark.parametrize("arrival, fails", [(1.199e-9, False), (1.2001e-9, True)])
def test_arrival_outside_its_step_fails(tmp_path, arrival, fails):
    values = {"md0": 12e-12, "ma0": arrival}
    if fails:
        with pytest.raises(UtcapError, match="outside the step"):
            direct.delay_record(values, 0, 1e-9, "test")
    else:
        assert direct.delay_record(values, 0, 1e-9, "test") == 12e-12


# ----------------------------------------------------------------------------
# Matched capacitance
# ----------------------------------------------------------------------------

# a curve whose intervals all differ in slope
CURVE = [(0.0, 10e-12), (0.05e-15, 10.5e-12), (0.10e-15, 11.2e-12), (0.15e-15, 12.0e-12)]


@pytest.mark.parametrize("points", [CURVE, list(reversed(CURVE))], ids=["ascending", "descending"])
def test_matched_off_the_grid(points):
    assert direct.matched(10.25e-12, points, "t") == pytest.approx(0.025e-15, rel=1e-12)
    assert direct.matched(10.85e-12, points, "t") == pytest.approx(0.075e-15, rel=1e-12)
    # last interval
    assert direct.matched(11.8e-12, points, "t") == pytest.approx(0.1375e-15, rel=1e-12)
    assert direct.matched(12.0e-12, points, "t") == pytest.approx(0.15e-15, rel=1e-12)


@pytest.mark.parametrize("delay, above", [(12.01e-12, True), (9.99e-12, False)])
def test_matched_outside_the_sweep(delay, above):
    with pytest.raises(direct.OutsideSweep) as error:
        direct.matched(delay, CURVE, "t")
    assert error.value.above is above


@pytest.mark.parametrize("points, words", [
    (CURVE[:1], "holds 1 points"),
    (CURVE + [(0.15e-15, 12.5e-12)], "twice"),
    (CURVE + [(0.2e-15, 11.9e-12)], "falls"),
])
def test_matched_on_a_bad_sweep_fails(points, words):
    with pytest.raises(UtcapError, match=words):
        direct.matched(10.2e-12, points, "t")


def sweep_records(curve):
    return [{"method": "sweep", "edge": edge, "capacitance_f": c, "delay_s": d} for c, d in curve
            for edge in ("rise", "fall")]


def test_unbracketed_edges():
    driven = [{"method": "driven", "pin": "A", "edge": "rise", "label": "", "history": "entered", "delay_s": 13e-12},
              {"method": "driven", "pin": "A", "edge": "fall", "label": "", "history": "entered", "delay_s": 11e-12}]
    assert direct.unbracketed("T", sweep_records(CURVE) + driven) == {"rise"}
    driven[1]["delay_s"] = 9e-12
    with pytest.raises(direct.OutsideSweep, match="outside the sweep"):
        direct.unbracketed("T", sweep_records(CURVE) + driven)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_holds_nine_digit_windows_and_own_edges(kit, header):
    cell = load_cell()
    job = direct.charge_session(cell, ["VSS", "VDD", "A"], [edge_run(cell, ("rise", "fall", "rise"))], header,
                                kit.models("tt"), IDEAL, kit.osdi())
    deck = job["deck"]
    assert deck.splitlines()[0].startswith("* UTCAP direct runs, charge method")
    ramp = ramp_time(header, "rise", header.nominal_slew)
    opens = 3 * STEP_TIME + 0.1 * ramp
    assert f"meas tran mq2 integ i(vam_a) from={opens:.9e}" in deck
    assert f"rise=1 td={3 * STEP_TIME:.9e}" in deck
    assert "=LAST" not in deck.upper()


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_ideal_capacitor_by_both_methods(kit, header, tmp_path):
    cell = load_cell()
    run = edge_run(cell)
    ports = ["VSS", "VDD", "A"]
    jobs = [
        direct.charge_session(cell, ports, [run], header, kit.models("tt"), IDEAL, kit.osdi(), name="nominal"),
        direct.charge_session(cell, ports, [run], header, kit.models("tt"), IDEAL, kit.osdi(), name="fastest",
                              slew=header.slew_index[0]),
        direct.driven_session(cell, ports, ports + ["Y"], [run], header, kit.models("tt"), IDEAL, IDEAL, kit.osdi(),
                              name="driven", sweep=direct.sweep_values(25), driver=IDEAL_DRIVER),
    ]
    nominal, fastest, driven = (ok_records([result]) for result in run_jobs(jobs, workers=3, runs_folder=tmp_path))
    for records in (nominal, fastest):
        assert {record["edge"] for record in records} == {"rise", "fall"}
        for record in records:
            assert record["capacitance_f"] == pytest.approx(LOAD_FARAD, rel=CALIBRATION_BOUND, abs=0)
    matched = direct.matched_records("UTCAP_IDEAL_LOAD", driven)
    assert {record["edge"] for record in matched} == {"rise", "fall"}
    for record in matched:
        assert record["capacitance_f"] == pytest.approx(LOAD_FARAD, rel=CALIBRATION_BOUND, abs=0)


def test_two_rises_of_unequal_charge_in_one_run(kit, header, tmp_path):
    # the first rise charges 0.3 fF and, through the diode, 0.2 fF; the
    # second finds the 0.2 fF still charged and draws on 0.3 fF alone
    cell = load_cell("UTCAP_TEST_PIN")
    run = edge_run(cell, ("rise", "fall", "rise"))
    job = direct.charge_session(cell, ["VSS", "VDD", "A"], [run], header, kit.models("tt"), TEST_PIN, kit.osdi())
    records = ok_records(run_jobs([job], workers=1, runs_folder=tmp_path))
    rises = [record["capacitance_f"] for record in records if record["edge"] == "rise"]
    fall = [record["capacitance_f"] for record in records if record["edge"] == "fall"]
    assert len(rises) == 2 and len(fall) == 1
    assert rises[0] == pytest.approx(0.5e-15, rel=0.01, abs=0)
    assert rises[1] == pytest.approx(0.3e-15, rel=0.01, abs=0)
    assert fall[0] == pytest.approx(0.3e-15, rel=0.01, abs=0)


# rise and fall slew thresholds unequal, both ways round
@pytest.mark.parametrize("rise, fall", [((20, 80), (10, 90)), ((10, 90), (30, 70))])
def test_sweep_edges_take_their_own_thresholds(header, rise, fall):
    edited = dataclasses.replace(
        header,
        slew_lower_threshold_pct_rise=rise[0], slew_upper_threshold_pct_rise=rise[1],
        slew_lower_threshold_pct_fall=fall[0], slew_upper_threshold_pct_fall=fall[1],
    )
    slew = edited.nominal_slew
    deck = direct.sweep_deck(edited, slew, VDD, [0.0, 0.05e-15], "models.pm", "driver.sp", ["VSS", "VDD", "A", "Y"], 0)
    line = next(line for line in deck.splitlines() if line.startswith("v_sweep sweep 0 pwl("))
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    corners = list(zip(values[0::2], values[1::2]))

    # the source falls at the first step and rises at the second
    fall_end = direct.pwl_crossing(corners, 0.0, False, STEP_TIME)
    rise_end = direct.pwl_crossing(corners, VDD, True, 2 * STEP_TIME)
    assert fall_end - STEP_TIME == pytest.approx(ramp_time(edited, "fall", slew), rel=1e-9, abs=0)
    assert rise_end - 2 * STEP_TIME == pytest.approx(ramp_time(edited, "rise", slew), rel=1e-9, abs=0)
    assert ramp_time(edited, "fall", slew) != pytest.approx(ramp_time(edited, "rise", slew), rel=0.01)
