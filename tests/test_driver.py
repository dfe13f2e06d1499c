# ============================================================================
# test_driver.py   driver tables, their bound and the proof points
# ============================================================================

import math

import numpy
import pytest

from utcap import UtcapError
from utcap.driver import (
    laddered,
    LOAD_AXIS,
    ProofPoint,
    Table,
    added_loads,
    build_tables,
    check_points,
    first_points,
    interpolate,
    measure_loads,
    path_points,
    stage_one_points,
    table_ratio,
    within,
)
from utcap.spice import LADDER
from utcap.waveform import MeasurementError

PICO = 1e-12
PAST = math.nextafter(1.0, 2.0)

# slew 10, 20, 40 by load 0.5, 1.0, 2.0, every corner different
GRID = Table([10.0, 20.0, 40.0], [0.5, 1.0, 2.0], [
    [10.0, 12.0, 17.0],
    [13.0, 16.0, 22.0],
    [19.0, 23.0, 31.0],
])

SLEWS = [10.0, 40.0]
LOADS = [0.5, 1.0, 2.0]


def record(slew, load, edge, delay=None, transition=None):
    # rise and fall, delay and transition are kept hundreds apart
    base = (100.0 if edge == "rise" else 200.0) + slew + load
    return {"slew": slew, "load": load, "edge": edge,
            "delay": base if delay is None else delay,
            "transition": base + 1000.0 if transition is None else transition}


def grid_records():
    return [record(slew, load, edge) for slew in SLEWS for load in LOADS for edge in ("rise", "fall")]


def row(load, ratio):
    return {"point": ProofPoint(40.0, load, "rise", "test"), "ratio": ratio}


RANGES = {
    "INVx1_ASAP7_75t_R": {"A": {"rise": (0.61, 0.66), "fall": (0.52, 0.58)}},
    "DLLx1_ASAP7_75t_R": {"CLK": {"rise": (0.41, 0.47), "fall": (0.43, 0.49)}},
}


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_first_interval():
    # x = (12.5 - 10) / 10 = 0.25, y = (0.9 - 0.5) / 0.5 = 0.8
    # 0.75 * 0.2 * 10 + 0.25 * 0.2 * 13 + 0.75 * 0.8 * 12 + 0.25 * 0.8 * 16
    #   = 1.5 + 0.65 + 7.2 + 3.2 = 12.55
    assert interpolate(GRID, 12.5, 0.9) == pytest.approx(12.55, rel=1e-12, abs=0)


def test_last_interval_of_both_axes():
    # x = (35 - 20) / 20 = 0.75, y = (1.5 - 1.0) / 1.0 = 0.5
    # 0.25 * 0.5 * 16 + 0.75 * 0.5 * 23 + 0.25 * 0.5 * 22 + 0.75 * 0.5 * 31
    #   = 2 + 8.625 + 2.75 + 11.625 = 25.0
    assert interpolate(GRID, 35.0, 1.5) == pytest.approx(25.0, rel=1e-12, abs=0)


def test_last_slew_interval_first_load_interval():
    # x = (30 - 20) / 20 = 0.5, y = (0.6 - 0.5) / 0.5 = 0.2
    # 0.5 * 0.8 * 13 + 0.5 * 0.8 * 19 + 0.5 * 0.2 * 16 + 0.5 * 0.2 * 23
    #   = 5.2 + 7.6 + 1.6 + 2.3 = 16.7
    assert interpolate(GRID, 30.0, 0.6) == pytest.approx(16.7, rel=1e-12, abs=0)


def test_first_slew_interval_last_load_interval():
    # x = (15 - 10) / 10 = 0.5, y = (1.25 - 1.0) / 1.0 = 0.25
    # 0.5 * 0.75 * 12 + 0.5 * 0.75 * 16 + 0.5 * 0.25 * 17 + 0.5 * 0.25 * 22
    #   = 4.5 + 6 + 2.125 + 2.75 = 15.375
    assert interpolate(GRID, 15.0, 1.25) == pytest.approx(15.375, rel=1e-12, abs=0)


def test_grid_points():
    for i, slew in enumerate(GRID.index_1):
        for j, load in enumerate(GRID.index_2):
            assert interpolate(GRID, slew, load) == pytest.approx(GRID.values[i][j], rel=1e-12, abs=0)


def test_just_inside_the_far_corner():
    assert interpolate(GRID, 40.0 - 1e-9, 2.0 - 1e-9) == pytest.approx(31.0, rel=1e-8, abs=0)


@pytest.mark.parametrize("slew, load, name", [
    (10.0 - 1e-9, 1.0, "input transition"),
    (40.0 + 1e-9, 1.0, "input transition"),
    (20.0, 0.5 - 1e-9, "output load"),
    (20.0, 2.0 + 1e-9, "output load"),
])
def test_outside_the_table(slew, load, name):
    with pytest.raises(UtcapError, match=f"^{name} .* lies outside the table axis"):
        interpolate(GRID, slew, load)


