# ============================================================================
# test_anchor.py   anchor deck against separate charge and driven runs
# ============================================================================

import copy
import math
import re

import pytest

from utcap import UtcapError
from utcap.anchor import anchor_job
from utcap.catalogue import load_catalogue
from utcap.charge import charge_job
from utcap.kit import prepare_netlist, subcircuit_ports
from utcap.match import DRIVEN_MAX_STEP, DRIVER, SweepPoint, match_job, matched_capacitance, sweep_values
from utcap.spice import run_jobs
from utcap.states import Run, plan_cell
from utcap.waveform import RAMP_PIECES, STEP_TIME, MeasurementError, ramp_time, source_pwl

DLL = "DLLx1_ASAP7_75t_R"
SLEW = 40.0
LADDER = sweep_values(25)[1:]
SHARED = {"vdd", "vss", "0"}

# bounds of the anchor against the separate sessions
CHARGE_SHARE = 0.002
CHARGE_FLOOR_F = 0.0005e-15
DELAY_S = 0.1e-12
MATCHED_F = 0.002e-15


@pytest.fixture(scope="module")
def cell():
    return load_catalogue().cell(DLL)


@pytest.fixture(scope="module")
def header(tt, cell):
    return tt.header(cell.flavour)


@pytest.fixture(scope="module")
def clock_runs(cell):
    """Two CLK runs whose first measured edge is at step 6 and two at step
    5, in both orders."""
    runs = plan_cell(cell, ["CLK"]).runs
    assert [min(m.step for m in run.measures) for run in (runs[0], runs[2], runs[1], runs[5])] == [6, 5, 6, 5]
    return {"charge": [runs[0], runs[2]], "driven": [runs[5], runs[1]]}


