# ============================================================================
# test_looping.py   sessions that loop over points of the space
# ============================================================================

import re
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.charge import charge_job
from utcap.flow import Build, Sweep, charge_maker, kit_stage, match_maker, session_parts
from utcap.match import match_job
from utcap.points import Point, Request, _by_tag, _grouped, point_corner, slewed_runs
from utcap.spice import Placed, Setting, run_jobs
from utcap.states import plan_cell

ROOT = Path(__file__).resolve().parent.parent
CELL = "DLLx1_ASAP7_75t_R"

# two temperatures 180 C apart and two supplies; the third point shares its
# supply with the first and its temperature with the second
POINTS = (Point("tt", 0.60, -55.0, 20.0), Point("tt", 0.80, 125.0, 80.0), Point("tt", 0.60, 125.0, 40.0))


@pytest.fixture(scope="module")
def setup(tmp_path_factory, kit, catalogue, tt):
    build = Build(tmp_path_factory.mktemp("looping"))
    entry = kit_stage(kit, catalogue, [CELL], tt, build)[CELL]
    runs = [run for run in plan_cell(entry["cell"]).runs if run.pin == "CLK"][:2]
    settings = [Setting(point.name, point_corner(tt, point).header("R"), point.slew) for point in POINTS]
    return build, entry, runs, settings