@pytest.mark.parametrize("axis", [[10.0, 10.0, 40.0], [10.0, 40.0, 20.0]])
def test_slew_axis_not_increasing(axis):
    table = Table(axis, GRID.index_2, GRID.values)
    with pytest.raises(UtcapError, match="table axis input transition is not increasing"):
        interpolate(table, 10.0, 1.0)


def test_load_axis_not_increasing():
    table = Table(GRID.index_1, [0.5, 2.0, 1.0], GRID.values)
    with pytest.raises(UtcapError, match="table axis output load is not increasing"):
        interpolate(table, 20.0, 1.0)


@pytest.mark.parametrize("values", [GRID.values[:2], [row[:2] for row in GRID.values], GRID.values + [[0.0] * 3]])
def test_values_that_do_not_fit_the_axes(values):
    with pytest.raises(UtcapError, match="does not fit its axes"):
        interpolate(Table(GRID.index_1, GRID.index_2, values), 15.0, 0.75)


def test_axis_of_one_point():
    table = Table([10.0], GRID.index_2, GRID.values[:1])
    with pytest.raises(UtcapError, match="table axis input transition holds 1 points"):
        interpolate(table, 10.0, 1.0)


def test_load_axis_increases():
    assert all(after > before for before, after in zip(LOAD_AXIS, LOAD_AXIS[1:])), LOAD_AXIS


# ----------------------------------------------------------------------------
# Delay and transition from a driver waveform
# ----------------------------------------------------------------------------

VDD = 0.7

# corners in ps and shares of VDD; the input falls at 320 ps and rises at
# 640 ps, and out1 carries the larger load
WAVES = {
    "v(in)": [(0, 1), (320, 1), (340, 0), (640, 0), (650, 1), (960, 1)],
    "v(out0)": [(0, 0), (335, 0), (355, 1), (650, 1), (666, 0), (960, 0)],
    "v(out1)": [(0, 0), (340, 0), (380, 1), (655, 1), (685, 0), (960, 0)],
}

# input levels differ by edge: the falling input is timed at 328 ps, the
# rising one at 644 ps
DRIVER_POINT = {
    "vdd": VDD,
    "stop": 960 * PICO,
    "slew": 15.0,
    "loads": [0.5, 2.0],
    "starts": {"rise": 320 * PICO, "fall": 640 * PICO},
    "ramps": {"rise": 20 * PICO, "fall": 10 * PICO},
    "time_second": PICO,
    "thresholds": {"rise": (0.1, 0.9), "fall": (0.2, 0.8)},
    "levels": {"input": {"rise": 0.4, "fall": 0.6}, "output": {"rise": 0.5, "fall": 0.5}},
}


def driver_wave(tmp_path, waves=WAVES):
    times = sorted({moment for corners in waves.values() for moment, _ in corners})
    columns = [numpy.interp(times, *zip(*corners)) * VDD for corners in waves.values()]
    lines = ["time " + " ".join(waves)]
    for index, moment in enumerate(times):
        lines.append(" ".join(repr(float(x)) for x in [moment * PICO] + [column[index] for column in columns]))
    path = tmp_path / "run0.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_output_edges_timed_from_the_opposite_input_edge(tmp_path):
    records = measure_loads(driver_wave(tmp_path), DRIVER_POINT)
    found = {(r["load"], r["edge"], key): r[key] for r in records for key in ("delay", "transition")}
    # rise: 345 - 328 and 360 - 328, 0.8 of 20 and 40; fall: 658 - 644 and 670 - 644, 0.6 of 16 and 30
    assert found == pytest.approx({
        (0.5, "rise", "delay"): 17.0, (0.5, "rise", "transition"): 16.0,
        (2.0, "rise", "delay"): 32.0, (2.0, "rise", "transition"): 32.0,
        (0.5, "fall", "delay"): 14.0, (0.5, "fall", "transition"): 9.6,
        (2.0, "fall", "delay"): 26.0, (2.0, "fall", "transition"): 18.0,
    }, rel=1e-9, abs=0)


@pytest.mark.parametrize("waves, message", [
    ({**WAVES, "v(in)": [(0, 0), (320, 0), (340, 1), (640, 1), (650, 0), (960, 0)]}, "driver input: the pin did not"),
    ({"v(in)": WAVES["v(in)"], "v(out0)": WAVES["v(out0)"]}, "has no column v\\(out1\\)"),
])
def test_driver_wave_that_cannot_be_timed(tmp_path, waves, message):
    with pytest.raises(MeasurementError, match=message):
        measure_loads(driver_wave(tmp_path, waves), DRIVER_POINT)