def make(kit, tt, cell, header, charge_runs, driven_runs, ladder=LADDER, slew=SLEW, netlist="/kit/DLL.sp",
         driver_netlist="/kit/INV.sp"):
    return anchor_job(cell, subcircuit_ports(kit, DLL), charge_runs, driven_runs, ladder, header, tt.models,
                      netlist, driver_netlist, tt.osdi(), slew)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def copies_of(deck):
    """Element lines of each copy, by copy number, with continuation lines
    joined."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    groups, current = {}, None
    for line in lines:
        if line.startswith(".control"):
            break
        found = re.match(r"\* copy (\d+):", line)
        if found:
            current = int(found.group(1))
            groups[current] = []
        elif current is not None and line[:1].lower() in ("v", "x", "c"):
            groups[current].append(line)
    return groups


def nodes_of(line):
    words = line.split("(")[0].split()
    return set(words[1:-1] if words[0].lower().startswith("x") else words[1:3])


def corners_of(lines, name):
    line = next(line for line in lines if line.split()[0] == name)
    values = [float(word) for word in line.split("pwl(")[1].split(")")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def ramp_starts(corners, piece):
    """Times where a run of corners piece apart begins, that is the start of
    every measured ramp."""
    starts = []
    for index in range(len(corners) - 1):
        close = abs(corners[index + 1][0] - corners[index][0] - piece) < 1e-16
        after = index > 0 and abs(corners[index][0] - corners[index - 1][0] - piece) < 1e-16
        if close and not after:
            starts.append(corners[index][0])
    return starts


def test_copy_count(kit, tt, cell, header, clock_runs):
    job = make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])
    deck = job["deck"]
    groups = copies_of(deck)
    assert sorted(groups) == [0, 1, 2, 3, 4]
    cells = [line for line in deck.splitlines() if line.split()[:1] and line.split()[-1] == DLL]
    assert [line.split()[0] for line in cells] == ["xcopy0", "xcopy1", "xcopy2", "xcopy3"]
    assert len([line for line in groups[4] if line.startswith("xsweep")]) == len(LADDER)
    assert len([line for line in groups[4] if line.startswith("cload")]) == len(LADDER)
    assert deck.count("\ntran ") == 1 and deck.count("\nwrdata ") == 1
    assert "UTCAP point 0 begin" in deck and "UTCAP point 0 end" in deck

    [point] = job["points"]
    assert point["index"] == 0
    kinds = [(part["copy"], part["measure"].__name__) for part in point["copies"]]
    assert kinds == [(0, "measure_run"), (1, "measure_run"), (2, "measure_driven"), (3, "measure_driven"),
                     (4, "measure_sweep")]


def test_no_node_shared_between_copies(kit, tt, cell, header, clock_runs):
    groups = copies_of(make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])["deck"])
    nodes = {number: set().union(*(nodes_of(line) for line in lines)) - SHARED for number, lines in groups.items()}
    assert all(nodes.values())
    for first in nodes:
        for second in nodes:
            if first < second:
                assert not nodes[first] & nodes[second], (first, second)

    # driver copies and instance names are the copy's own too
    names = [line.split()[0].lower() for lines in groups.values() for line in lines]
    assert len(names) == len(set(names))


def test_first_measured_edges_and_ladder_together(kit, tt, cell, header, clock_runs):
    job = make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])
    groups = copies_of(job["deck"])
    piece = ramp_time(header, "rise", SLEW) / RAMP_PIECES
    start = 6 * STEP_TIME

    firsts = []
    for number in range(2):
        firsts.append(ramp_starts(corners_of(groups[number], f"v_clk_copy{number}"), piece)[0])
    for number in range(2, 4):
        firsts.append(ramp_starts(corners_of(groups[number], f"v_drive_clk_copy{number}"), piece)[0])
    assert firsts == pytest.approx([start] * 4, rel=0, abs=1e-16)
    for part in job["points"][0]["copies"][:4]:
        assert min(measure["start"] for measure in part["measures"]) == pytest.approx(start, rel=0, abs=1e-16)

    # the ladder falls with them and rises one gap later
    ladder = corners_of(groups[4], "v_sweep")
    assert ramp_starts(ladder, piece) == pytest.approx([start, start + STEP_TIME], rel=0, abs=1e-16)
    assert ladder[0][1] == header.voltage and ladder[-1][1] == header.voltage
    sweep = job["points"][0]["copies"][4]
    assert sweep["starts"] == pytest.approx({"rise": start, "fall": start + STEP_TIME}, rel=0, abs=1e-16)

    # one transient at the driven step, to the ladder's end here
    tran = re.search(r"^tran 1e-12 (\S+) 0 (\S+)$", job["deck"], re.M)
    assert float(tran.group(1)) == pytest.approx(start + 2 * STEP_TIME, rel=1e-12, abs=0)
    assert float(tran.group(2)) == DRIVEN_MAX_STEP


def test_padded_copy_is_its_run_held_longer(kit, tt, cell, header, clock_runs):
    # the run of copy 1 first measures at step 5, so it is held one more step
    run = clock_runs["charge"][1]
    job = make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])
    anchored = corners_of(copies_of(job["deck"])[1], "v_clk_copy1")
    own = copy.deepcopy(run.measures)
    for measure in own:
        measure.slew = SLEW
    alone = source_pwl(run.steps, "CLK", own, header, header.nominal_slew, header.voltage)
    shifted = [alone[0]] + [(time + STEP_TIME, level) for time, level in alone[1:]]
    assert len(anchored) == len(shifted)
    flat = [value for corner in shifted for value in corner]
    assert [value for corner in anchored for value in corner] == pytest.approx(flat, rel=1e-8, abs=1e-18)


@pytest.mark.parametrize("longer", ["charge", "driven"])
def test_transient_runs_to_the_latest_copy(kit, tt, cell, header, clock_runs, longer):
    # three more steps put that copy's end past the ladder's: it holds 11
    # steps, so 10 of 200 ps, a 50 ps ramp and the 100 ps tail
    runs = {kind: [copy.deepcopy(run) for run in found] for kind, found in clock_runs.items()}
    runs[longer][0].steps += [dict(runs[longer][0].steps[-1]) for _ in range(3)]
    job = make(kit, tt, cell, header, runs["charge"], runs["driven"])
    tran = re.search(r"^tran 1e-12 (\S+) ", job["deck"], re.M)
    assert float(tran.group(1)) == pytest.approx(2150e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_alignment_takes_the_latest_first_edge_in_either_order(kit, tt, cell, header, clock_runs, order):
    by_step = {5: clock_runs["charge"][1], 6: clock_runs["charge"][0]}
    job = make(kit, tt, cell, header, [by_step[order[0]]], [by_step[order[1]]])
    for part in job["points"][0]["copies"][:2]:
        assert min(measure["start"] for measure in part["measures"]) == pytest.approx(6 * STEP_TIME, rel=0, abs=1e-16)
    assert clock_runs["charge"][1].measures[0].step == 5


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

def test_no_copies_fail(kit, tt, cell, header):
    with pytest.raises(UtcapError, match=f"^{DLL}: the anchor holds no charge run and no driven run"):
        make(kit, tt, cell, header, [], [])


@pytest.mark.parametrize("kind", ["charge", "driven"])
def test_run_without_measured_edge_fails(kit, tt, cell, header, clock_runs, kind):
    runs = {name: list(found) for name, found in clock_runs.items()}
    bare = copy.deepcopy(runs[kind][1])
    bare.measures = []
    runs[kind][1] = bare
    with pytest.raises(UtcapError, match=f"^{DLL}: {kind} run 1 \\(pin CLK\\) has no measured edge"):
        make(kit, tt, cell, header, runs["charge"], runs["driven"])


def test_run_of_another_cell_fails(kit, tt, cell, header, clock_runs):
    other = copy.deepcopy(clock_runs["driven"][0])
    other.cell = "DHLx1_ASAP7_75t_R"
    with pytest.raises(UtcapError, match=f"^{DLL}: driven run 0 is a run of DHLx1_ASAP7_75t_R"):
        make(kit, tt, cell, header, clock_runs["charge"], [other])


def test_run_of_a_pin_the_cell_lacks_fails(kit, tt, cell, header, clock_runs):
    other = copy.deepcopy(clock_runs["charge"][0])
    other.pin = "SE"
    with pytest.raises(UtcapError, match=f"^{DLL}: charge run 0 measures SE"):
        make(kit, tt, cell, header, [other], [])


@pytest.mark.parametrize("step, good", [(0, False), (1, True), (7, True), (8, False)])
def test_measured_step_inside_the_run(kit, tt, cell, header, clock_runs, step, good):
    run = copy.deepcopy(clock_runs["charge"][0])
    assert len(run.steps) == 8
    run.measures = run.measures[:1]
    run.measures[0].step = step
    if good:
        make(kit, tt, cell, header, [run], [])
    else:
        with pytest.raises(UtcapError, match=f"^{DLL}: charge run 0 \\(pin CLK\\) measures step {step} of its 8"):
            make(kit, tt, cell, header, [run], [])


def test_empty_ladder_fails(kit, tt, cell, header, clock_runs):
    with pytest.raises(UtcapError, match=f"^{DLL}: the anchor's capacitor ladder is empty"):
        make(kit, tt, cell, header, clock_runs["charge"], [], ladder=[])


@pytest.mark.parametrize("value", [0.0, -0.05e-15, math.inf, math.nan, None, "0.05f"])
def test_ladder_value_not_positive_and_finite_fails(kit, tt, cell, header, clock_runs, value):
    with pytest.raises(UtcapError, match=f"^{DLL}: the capacitor ladder holds .* not a positive finite value"):
        make(kit, tt, cell, header, clock_runs["charge"], [], ladder=LADDER[:3] + [value])


def test_smallest_positive_ladder_value_passes(kit, tt, cell, header, clock_runs):
    job = make(kit, tt, cell, header, clock_runs["charge"], [], ladder=[1e-21])
    assert job["points"][0]["copies"][-1]["sweep"] == [1e-21]


@pytest.mark.parametrize("slew", [0.0, -40.0, math.nan])
def test_slew_not_positive_fails(kit, tt, cell, header, clock_runs, slew):
    with pytest.raises(UtcapError, match=f"^{DLL}: the anchor slew"):
        make(kit, tt, cell, header, clock_runs["charge"], [], slew=slew)


def test_missing_waveform_fails_naming_the_copy(kit, tt, cell, header, clock_runs, tmp_path):
    [point] = make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])["points"]
    with pytest.raises(MeasurementError, match=r"^anchor copy 0: waveform .*anchor\.dat was not written"):
        point["measure"](tmp_path / "anchor.dat", point)


def test_inputs_are_left_unchanged(kit, tt, cell, header, clock_runs):
    before = copy.deepcopy(clock_runs)
    make(kit, tt, cell, header, clock_runs["charge"], clock_runs["driven"])
    assert clock_runs == before


# ----------------------------------------------------------------------------
# Anchor against separate sessions in ngspice
# ----------------------------------------------------------------------------

def sweep_curve(records, edge):
    return [SweepPoint(record["capacitance_f"], record["delay_s"]) for record in records
            if record["method"] == "sweep" and record["edge"] == edge]


def key(record):
    return record["pin"], record["edge"], record["label"], record["history"]


def test_anchor_matches_separate_sessions(kit, tt, cell, header, clock_runs, tmp_path):
    netlists = tmp_path / "netlists"
    netlist = prepare_netlist(kit, DLL, netlists).resolve()
    driver_netlist = prepare_netlist(kit, DRIVER, netlists).resolve()
    ports = subcircuit_ports(kit, DLL)
    charge_runs, driven_runs = clock_runs["charge"], clock_runs["driven"]
    jobs = [
        make(kit, tt, cell, header, charge_runs, driven_runs, netlist=netlist, driver_netlist=driver_netlist),
        charge_job(cell, ports, charge_runs, header, tt.models, netlist, tt.osdi(), slew=SLEW, name="charge"),
        match_job(cell, ports, driven_runs, header, tt.models, netlist, driver_netlist, tt.osdi(), name="match",
                  sweep=sweep_values(25), slew=header.nominal_slew, sweep_slew=SLEW),
    ]
    results = run_jobs(jobs, workers=3, runs_folder=tmp_path / "runs")
    anchor, charge, match = ([record for record in result["records"]] for result in results)
    for found in (anchor, charge, match):
        assert all(record["ok"] for record in found), [record.get("faults") for record in found]
    assert [len([r for r in anchor if r["method"] == method]) for method in ("charge", "driven", "sweep")] == \
           [4, 4, 2 * len(LADDER)]
    assert {r["copy"] for r in anchor if r["method"] == "charge"} == {0, 1}
    assert {r["copy"] for r in anchor if r["method"] == "driven"} == {2, 3}
    assert {r["copy"] for r in anchor if r["method"] == "sweep"} == {4}

    # each copy checked its own output: Q is low in the charge states, high in the driven
    for record in anchor:
        if record["method"] == "charge":
            assert abs(record["checked_v"]["Q"] - header.voltage * record["state"]["IQ"]) < 0.07
        elif record["method"] == "driven":
            [(name, volt)] = record["checked_v"].items()
            assert name == f"xcopy{record['copy']}:Q"
            assert abs(volt - header.voltage * record["state"]["IQ"]) < 0.07
    assert {r["state"]["IQ"] for r in anchor if r["method"] == "charge"} == {0}
    assert {r["state"]["IQ"] for r in anchor if r["method"] == "driven"} == {1}

    anchored = {(r["method"], *key(r)): r for r in anchor if r["method"] != "sweep"}
    lines, misses = [], []
    for record in charge:
        other = anchored[("charge", *key(record))]
        difference = other["capacitance_f"] - record["capacitance_f"]
        bound = max(CHARGE_SHARE * record["capacitance_f"], CHARGE_FLOOR_F)
        lines.append(f"charge {' '.join(map(str, key(record)))}: {record['capacitance_f'] * 1e15:.5f} fF alone, "
                     f"{other['capacitance_f'] * 1e15:.5f} fF anchored, {difference * 1e15:+.5f} fF "
                     f"({difference / record['capacitance_f'] * 100:+.4f} %)")
        if abs(difference) > bound:
            misses.append(lines[-1])
    for record in (r for r in match if r["method"] == "driven"):
        other = anchored[("driven", *key(record))]
        delay = other["delay_s"] - record["delay_s"]
        alone = matched_capacitance(record["delay_s"], sweep_curve(match, record["edge"]))
        together = matched_capacitance(other["delay_s"], sweep_curve(anchor, record["edge"]))
        lines.append(f"driven {' '.join(map(str, key(record)))}: delay {record['delay_s'] * 1e12:.4f} ps alone, "
                     f"{delay * 1e12:+.4f} ps anchored; matched {alone * 1e15:.5f} fF alone, "
                     f"{(together - alone) * 1e15:+.5f} fF anchored")
        if abs(delay) > DELAY_S or abs(together - alone) > MATCHED_F:
            misses.append(lines[-1])
    ladder = {(r["edge"], r["capacitance_f"]): r["delay_s"] for r in anchor if r["method"] == "sweep"}
    sweep = {(r["edge"], r["capacitance_f"]): r["delay_s"] for r in match if r["method"] == "sweep"}
    worst = max(abs(ladder[point] - sweep[point]) for point in ladder)
    lines.append(f"ladder against sweep: largest delay difference {worst * 1e12:.4f} ps over {len(ladder)} points")
    lines.append(f"cpu: anchor {results[0]['cpu_s']:.1f} s, charge {results[1]['cpu_s']:.1f} s, "
                 f"match {results[2]['cpu_s']:.1f} s")
    print("\n" + "\n".join(lines))
    assert not misses, misses