def placed(runs, settings):
    return [Placed(run, setting) for setting in settings
            for run in slewed_runs(runs, setting.header, setting.slew)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_each_placed_run_after_the_first_is_reset_to_its_point(setup, tt):
    _, entry, runs, settings = setup
    job = charge_maker(tt)(entry, placed(runs, settings), 0, "loop", 1)
    deck = job["deck"]
    assert ".temp -55" in deck and "vdd vdd 0 0.6\n" in deck
    assert "UTCAP point 0 begin\nalter @v_" in deck
    assert deck.count("\nreset\n") == 5 and deck.count("alter vdd dc=") == 5 and deck.count("option temp=") == 5
    assert "UTCAP point 1 begin\nreset\nalter vdd dc=0.6\noption temp=-55\n" in deck
    assert "UTCAP point 2 begin\nreset\nalter vdd dc=0.8\noption temp=125\n" in deck
    assert "UTCAP point 4 begin\nreset\nalter vdd dc=0.6\noption temp=125\n" in deck
    assert [point["at"] for point in job["points"]] == [setting.tag for setting in settings for _ in runs]
    assert [point["vdd"] for point in job["points"]] == [0.6, 0.6, 0.8, 0.8, 0.6, 0.6]


def test_plain_runs_keep_the_deck_of_one_corner(setup, tt):
    _, entry, runs, _ = setup
    header = tt.header("R")
    deck = charge_job(entry["cell"], entry["ports"], runs, header, tt.models, entry["netlist"], tt.osdi())["deck"]
    assert "alter vdd" not in deck and "option temp" not in deck
    assert not any("at" in point for point in charge_job(entry["cell"], entry["ports"], runs, header, tt.models,
                                                         entry["netlist"], tt.osdi())["points"])


def test_placed_and_plain_runs_do_not_share_a_session(setup, tt):
    _, entry, runs, settings = setup
    with pytest.raises(UtcapError, match="mixes runs placed at points"):
        charge_job(entry["cell"], entry["ports"], [runs[0], Placed(runs[1], settings[0])], tt.header("R"),
                   tt.models, entry["netlist"], tt.osdi())


def test_sweeps_after_the_first_are_altered_or_loaded_again(setup, tt):
    _, entry, runs, settings = setup
    values = [0.0, 0.5e-15, 1.0e-15]
    sweeps = [Placed(Sweep(values), settings[0]), Placed(Sweep(values), settings[1]),
              Placed(Sweep(values + [1.5e-15]), settings[2])]
    job = match_job(entry["cell"], entry["ports"], placed(runs, settings[:1]), tt.header("R"), tt.models,
                    entry["netlist"], entry["driver"], tt.osdi(), sweeps=sweeps)
    blocks = re.split(r"echo UTCAP point \d+ begin\n", job["deck"])[1:]
    assert blocks[2].startswith("source sweep.sp\nalter vdd dc=0.6\noption temp=-55\n")
    assert blocks[3].startswith("alter vdd dc=0.8\noption temp=125\nalter @v_sweep[pwl] = [ ")
    assert blocks[4].startswith("source sweep2.sp\nalter vdd dc=0.6\noption temp=125\n")
    assert sorted(job["files"]) == ["sweep.sp", "sweep2.sp"]
    assert ".temp -55" in job["files"]["sweep.sp"] and ".temp 125" in job["files"]["sweep2.sp"]
    assert [point.get("slew") for point in job["points"][2:]] == [20.0, 80.0, 40.0]
    assert [point["stop"] for point in job["points"][2:]] == sorted(point["stop"] for point in job["points"][2:])


def test_a_sweep_goes_with_the_runs_of_its_point(setup):
    _, _, runs, settings = setup
    items = placed(runs, settings) * 3
    sweeps = [Placed(Sweep([0.0, 1e-15]), setting) for setting in settings]
    for order in (1, -1):
        parts = session_parts(items + sweeps[::order], most=6)
        assert len(parts) == 3
        for sweep in sweeps:
            holder = next(part for part in parts if sweep in part)
            first = next(part for part in parts if any(item.setting == sweep.setting for item in part
                                                       if not isinstance(item.item, Sweep)))
            assert holder is first


def test_requests_grouped_by_cell_pins_and_process():
    requests = [Request(CELL, ("CLK",), point) for point in POINTS] + [
        Request(CELL, ("D",), POINTS[0]), Request(CELL, ("CLK",), Point("ss", 0.6, 25.0, 40.0))]
    groups = _grouped(requests)
    assert sorted(groups) == [(CELL, ("CLK",), "ss"), (CELL, ("CLK",), "tt"), (CELL, ("D",), "tt")]
    assert len(groups[(CELL, ("CLK",), "tt")]) == 3
    with pytest.raises(UtcapError, match="requested twice"):
        _grouped(requests + [Request(CELL, ("CLK",), POINTS[1])])


def test_records_split_by_their_point_and_a_stray_one_fails():
    requests = [Request(CELL, ("CLK",), point) for point in POINTS[:2]]
    records = [{"ok": True, "at": requests[1].key, "capacitance_f": 1.0},
               {"ok": False, "point": {"at": requests[0].key}}]
    split = _by_tag(records, requests)
    assert split[requests[0].key][0]["ok"] is False
    assert split[requests[1].key][0]["capacitance_f"] == 1.0
    with pytest.raises(UtcapError, match="came back from sessions of"):
        _by_tag(records + [{"ok": True, "at": "elsewhere"}], requests)
    with pytest.raises(UtcapError, match="came back from sessions of"):
        _by_tag([{"ok": True, "capacitance_f": 1.0}], requests)


# ----------------------------------------------------------------------------
# A looping session against fresh sessions
# ----------------------------------------------------------------------------

def resolution():
    """The step study's resolution of the charge and the matched values, in
    fF, from the committed TT summary of make lib."""
    text = (ROOT / "reports" / "tt" / "summary.txt").read_text()
    found = re.search(r"numerical resolution = ([0-9.]+) fF charge, ([0-9.]+) fF matched", text)
    assert found, "reports/tt/summary.txt gives no numerical resolution"
    return float(found.group(1)), float(found.group(2))


def values_by_point(results):
    found = {}
    for result in results:
        for record in result["records"]:
            assert record["ok"], record.get("faults")
            key = (record["at"], record["method"], record["edge"], record.get("label"), record.get("history"),
                   record.get("capacitance_f") if record["method"] == "sweep" else None)
            found[key] = record
    return found


def test_looping_session_against_fresh_sessions(setup, tt, capsys):
    """Charge, driven delays and the capacitor sweep of each point in one
    session that loops over three points, against a fresh session of each
    point; each within the step study's resolution."""
    build, entry, runs, settings = setup
    charge_resolution, matched_resolution = resolution()
    sweep = [k * 0.05e-15 for k in range(0, 25, 3)]

    def jobs(group, name):
        items = placed(runs, group)
        return [charge_maker(tt)(entry, items, 0, f"{name}.charge", 1),
                match_maker(tt)(entry, items + [Placed(Sweep(sweep), setting) for setting in group], 0,
                                f"{name}.match", 1)]

    loop = jobs(settings, "loop")
    fresh = [job for number, setting in enumerate(settings) for job in jobs([setting], f"fresh{number}")]
    results = run_jobs(loop + fresh, workers=4, runs_folder=build.runs("looping"))
    looped, alone = values_by_point(results[:2]), values_by_point(results[2:])
    assert looped.keys() == alone.keys()

    rows = []
    for key, record in looped.items():
        other = alone[key]
        if record["method"] == "charge":
            difference = abs(record["capacitance_f"] - other["capacitance_f"]) * 1e15
            assert difference <= charge_resolution, key
        else:
            # 0.01 fF is about 0.08 ps of driver delay (match.py), so the
            # matched resolution is held as a delay
            difference = abs(record["delay_s"] - other["delay_s"]) * 1e12
            assert difference <= matched_resolution * 8.0, key
        rows.append((key, difference))
    with capsys.disabled():
        print(f"\nlooping against fresh: {len(rows)} values, largest difference "
              f"{max(difference for _, difference in rows):.2e} (fF charge, ps delay)")

    # the points differ by far more than the resolution, so each change of
    # supply and of temperature reached the circuit
    charge = {key[0]: record["capacitance_f"] * 1e15 for key, record in looped.items()
              if key[1:4] == ("charge", "rise", runs[0].measures[0].label) and key[4] == "entered"}
    tags = [setting.tag for setting in settings]
    assert abs(charge[tags[0]] - charge[tags[2]]) > 100 * charge_resolution
    assert abs(charge[tags[1]] - charge[tags[2]]) > 100 * charge_resolution


def test_looping_and_fresh_sessions_of_a_point_are_different_cache_entries(setup, tt, tmp_path):
    from utcap.cache import Cache

    _, entry, runs, settings = setup
    cache = Cache(tmp_path / "cache")
    loop = charge_maker(tt)(entry, placed(runs, settings), 0, "loop", 1)
    fresh = charge_maker(tt)(entry, placed(runs, settings[1:2]), 0, "fresh", 1)
    again = charge_maker(tt)(entry, placed(runs, settings[1:2]), 0, "again", 1)
    assert cache.key(loop) != cache.key(fresh)
    assert cache.key(fresh) == cache.key(again)


# ----------------------------------------------------------------------------
# Transients and cost of the runs at each point
# ----------------------------------------------------------------------------

def stand_in_runner(fail_once):
    """A run_jobs that passes every run but the listed point tags, each of
    which fails once as the first run of its session."""
    failed = set()

    def run(jobs, workers=None, runs_folder=None, progress=None, cache=None, meter=None):
        results = []
        for job in jobs:
            records, broken = [], False
            for point in job["points"]:
                if not broken and point.get("at") in fail_once and point.get("at") not in failed:
                    failed.add(point.get("at"))
                    broken = True
                    records.append({"ok": False, "lost": False, "point": point, "faults": ["stand-in"]})
                elif broken:
                    records.append({"ok": False, "lost": True, "point": point, "faults": ["lost"]})
                else:
                    records.append({"ok": True, "at": point.get("at"), "level": job["level"]})
            result = {"name": job["name"], "records": records, "cpu_s": 1.0}
            if meter is not None:
                meter.add(job, result)
            results.append(result)
        return results

    return run


def test_tally_counts_every_transient_of_a_point(setup, tt, monkeypatch):
    from utcap import flow
    from utcap.flow import Task, simulate
    from utcap.spice import Meter

    build, entry, runs, settings = setup
    items = placed(runs, settings)
    tasks = [Task("loop.charge", CELL, items, charge_maker(tt))]
    for fail_once, extra in (((), 0), ((settings[1].tag,), 2)):
        monkeypatch.setattr(flow, "run_jobs", stand_in_runner(set(fail_once)))
        tally, meter = {}, Meter()
        meter.enter("anchors")
        records = simulate(tasks, {CELL: entry}, build, 1, lambda message: None, tally=tally, meter=meter)
        meter.leave()
        assert all(record["ok"] for record in records["loop.charge"])
        # the failed run again at the next level, and the run after it in
        # its session again at the same level
        expected = {setting.tag: len(runs) for setting in settings}
        if fail_once:
            expected[settings[1].tag] += extra
            expected[settings[2].tag] += len(runs)
        assert tally == expected
        counts = meter.as_dict()["anchors"]["cells"][CELL]
        assert counts["transients"] == sum(expected.values())
        assert counts["core_s"] == counts["sessions"]


def test_meter_keeps_phases_apart():
    from utcap.spice import Meter

    meter = Meter()
    job = {"cell": CELL, "points": [{}, {}, {}]}
    meter.enter("anchors")
    meter.add(job, {"cpu_s": 2.0})
    meter.add(dict(job, cell="DHLx2_ASAP7_75t_SL"), {"cpu_s": 1.0})
    meter.enter("heldout")
    meter.add(job, {"cpu_s": 0.5})
    meter.leave()
    found = meter.as_dict()
    assert found["anchors"]["cells"][CELL] == {"sessions": 1, "transients": 3, "core_s": 2.0}
    assert found["anchors"]["cells"]["DHLx2_ASAP7_75t_SL"]["core_s"] == 1.0
    assert found["heldout"]["cells"] == {CELL: {"sessions": 1, "transients": 3, "core_s": 0.5}}
    assert found["anchors"]["wall_s"] >= 0.0 and set(found) == {"anchors", "heldout"}


def test_lost_runs_go_again_one_a_session(setup, tt, monkeypatch):
    from utcap import flow
    from utcap.flow import Task, simulate

    build, entry, runs, settings = setup
    items = placed(runs, settings)
    runner = stand_in_runner({settings[0].tag})
    sizes = []

    def recording(jobs, **options):
        sizes.append([len(job["points"]) for job in jobs])
        return runner(jobs, **options)

    monkeypatch.setattr(flow, "run_jobs", recording)
    tasks = [Task("loop.charge", CELL, items, charge_maker(tt))]
    records = simulate(tasks, {CELL: entry}, build, 1, lambda message: None)
    assert all(record["ok"] for record in records["loop.charge"])
    # the first pass in one session of six runs, the five after the failed
    # run again each in a session of its own, the failed one at level 1
    assert sizes == [[len(items)], [1] * (len(items) - 1), [1]]