# ----------------------------------------------------------------------------
# Bound of 0.3 ps or 1 %
# ----------------------------------------------------------------------------

def test_small_delay_at_the_picosecond_part():
    # 0.3 ps against 1 % of 0.3 ps; both errors equal the bound in double precision
    assert table_ratio(0.6, 0.3, PICO) == 1.0
    assert table_ratio(0.0, 0.3, PICO) == 1.0


def test_small_delay_around_the_picosecond_part():
    assert within(table_ratio(0.6 - 1e-9, 0.3, PICO))
    assert within(table_ratio(1e-9, 0.3, PICO))
    assert not within(table_ratio(0.6 + 1e-9, 0.3, PICO))
    assert not within(table_ratio(-1e-9, 0.3, PICO))


def test_picosecond_part_passes_what_the_share_part_would_not():
    # at 10 ps the 1 % part is only 0.1 ps
    assert within(table_ratio(10.29, 10.0, PICO))
    assert not within(table_ratio(10.31, 10.0, PICO))


def test_large_delay_at_the_share_part():
    # 1 % of 100 ps = 1 ps against 0.3 ps
    assert table_ratio(101.0, 100.0, PICO) == 1.0
    assert table_ratio(99.0, 100.0, PICO) == 1.0


def test_large_delay_around_the_share_part():
    assert within(table_ratio(101.0 - 1e-9, 100.0, PICO))
    assert not within(table_ratio(101.0 + 1e-9, 100.0, PICO))
    assert not within(table_ratio(99.0 - 1e-9, 100.0, PICO))


def test_share_part_passes_what_the_picosecond_part_would_not():
    assert table_ratio(100.5, 100.0, PICO) == pytest.approx(0.5, rel=1e-9, abs=0)


def test_within():
    assert within(1.0)
    assert within(0.0)
    assert not within(PAST)


# ----------------------------------------------------------------------------
# Tables from load records
# ----------------------------------------------------------------------------

def test_edges_go_to_their_groups():
    tables = build_tables(grid_records(), SLEWS, LOADS).tables
    expected = {"cell_rise": 100.0, "rise_transition": 1100.0, "cell_fall": 200.0, "fall_transition": 1200.0}
    assert set(tables) == set(expected)
    for group, base in expected.items():
        assert tables[group].index_1 == SLEWS
        assert tables[group].index_2 == LOADS
        assert tables[group].values == [[base + slew + load for load in LOADS] for slew in SLEWS]


def test_missing_grid_point():
    records = [r for r in grid_records() if (r["slew"], r["load"], r["edge"]) != (40.0, 1.0, "fall")]
    with pytest.raises(UtcapError, match="cell_fall has no run at slew 40 and load 1$"):
        build_tables(records, SLEWS, LOADS)


# ----------------------------------------------------------------------------
# Check at the proof points
# ----------------------------------------------------------------------------

# table values: cell_rise at (10, 0.5) is 110.5, fall_transition at (40, 2.0) is 1242
GOOD = ProofPoint(10.0, 0.5, "rise", "good")
BAD = ProofPoint(40.0, 2.0, "fall", "bad")
POINT_RECORDS = [record(10.0, 0.5, "rise", delay=110.6), record(40.0, 2.0, "fall", transition=1250.0)]


@pytest.mark.parametrize("points", [[GOOD, BAD], [BAD, GOOD]])
def test_worst_row_last(points):
    tables = build_tables(grid_records(), SLEWS, LOADS)
    rows = check_points(tables, points, POINT_RECORDS, PICO)
    assert [r["ratio"] for r in rows] == sorted(r["ratio"] for r in rows)
    assert rows[-1]["point"] is BAD
    assert rows[-1]["group"] == "fall_transition"
    # |1242 - 1250| / (1 % of 1250) = 8 / 12.5 = 0.64
    assert rows[-1]["ratio"] == pytest.approx(0.64, rel=1e-9, abs=0)


@pytest.mark.parametrize("records", [POINT_RECORDS, POINT_RECORDS[::-1]])
def test_worst_row_last_either_record_order(records):
    tables = build_tables(grid_records(), SLEWS, LOADS)
    rows = check_points(tables, [GOOD, BAD], records, PICO)
    assert rows[-1]["point"] is BAD


def test_rows_follow_the_edge():
    tables = build_tables(grid_records(), SLEWS, LOADS)
    rows = check_points(tables, [GOOD], POINT_RECORDS, PICO)
    assert sorted(r["group"] for r in rows) == ["cell_rise", "rise_transition"]


