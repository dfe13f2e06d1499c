# ============================================================================
# test_bench.py   CI run benchmark, warm over cold and cost over bare
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap import bench as bench_module
from utcap.bench import (
    FAULTS,
    Cost,
    Step,
    bare_seconds,
    bench,
    check_records,
    cost_lines,
    cost_over_bare,
    median,
    ratio,
    read_cost,
    run_step,
    surrogate_lines,
    warm_lines,
    written_counts,
)
from utcap.cli import main

LINE = "corner tt: 19 cells written, 0 cells failed, 463 runs a method in 301 s on 8 workers\n"


# ----------------------------------------------------------------------------
# Logs and steps
# ----------------------------------------------------------------------------

def test_counts_read():
    assert written_counts("calibration: 2 decks\n" + LINE, "log") == (19, 463)


def test_counts_missing():
    with pytest.raises(UtcapError, match="no line of cells written"):
        written_counts("calibration: 2 decks\n", "characterise.log")


def test_counts_garbled():
    with pytest.raises(UtcapError, match="no line of cells written"):
        written_counts(LINE.replace("19 cells", "many cells"), "characterise.log")


def test_failed_cell_is_no_whole_run():
    with pytest.raises(UtcapError, match="1 cells failed"):
        written_counts(LINE.replace("0 cells failed", "1 cells failed"), "characterise.log")


def test_step_that_fails(tmp_path):
    log = tmp_path / "step.log"
    with pytest.raises(UtcapError) as error:
        run_step("nocommand", ["nocommand"], log)
    assert "exited with 2" in str(error.value)
    assert str(log) in str(error.value)
    assert "invalid choice" in log.read_text()


def test_step_timed(tmp_path):
    step = run_step("kit-check", ["kit-check", "--corner", "tt"], tmp_path / "step.log")
    assert step.wall_s > 0
    assert step.core_s > 0


# ----------------------------------------------------------------------------
# Ratios and medians
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_median_of_three(values):
    assert median(values, "pairs") == 2.0


def test_median_of_one():
    assert median([0.4], "pairs") == 0.4


@pytest.mark.parametrize("values", [[], [1.0, 2.0], [1.0, 2.0, 3.0, 4.0]])
def test_median_needs_an_odd_count(values):
    with pytest.raises(UtcapError, match="not an odd count"):
        median(values, "pairs")


@pytest.mark.parametrize("bad", [None, 0.0, -1.0, math.nan, math.inf])
def test_median_of_a_bad_value(bad):
    with pytest.raises(UtcapError, match="not a measured value above zero"):
        median([1.0, bad, 2.0], "pairs")


def test_ratio_both_orders():
    assert ratio(3.0, 1.5, "test") == 2.0
    assert ratio(1.5, 3.0, "test") == 0.5


@pytest.mark.parametrize("numerator, denominator", [(1.0, 0.0), (0.0, 1.0), (None, 1.0), (1.0, None),
                                                    (1.0, math.nan), ("1.0", 1.0)])
def test_ratio_of_a_bad_time(numerator, denominator):
    with pytest.raises(UtcapError, match="not a measured value above zero"):
        ratio(numerator, denominator, "test")


# ----------------------------------------------------------------------------
# Warm over cold
# ----------------------------------------------------------------------------

def _steps(*walls):
    return [Step("characterise", 1.0, wall) for wall in walls]


def test_warm_under_a_tenth():
    lines = warm_lines(_steps(60.0, 40.0), _steps(5.0, 4.99))
    assert lines == ["bench_warm_over_cold = 0.0999", "bench_warm_seconds = 10.0", "bench_cold_seconds = 100.0"]


def test_warm_at_a_tenth_gets_a_note():
    lines = warm_lines(_steps(60.0, 40.0), _steps(5.0, 5.0))
    assert lines[0] == "bench_warm_over_cold = 0.1000"
    assert lines[-1].startswith("note: the warm pass took 10.0 s, not under 0.1 of the cold pass (100.0 s)")