def test_no_points():
    tables = build_tables(grid_records(), SLEWS, LOADS)
    with pytest.raises(UtcapError, match="no proof point"):
        check_points(tables, [], POINT_RECORDS, PICO)


def test_point_without_run():
    tables = build_tables(grid_records(), SLEWS, LOADS)
    lost = ProofPoint(20.0, 1.5, "rise", "lost")
    with pytest.raises(UtcapError, match="no ngspice run of the driver at slew 20 and load 1.5"):
        check_points(tables, [lost], POINT_RECORDS, PICO)


# ----------------------------------------------------------------------------
# Added load points
# ----------------------------------------------------------------------------

def test_failing_point_adds_its_midpoint():
    assert added_loads([row(1.4, 1.5)], LOADS) == [1.5]


def test_just_failing_point_adds_its_midpoint():
    assert added_loads([row(0.7, PAST)], LOADS) == [0.75]


def test_passing_points_add_nothing():
    assert added_loads([row(0.7, 1.0), row(1.4, 0.2)], LOADS) == []


def test_only_failing_intervals():
    rows = [row(0.7, 0.9), row(1.4, 2.0), row(1.9, 3.0)]
    assert added_loads(rows, LOADS) == [1.5]


# ----------------------------------------------------------------------------
# Proof points
# ----------------------------------------------------------------------------

def test_first_points_at_nominal_slew():
    points = first_points(RANGES, 40.0)
    found = {(p.load, p.edge) for p in points}
    assert all(p.slew == 40.0 for p in points)
    assert len(points) == 8
    assert found == {(0.61, "rise"), (0.66, "rise"), (0.52, "fall"), (0.58, "fall"),
                     (0.41, "rise"), (0.47, "rise"), (0.43, "fall"), (0.49, "fall")}


def test_first_points_kept_once():
    ranges = {"DLLx1_ASAP7_75t_R": {"CLK": {"rise": (0.45, 0.45), "fall": (0.45, 0.49)},
                                    "D": {"rise": (0.45, 0.50), "fall": (0.44, 0.49)}}}
    points = first_points(ranges, 40.0)
    assert sorted((p.load, p.edge) for p in points) == [
        (0.44, "fall"), (0.45, "fall"), (0.45, "rise"), (0.49, "fall"), (0.5, "rise")]


def test_first_stage_loads_the_opposite_edge():
    # a rising clock pin needs a falling first stage, which the second driver sees on A fall
    stages = stage_one_points(RANGES, 40.0)
    assert {key: (p.slew, p.load, p.edge) for key, p in stages.items()} == {
        ("rise", "lower"): (40.0, 0.52, "fall"),
        ("rise", "upper"): (40.0, 0.58, "fall"),
        ("fall", "lower"): (40.0, 0.61, "rise"),
        ("fall", "upper"): (40.0, 0.66, "rise"),
    }


def test_second_stage_loads_four_clock_pins():
    slews = {("rise", "lower"): 11.5, ("rise", "upper"): 12.5, ("fall", "lower"): 13.5, ("fall", "upper"): 14.5}
    points = path_points(RANGES, slews)
    found = sorted((p.slew, round(p.load, 9), p.edge) for p in points)
    assert found == [(11.5, 1.64, "rise"), (12.5, 1.88, "rise"), (13.5, 1.72, "fall"), (14.5, 1.96, "fall")]
    assert all("DLLx1_ASAP7_75t_R/CLK" in p.why for p in points)


# ----------------------------------------------------------------------------
# Retry ladder of the driver runs
# ----------------------------------------------------------------------------

def ladder_runner(passes_at, calls):
    """Stands in for the runner: every run of a job below level passes_at fails."""

    def runner(jobs):
        results = []
        for job in jobs:
            calls.append(job["level"])
            ok = job["level"] >= passes_at
            record = {"ok": True, "level": job["level"]} if ok else {
                "ok": False, "faults": [f"singular matrix at level {job['level']}"], "deck": "d.sp", "log": "d.log"}
            results.append({"name": job["name"], "records": [record]})
        return results

    return runner


def make_job(level):
    return {"name": f"driver.points.l{level}", "level": level}


@pytest.mark.parametrize("passes_at", [0, 1, 2])
def test_driver_runs_climb_the_ladder(passes_at):
    calls = []
    records = laddered(make_job, ladder_runner(passes_at, calls), "driver.points")
    assert calls == list(range(passes_at + 1))
    assert [record["level"] for record in records] == [passes_at]


def test_driver_run_failing_at_every_level_stops():
    calls = []
    with pytest.raises(UtcapError) as error:
        laddered(make_job, ladder_runner(len(LADDER), calls), "driver.points")
    assert calls == list(range(len(LADDER)))
    assert f"singular matrix at level {len(LADDER) - 1}" in str(error.value) and "d.log" in str(error.value)