def test_warm_slower_than_cold_is_still_printed():
    lines = warm_lines(_steps(10.0), _steps(15.0))
    assert lines[0] == "bench_warm_over_cold = 1.5000"
    assert lines[-1].startswith("note: the warm pass took 15.0 s")


def test_warm_over_no_cold_time():
    with pytest.raises(UtcapError, match="denominator of the warm pass"):
        warm_lines(_steps(0.0), _steps(1.0))


# ----------------------------------------------------------------------------
# Cost over bare
# ----------------------------------------------------------------------------

def test_cost_is_the_median_of_pair_ratios():
    # pair ratios 3, 1 and 3: the ratio of the medians would be 1.5
    cost = Cost("DLLx1_ASAP7_75t_R", "tt", 1, 10, [0.3, 0.2, 0.9], [0.1, 0.2, 0.3])
    lines = cost_lines(cost)
    assert lines[:3] == ["bench_cost_over_bare = 3.0000", "bench_project_seconds_a_transient = 0.3000",
                         "bench_bare_seconds_a_transient = 0.2000"]
    assert "DLLx1_ASAP7_75t_R at tt, charge method" in lines[3]
    assert "10 runs in 1 session, 1 worker, median of 3 alternated pairs" in lines[3]


def test_cost_pairs_in_the_other_order():
    cost = Cost("DLLx1_ASAP7_75t_R", "tt", 1, 10, [0.9, 0.3, 0.2], [0.3, 0.1, 0.2])
    assert cost_lines(cost)[0] == "bench_cost_over_bare = 3.0000"


@pytest.mark.parametrize("project, bare", [([0.3, 0.2, 0.9], [0.1, 0.0, 0.3]), ([0.3, None, 0.9], [0.1, 0.2, 0.3]),
                                           ([0.3, 0.2], [0.1, 0.2, 0.3]), ([0.3, 0.2], [0.1, 0.2])])
def test_cost_of_a_bad_pair(project, bare):
    with pytest.raises(UtcapError):
        cost_lines(Cost("DLLx1_ASAP7_75t_R", "tt", 1, 10, project, bare))


def test_cost_pairs_on_a_real_cell(tmp_path):
    cost = cost_over_bare(tmp_path, cell="INVx1_ASAP7_75t_R", pairs=3)
    assert (cost.sessions, cost.transients) == (1, 2)
    assert len(cost.project_s) == len(cost.bare_s) == 3
    assert all(value > 0 for value in cost.project_s + cost.bare_s)
    assert cost_lines(cost)[0].startswith("bench_cost_over_bare = ")

    # the same deck on both sides
    project = (tmp_path / "cost" / "project2" / "w0" / "session.sp").read_text()
    assert (tmp_path / "cost" / "bare2" / "s0" / "session.sp").read_text() == project
    assert "INVx1_ASAP7_75t_R" in project


def _job(deck):
    return {"name": "stand_in.l0.s0", "deck": deck, "files": {}, "spiceinit": "set num_threads=1\n",
            "points": [{"index": 0}]}


GOOD = "* good\nr1 a 0 1k\nv1 a 0 1\n.control\necho UTCAP point 0 begin\nop\necho UTCAP point 0 end\n.endc\n.end\n"


def test_bare_run_timed(tmp_path):
    assert bare_seconds([_job(GOOD)], tmp_path) > 0


def test_bare_run_that_exits(tmp_path):
    deck = GOOD.replace("r1 a 0 1k", '.include "nofile.sp"\nr1 a 0 1k')
    with pytest.raises(UtcapError, match=r"exited with 1 \(log .*s0/session.log\)"):
        bare_seconds([_job(deck)], tmp_path)


def test_bare_run_with_an_error_line(tmp_path):
    deck = GOOD.replace("op\n", "op\necho Error: planted\n")
    with pytest.raises(UtcapError, match=r"Error: planted \(log .*s0/session.log\)"):
        bare_seconds([_job(deck)], tmp_path)


def test_bare_run_that_never_ends(tmp_path):
    deck = GOOD.replace("echo UTCAP point 0 end\n", "")
    with pytest.raises(UtcapError, match="0 of 1 runs ended"):
        bare_seconds([_job(deck)], tmp_path)


def test_bare_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UtcapError, match="ngspice is not on PATH"):
        bare_seconds([_job(GOOD)], tmp_path)


def test_project_run_that_failed():
    results = [{"name": "DLLx1_ASAP7_75t_R.charge.l0.s0", "records": [
        {"ok": True},
        {"ok": False, "faults": ["singular matrix"], "log": "build/runs/failed/s0/session.log"},
    ]}]
    with pytest.raises(UtcapError, match=r"singular matrix \(log build/runs/failed/s0/session.log\)"):
        check_records(results)


# ----------------------------------------------------------------------------
# Whole bench with stand-in steps
# ----------------------------------------------------------------------------

CELLS = {"tt": 19, "ff": 7, "ss": 7}
RUNS = {"tt": 698, "ff": 250, "ss": 250}


class StandIn:
    """A step runner that writes the line of cells written and notes whether
    the cache was there when each step began."""

    def __init__(self, root, warm_cells=None):
        self.cache = Path(root) / "bench" / "cache"
        self.calls = []
        self.warm_cells = warm_cells or CELLS

    def __call__(self, name, arguments, log, allowed=(0,)):
        if name == "surrogate":
            self.calls.append((name, None, Path(log).name, self.cache.exists()))
            write_measured(Path(log).parent / "surrogate" / "measured.json", COST)
            return Step(name, 600.0, 90.0)
        corner = arguments[arguments.index("--corner") + 1]
        warm = Path(log).name.endswith("_warm.log")
        self.calls.append((name, corner, Path(log).name, self.cache.exists()))
        if name == "characterise" and "--ci" in arguments:
            cells = (self.warm_cells if warm else CELLS)[corner]
            Path(log).write_text(f"corner {corner}: {cells} cells written, 0 cells failed, {RUNS[corner]} runs a "
                                 "method in 1 s on 2 workers\n")
            self.cache.mkdir(parents=True, exist_ok=True)
            return Step(name, 120.0, 5.0 if warm else 100.0)
        if "--cell" in arguments:
            return Step(name, 30.0, 3.0)
        return Step(name, 60.0, 10.0)


COST = {
    "anchors": {"wall_s": 50.0, "cells": {"DLLx1_ASAP7_75t_R": {"sessions": 4, "transients": 60, "core_s": 240.0},
                                          "DHLx2_ASAP7_75t_SL": {"sessions": 2, "transients": 30, "core_s": 120.0}}},
    "fit": {"wall_s": 2.0, "cells": {}},
    "heldout": {"wall_s": 20.0, "cells": {"DLLx1_ASAP7_75t_R": {"sessions": 1, "transients": 15, "core_s": 60.0},
                                          "DHLx2_ASAP7_75t_SL": {"sessions": 3, "transients": 45, "core_s": 90.0}}},
}


def write_measured(path, cost):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"anchors": {"DLLx1_ASAP7_75t_R/CLK": [], "DHLx2_ASAP7_75t_SL/D": []},
                                "cost": cost}))
    return path


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    runner = StandIn(tmp_path)
    monkeypatch.setattr(bench_module, "run_step", runner)
    monkeypatch.setattr(bench_module, "cost_over_bare",
                        lambda root: Cost("DLLx1_ASAP7_75t_R", "tt", 1, 10, [0.3, 0.2, 0.9], [0.1, 0.2, 0.3]))
    (tmp_path / "bench" / "cache").mkdir(parents=True)
    (tmp_path / "bench" / "cache" / "old").write_text("a session of an earlier run\n")
    return runner


def _figures(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_figures_of_every_corner(tmp_path, stand_in, capsys):
    assert bench(tmp_path, workers=2) == 0
    figures = _figures(capsys.readouterr().out)
    steps = ("characterise", "compare_kit", "driver", "prove_dcalc", "prove_path", "map", "verify")
    for corner in ("tt", "ff", "ss"):
        assert figures[f"bench_{corner}_cells"] == str(CELLS[corner])
        assert figures[f"bench_{corner}_runs_a_method"] == str(RUNS[corner])
        for step in steps:
            assert f"bench_{corner}_{step}_core_minutes" in figures
            assert f"bench_{corner}_{step}_wall_seconds" in figures
        assert figures[f"core_minutes_{corner}_run"] == "8.00"
    assert figures["bench_ff_measured_edges"] == figures["bench_ss_measured_edges"]

    # five build steps and six verify commands of half a minute each, and
    # the surrogate step of ten minutes
    assert figures["core_minutes_faults"] == "5.50"
    assert figures["core_minutes_ci_run"] == "39.50"
    assert figures["bench_surrogate_core_minutes"] == "10.00"
    assert figures["bench_warm_over_cold"] == "0.0500"
    assert (figures["bench_warm_seconds"], figures["bench_cold_seconds"]) == ("15.0", "300.0")
    assert figures["bench_cost_over_bare"] == "3.0000"
    assert len([name for name in figures if name.startswith("bench_fault_")]) == 2 * len(FAULTS)


def test_corners_in_kit_order(tmp_path, stand_in, capsys):
    bench(tmp_path, corners=["ss", "tt", "ff", "ss"])
    text = capsys.readouterr().out
    assert text.index("bench_tt_cells") < text.index("bench_ff_cells") < text.index("bench_ss_cells")
    first = [corner for _, corner, log, _ in stand_in.calls if log.endswith("_characterise.log")
             and not log.startswith("fault_")]
    assert first == ["tt", "ff", "ss"]


def test_cache_emptied_before_the_cold_pass_and_the_faults(tmp_path, stand_in, capsys):
    bench(tmp_path)
    faults = [had for _, _, log, had in stand_in.calls if log.startswith("fault_")]
    corners = [(log, had) for _, _, log, had in stand_in.calls if not log.startswith("fault_")]
    cold = [had for log, had in corners if log.endswith("_characterise.log")]
    warm = [had for log, had in corners if log.endswith("_characterise_warm.log")]
    assert cold == [False, True, True]
    assert warm == [True, True, True]
    assert faults[0] is False
    assert not (tmp_path / "bench" / "cache" / "old").exists()


def test_warm_pass_after_every_corner(tmp_path, stand_in, capsys):
    bench(tmp_path)
    logs = [log for _, _, log, _ in stand_in.calls]
    assert logs.index("ss_verify.log") < logs.index("tt_characterise_warm.log")
    assert logs.index("ss_characterise_warm.log") < logs.index("fault_swapped_edges_write.log")


def test_warm_pass_that_writes_other_cells(tmp_path, stand_in, monkeypatch):
    monkeypatch.setattr(bench_module, "run_step", StandIn(tmp_path, {"tt": 19, "ff": 6, "ss": 7}))
    with pytest.raises(UtcapError, match="warm pass at ff wrote 6 cells"):
        bench(tmp_path)


def test_one_corner(tmp_path, stand_in, capsys):
    bench(tmp_path, corners=["ff"])
    text = capsys.readouterr().out
    figures = _figures(text)
    assert "bench_ff_cells" in figures and "bench_tt_cells" not in figures
    assert "core_minutes_ci_run" not in figures and "core_minutes_faults" not in figures
    assert figures["bench_warm_seconds"] == "5.0"
    assert "note: only ff benched, so core_minutes_ci_run is not printed" in text
    assert not any(log.startswith("fault_") for _, _, log, _ in stand_in.calls)


def test_unknown_corner(tmp_path, stand_in):
    with pytest.raises(UtcapError, match="unknown corner 'nokit'"):
        bench(tmp_path, corners=["tt", "nokit"])
    assert stand_in.calls == []


def test_unknown_corner_on_the_command_line(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "bench", "--corner", "nokit"]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_step_without_its_log(tmp_path, stand_in, monkeypatch):
    monkeypatch.setattr(bench_module, "run_step", lambda name, arguments, log, allowed=(0,): Step(name, 1.0, 1.0))
    with pytest.raises(UtcapError, match="tt_characterise.log was not written"):
        bench(tmp_path)


# ----------------------------------------------------------------------------
# Surrogate step
# ----------------------------------------------------------------------------

def test_surrogate_figures_by_phase(tmp_path):
    found = read_cost(write_measured(tmp_path / "measured.json", COST))
    figures = _figures("\n".join(surrogate_lines(Step("surrogate", 600.0, 90.0), found)))
    assert figures["bench_surrogate_core_minutes"] == "10.00"
    assert figures["bench_surrogate_anchors_core_minutes"] == "6.00"
    assert figures["bench_surrogate_anchors_transients"] == "90"
    assert figures["bench_surrogate_anchors_sessions"] == "6"
    assert figures["bench_surrogate_heldout_core_minutes"] == "2.50"
    assert figures["bench_surrogate_heldout_transients"] == "60"
    assert figures["bench_surrogate_heldout_wall_seconds"] == "20.0"
    notes = [line for line in surrogate_lines(Step("surrogate", 600.0, 90.0), found) if line.startswith("note:")]
    assert "note: surrogate anchors of DLLx1_ASAP7_75t_R/CLK: 4.00 core minutes, 60 transients in 4 sessions" \
        in notes


def test_surrogate_cost_missing(tmp_path):
    with pytest.raises(UtcapError, match="measured.json was not written"):
        read_cost(tmp_path / "measured.json")


def test_surrogate_cost_garbled(tmp_path):
    path = tmp_path / "measured.json"
    path.write_text('{"anchors": {}, "cost": ')
    with pytest.raises(UtcapError, match="does not give the cost of the surrogate step"):
        read_cost(path)


def test_surrogate_cost_without_held_out_phase(tmp_path):
    cost = {key: value for key, value in COST.items() if key != "heldout"}
    with pytest.raises(UtcapError, match="does not give the cost"):
        read_cost(write_measured(tmp_path / "measured.json", cost))


@pytest.mark.parametrize("field_name, value, words", [
    ("transients", 0, "0 transients"), ("sessions", "2", "'2' sessions"), ("core_s", 0.0, "core seconds"),
])
def test_surrogate_cost_bad_count(tmp_path, field_name, value, words):
    cost = json.loads(json.dumps(COST))
    cost["heldout"]["cells"]["DHLx2_ASAP7_75t_SL"][field_name] = value
    with pytest.raises(UtcapError, match=words):
        read_cost(write_measured(tmp_path / "measured.json", cost))


def test_surrogate_phase_without_sessions(tmp_path):
    cost = json.loads(json.dumps(COST))
    cost["anchors"]["cells"] = {}
    with pytest.raises(UtcapError, match="no session of the anchors phase"):
        read_cost(write_measured(tmp_path / "measured.json", cost))


def test_surrogate_only(tmp_path, stand_in, capsys):
    assert bench(tmp_path, surrogate_only=True) == 0
    text = capsys.readouterr().out
    figures = _figures(text)
    assert figures["bench_surrogate_anchors_transients"] == "90"
    assert "bench_tt_cells" not in figures and "core_minutes_ci_run" not in figures
    assert [name for name, *_ in stand_in.calls] == ["surrogate"]
    assert not (tmp_path / "bench" / "cache" / "old").exists()
