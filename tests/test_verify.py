# ============================================================================
# test_verify.py   the direct runs' items, states, readers and failures
# ============================================================================

from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.flow import Build
from utcap.liberty import read_ranges, read_written
from utcap.states import ENTERED, TOGGLED, measure_key, plan_cell, sequence_text
from utcap.verify import (
    CellReport,
    Direct,
    Item,
    characteriser_class,
    coverage_items,
    direct_values,
    edge_sense_item,
    entry,
    failed_runs,
    read_cell_report,
    read_resolution,
    tolerance_ff,
    value_item,
    value_ratio,
    worst,
    written_library,
)
from utcap.verify_states import NO_ENTERED, NO_TOGGLED, TRANSPARENT, derive, direct_runs

CASES = Path(__file__).parent / "cases"
DLL = "DLLx1_ASAP7_75t_R"


# ----------------------------------------------------------------------------
# Value ratio: 5 % or 0.03 fF, whichever is larger
# ----------------------------------------------------------------------------

def test_five_percent_part_decides():
    # 5 % of 1.0 fF is 0.05 fF, above 0.03 fF
    assert tolerance_ff(1.0) == pytest.approx(0.05, rel=1e-6, abs=0)
    assert value_item("C", "P", "rise", "capacitance", 1.05, Direct(1.0, "s", ENTERED)).passed
    assert value_ratio(1.05, 1.0) == 1.0
    assert value_ratio(1.04, 1.0) == pytest.approx(0.8, rel=1e-6, abs=0)
    past = value_item("C", "P", "rise", "capacitance", 1.0501, Direct(1.0, "s", ENTERED))
    assert not past.passed and past.ratio == pytest.approx(1.002, rel=1e-6, abs=0)


def test_femtofarad_part_decides():
    # 5 % of 0.4 fF is 0.02 fF, below 0.03 fF
    assert tolerance_ff(0.4) == pytest.approx(0.03, rel=1e-6, abs=0)
    assert value_ratio(0.43, 0.4) == 1.0
    assert value_item("C", "P", "fall", "capacitance", 0.43, Direct(0.4, "s", ENTERED)).passed
    assert value_item("C", "P", "fall", "capacitance", 0.38, Direct(0.4, "s", ENTERED)).passed
    past = value_item("C", "P", "fall", "capacitance", 0.4301, Direct(0.4, "s", ENTERED))
    assert not past.passed and past.ratio == pytest.approx(1.00333, rel=1e-4, abs=0)


def test_value_written_below_direct_fails_too():
    assert not value_item("C", "P", "rise", "capacitance", 0.9499, Direct(1.0, "s", ENTERED)).passed


def test_picofarad_value_fails():
    # a femtofarad number read as picofarad is 1000 times the direct value
    item = value_item("C", "CLK", "rise", "capacitance", 462.6, Direct(0.4626, "D=0 IQ=0", ENTERED))
    assert not item.passed
    assert item.line().startswith("fail C/CLK rise value: capacitance written 462.6")


# ----------------------------------------------------------------------------
# Worst selection
# ----------------------------------------------------------------------------

def _item(ratio, pin="P"):
    return Item("C", pin, "rise", "value", ratio <= 1, "", ratio)


def test_worst_item_in_both_orders():
    assert worst([_item(0.2, "A"), _item(0.7, "B")]).pin == "B"
    assert worst([_item(0.7, "B"), _item(0.2, "A")]).pin == "B"


def test_worst_skips_items_without_ratio():
    assert worst([Item("C", "P", "rise/fall", "edge sense", False, ""), _item(0.1)]).ratio == 0.1


def test_worst_of_nothing_fails():
    with pytest.raises(UtcapError, match="judged no written value"):
        worst([Item("C", "P", "rise", "coverage", True, "")])


def _record(pin, edge, label, femto, history=ENTERED):
    return {"cell": "C", "pin": pin, "edge": edge, "label": label, "history": history, "capacitance_f": femto * 1e-15}


@pytest.mark.parametrize("first,second", [(0.50, 0.52), (0.52, 0.50)])
def test_largest_charge_state_in_both_orders(first, second):
    charge = [_record("D", "rise", "s1", first), _record("D", "rise", "s2", second),
              _record("D", "fall", "s1", second - 0.1), _record("D", "fall", "s2", first - 0.1)]
    found = direct_values(charge, [], [])
    rise, fall = found[("D", "rise")]["capacitance"], found[("D", "fall")]["capacitance"]
    assert rise.value_ff == pytest.approx(0.52, rel=1e-6, abs=0)
    assert rise.label == ("s2" if second > first else "s1")
    assert fall.value_ff == pytest.approx(0.42, rel=1e-6, abs=0)
    assert fall.label == ("s1" if second > first else "s2")


@pytest.mark.parametrize("order", [0, 1])
def test_range_ends_in_both_orders(order):
    # s1: matched 0.40, fast 0.38 (fast is the lower one); s2: matched 0.45, fast 0.47
    matched = [_record("D", "fall", "s1", 0.40), _record("D", "fall", "s2", 0.45)]
    fast = [_record("D", "fall", "s1", 0.38), _record("D", "fall", "s2", 0.47)]
    if order:
        matched.reverse()
        fast.reverse()
    found = direct_values([], fast, matched)[("D", "fall")]
    assert found["range lower end"].value_ff == pytest.approx(0.38, rel=1e-6, abs=0)
    assert found["range lower end"].label == "s1"
    assert found["range upper end"].value_ff == pytest.approx(0.45, rel=1e-6, abs=0)
    assert found["range upper end"].label == "s2"


def test_lower_end_from_matched_where_it_is_smaller():
    matched = [_record("D", "rise", "s1", 0.40), _record("D", "rise", "s2", 0.36)]
    fast = [_record("D", "rise", "s1", 0.41), _record("D", "rise", "s2", 0.39)]
    found = direct_values([], fast, matched)[("D", "rise")]
    assert found["range lower end"].value_ff == pytest.approx(0.36, rel=1e-6, abs=0)
    assert found["range lower end"].label == "s2"


def test_range_end_without_fast_state_fails():
    with pytest.raises(UtcapError, match="no fastest-slew charge value in state s2"):
        direct_values([], [_record("D", "rise", "s1", 0.4)],
                      [_record("D", "rise", "s1", 0.4), _record("D", "rise", "s2", 0.4)])


def test_range_end_without_fast_history_fails():
    # the same state's fast value of the other history does not stand in
    with pytest.raises(UtcapError, match=r"state s1 \(toggled\)"):
        direct_values([], [_record("D", "rise", "s1", 0.4)],
                      [_record("D", "rise", "s1", 0.4), _record("D", "rise", "s1", 0.4, TOGGLED)])


@pytest.mark.parametrize("order", [0, 1])
def test_histories_of_one_state_in_both_orders(order):
    # toggled has the larger charge and the least lower end, entered the largest upper end
    charge = [_record("D", "fall", "s", 0.50), _record("D", "fall", "s", 0.42, TOGGLED)]
    matched = [_record("D", "fall", "s", 0.41), _record("D", "fall", "s", 0.39, TOGGLED)]
    fast = [_record("D", "fall", "s", 0.40), _record("D", "fall", "s", 0.38, TOGGLED)]
    if order:
        for records in (charge, matched, fast):
            records.reverse()
    found = direct_values(charge, fast, matched)[("D", "fall")]
    assert (found["capacitance"].value_ff, found["capacitance"].history) == (pytest.approx(0.50, rel=1e-9, abs=0),
                                                                            ENTERED)
    assert (found["range lower end"].value_ff, found["range lower end"].history) == \
        (pytest.approx(0.38, rel=1e-9, abs=0), TOGGLED)
    assert (found["range upper end"].value_ff, found["range upper end"].history) == \
        (pytest.approx(0.41, rel=1e-9, abs=0), ENTERED)


# ----------------------------------------------------------------------------
# Edge sense
# ----------------------------------------------------------------------------

DIRECT = {"rise": Direct(1.00, "a", ENTERED), "fall": Direct(0.90, "b", ENTERED)}


def test_swapped_edges_fail():
    item = edge_sense_item("C", "SE", "capacitance", {"rise": 0.90, "fall": 1.00}, DIRECT, 0.01)
    assert not item.passed and item.kind == "edge sense"


def test_kept_order_passes():
    assert edge_sense_item("C", "SE", "capacitance", {"rise": 1.00, "fall": 0.90}, DIRECT, 0.01).passed


def test_fall_larger_swapped_fails():
    direct = {"rise": Direct(0.90, "a", ENTERED), "fall": Direct(1.00, "b", ENTERED)}
    assert not edge_sense_item("C", "SE", "capacitance", {"rise": 1.00, "fall": 0.90}, direct, 0.01).passed
    assert edge_sense_item("C", "SE", "capacitance", {"rise": 0.90, "fall": 1.00}, direct, 0.01).passed


def test_equal_written_values_fail_where_the_direct_gap_counts():
    assert not edge_sense_item("C", "SE", "capacitance", {"rise": 0.95, "fall": 0.95}, DIRECT, 0.01).passed


def test_gap_below_resolution_is_not_judged():
    direct = {"rise": Direct(1.000, "a", ENTERED), "fall": Direct(0.995, "b", ENTERED)}
    assert edge_sense_item("C", "SE", "capacitance", {"rise": 0.995, "fall": 1.000}, direct, 0.01).passed


def test_gap_just_past_resolution_is_judged():
    direct = {"rise": Direct(1.0102, "a", ENTERED), "fall": Direct(1.0, "b", ENTERED)}
    assert not edge_sense_item("C", "SE", "capacitance", {"rise": 1.0, "fall": 1.0102}, direct, 0.01).passed


# ----------------------------------------------------------------------------
# Reachable states and coverage
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch(catalogue):
    return catalogue.cell(DLL)


def test_latch_states(latch):
    found = derive(latch)
    kept = {(c.pin, c.edge, c.label, c.history) for c in found if c.kept}
    dropped = {(c.pin, c.edge, c.label, c.history): c.reason for c in found if not c.kept}
    assert ("CLK", "rise", "D=0 IQ=0", ENTERED) in kept and ("CLK", "rise", "D=0 IQ=1", ENTERED) not in kept
    assert dropped[("CLK", "rise", "D=0 IQ=1", ENTERED)] == TRANSPARENT
    assert dropped[("CLK", "rise", "D=0 IQ=1", TOGGLED)] == TRANSPARENT
    assert dropped[("D", "rise", "CLK=1 IQ=1", ENTERED)] == NO_ENTERED
    assert dropped[("CLK", "fall", "D=0 IQ=1", TOGGLED)] == NO_TOGGLED
    assert len(kept) == 20 and len(dropped) == 12


def test_runs_carry_every_kept_state(latch):
    found = derive(latch)
    runs = direct_runs(latch, found)
    measured = sorted(measure_key(m) for run in runs for m in run.measures)
    assert measured == sorted((c.pin, c.edge, c.label, c.history) for c in found if c.kept)
    for run in runs:
        for measure in run.measures:
            before = run.steps[measure.step - 1]
            assert before[measure.pin] == (0 if measure.edge == "rise" else 1)
            assert run.steps[measure.step][measure.pin] == (1 if measure.edge == "rise" else 0)


def test_async_cell_drops_by_clear_and_preset(catalogue):
    reasons = {c.reason for c in derive(catalogue.cell("DFFASRHQNx1_ASAP7_75t_R")) if not c.kept}
    assert reasons == {"clear and preset are both asserted", "clear is asserted", "preset is asserted",
                       NO_ENTERED, NO_TOGGLED}


@pytest.mark.parametrize("name", [
    "DFFHQNx3_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_L", "DFFHQNx3_ASAP7_75t_SL",
    "SDFLx2_ASAP7_75t_R", "SDFLx2_ASAP7_75t_L", "SDFLx2_ASAP7_75t_SL",
    "DHLx2_ASAP7_75t_R", "DHLx2_ASAP7_75t_L", "DHLx2_ASAP7_75t_SL",
    "DLLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_L", "DLLx1_ASAP7_75t_SL",
    "ICGx4_ASAP7_75t_R", "ICGx4_ASAP7_75t_L", "ICGx4_ASAP7_75t_SL",
    "DFFASRHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_L", "DFFASRHQNx1_ASAP7_75t_SL",
    "INVx1_ASAP7_75t_R",
])
def test_characteriser_and_verify_agree(catalogue, name):
    # two codes of one rule: the same states, histories, sequences, checks and reasons
    cell = catalogue.cell(name)
    plan = plan_cell(cell)
    ours = {measure_key(m): (sequence_text(run.steps, m.step), m.expect) for run in plan.runs for m in run.measures}
    theirs = {}
    for run in direct_runs(cell, derive(cell)):
        for m in run.measures:
            theirs[measure_key(m)] = (sequence_text(run.steps, m.step), m.expect)
    assert ours == theirs
    assert {key: text for key, (text, _) in ours.items()} == \
        {(c.pin, c.edge, c.label, c.history): c.sequence for c in derive(cell) if c.kept}
    dropped = {}
    for item in plan.dropped:
        for history in [item.history] if item.history else [ENTERED, TOGGLED]:
            dropped[(item.pin, item.edge, item.label, history)] = characteriser_class(item.reason)
    assert dropped == {(c.pin, c.edge, c.label, c.history): c.reason for c in derive(cell) if not c.kept}


def test_unknown_reason_has_no_class():
    assert characteriser_class("no sequence of input changes holds this value here").startswith("unknown")
    assert characteriser_class("no toggled sequence: no entered sequence followed by a rise") == NO_TOGGLED
    assert characteriser_class("no entered sequence holds D at 0") == NO_ENTERED


def _agreeing_report(cell):
    found = derive(cell)
    report = CellReport()
    reasons = {TRANSPARENT: "the latch is transparent (!CLK) at CLK=0 D=0, so it follows D",
               NO_ENTERED: "no entered sequence holds D at 0 through the last clock edge and leaves IQ=1",
               NO_TOGGLED: "no toggled sequence: no entered sequence followed by a rise of CLK leaves IQ=1"}
    for c in found:
        key = (c.pin, c.edge, c.history, c.label)
        if c.kept:
            report.measured.add(key)
            report.sequences[key] = c.sequence
        else:
            report.dropped[key] = reasons[c.reason]
    return found, report


def test_coverage_agrees(latch):
    found, report = _agreeing_report(latch)
    assert all(item.passed for item in coverage_items(latch, found, report))


def test_coverage_missing_state_fails(latch):
    found, report = _agreeing_report(latch)
    report.measured.discard(("CLK", "fall", ENTERED, "D=1 IQ=0"))
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert [(item.pin, item.edge) for item in failed] == [("CLK", "fall")]
    assert "D=1 IQ=0 (entered) is reachable but not in the characteriser's report" in failed[0].text


def test_coverage_missing_history_fails(latch):
    # the entered value of the state stands, its toggled one is missing
    found, report = _agreeing_report(latch)
    report.measured.discard(("D", "fall", TOGGLED, "CLK=0 IQ=1"))
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert [(item.pin, item.edge) for item in failed] == [("D", "fall")]
    assert "CLK=0 IQ=1 (toggled) is reachable" in failed[0].text


def test_coverage_other_sequence_fails(latch):
    # the same state and history entered through another order of inputs
    found, report = _agreeing_report(latch)
    key = ("CLK", "fall", ENTERED, "D=1 IQ=0")
    report.sequences[key] = "CLK=0,D=1 200:CLK=1 1000:CLK=0*"
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert [(item.pin, item.edge) for item in failed] == [("CLK", "fall")]
    assert "ran as 'CLK=0,D=1 200:CLK=1 1000:CLK=0*' in the characteriser, where the rule gives " \
           "'CLK=0,D=0 200:CLK=1 400:D=1 1000:CLK=0*'" in failed[0].text


def test_coverage_dropped_reachable_state_fails(latch):
    found, report = _agreeing_report(latch)
    key = ("D", "rise", ENTERED, "CLK=1 IQ=0")
    report.measured.discard(key)
    report.dropped[key] = "no entered sequence holds D at 0 through the last clock edge and leaves IQ=0"
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert len(failed) == 1 and "characteriser dropped it" in failed[0].text


def test_coverage_other_reason_fails(latch):
    found, report = _agreeing_report(latch)
    key = ("CLK", "rise", ENTERED, "D=0 IQ=1")
    report.dropped[key] = "no entered sequence holds CLK at 0 through the last clock edge and leaves IQ=1"
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert len(failed) == 1 and "by the characteriser because no entered sequence" in failed[0].text


def test_coverage_measured_unreachable_state_fails(latch):
    found, report = _agreeing_report(latch)
    key = ("CLK", "fall", TOGGLED, "D=0 IQ=1")
    del report.dropped[key]
    report.measured.add(key)
    report.sequences[key] = "CLK=0,D=0 200:CLK=1 1000:CLK=0 1200:CLK=1 1400:CLK=0*"
    failed = [item for item in coverage_items(latch, found, report) if not item.passed]
    assert len(failed) == 1 and "verify drops it" in failed[0].text


# ----------------------------------------------------------------------------
# The characteriser's report and the resolution
# ----------------------------------------------------------------------------

REPORT = CASES / "verify_report_DLLx1.txt"


def test_report_read(latch):
    report = read_cell_report(REPORT, latch)
    found = derive(latch)
    assert report.measured == {(c.pin, c.edge, c.history, c.label) for c in found if c.kept}
    assert report.sequences == {(c.pin, c.edge, c.history, c.label): c.sequence for c in found if c.kept}
    assert set(report.dropped) == {(c.pin, c.edge, c.history, c.label) for c in found if not c.kept}
    assert all(item.passed for item in coverage_items(latch, found, report))


def test_report_missing(latch, tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        read_cell_report(tmp_path / "none.txt", latch)


def test_report_garbled_line(latch, tmp_path):
    text = REPORT.read_text().replace("CLK     fall  entered  D=0 IQ=0", "CLK     fall  entered  D=0 IQ=0 x", 1)
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(UtcapError, match="cannot read the state line"):
        read_cell_report(tmp_path / "r.txt", latch)


@pytest.mark.parametrize("old, new, words", [
    ("CLK     fall  entered  D=0 IQ=0", "CLK     fall  rested   D=0 IQ=0", "cannot read the line"),
    ("CLK     fall  entered  D=0 IQ=0", "QN      fall  entered  D=0 IQ=0", "cannot read the line"),
    ("  CLK fall entered D=0 IQ=0: CLK=0", "  CLK fall rested D=0 IQ=0: CLK=0", "cannot read the line"),
    ("  CLK fall entered D=0 IQ=0: CLK=0", "  CLK fall entered D=0 IQ=0 CLK=0", "cannot read the sequence line"),
    ("  CLK rise both D=0 IQ=1: the", "  QN rise both D=0 IQ=1: the", "cannot read the line"),
    ("  CLK rise both D=0 IQ=1: the", "  CLK lift both D=0 IQ=1: the", "cannot read the line"),
    ("  CLK rise both D=0 IQ=1: the", "  CLK rise D=0 IQ=1 the", "cannot read the dropped line"),
])
def test_report_garbled_section_lines(latch, tmp_path, old, new, words):
    # an unknown pin, edge or history must fail in every section, whatever the other tokens
    text = REPORT.read_text()
    assert old in text
    (tmp_path / "r.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(UtcapError, match=words):
        read_cell_report(tmp_path / "r.txt", latch)


def test_report_sequence_missing_fails(latch, tmp_path):
    lines = [line for line in REPORT.read_text().splitlines() if not line.startswith("  CLK fall entered D=0 IQ=0:")]
    (tmp_path / "r.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(UtcapError, match="do not list exactly the measured states"):
        read_cell_report(tmp_path / "r.txt", latch)


def test_report_without_dropped_list(latch, tmp_path):
    text = REPORT.read_text()
    (tmp_path / "r.txt").write_text(text[:text.index("dropped combinations")])
    with pytest.raises(UtcapError, match="lacks its state table"):
        read_cell_report(tmp_path / "r.txt", latch)


def test_resolution_read(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("corner tt: 19 cells written\nnumerical resolution = 0.00004 fF charge, 0.00038 fF matched "
                    "(DFFHQNx3_ASAP7_75t_R CLK, every step control halved)\n")
    assert read_resolution(path) == (0.00004, 0.00038)


def test_resolution_missing_line(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("step study not run: the runs of X failed\n")
    with pytest.raises(UtcapError, match="no numerical resolution"):
        read_resolution(path)


def test_resolution_missing_file(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        read_resolution(tmp_path / "summary.txt")


# ----------------------------------------------------------------------------
# Written Liberty, netlists and failed runs
# ----------------------------------------------------------------------------

LIB = CASES / "verify_DLLx1.lib"


def test_written_femtofarad():
    values = read_written(LIB)[DLL]
    assert 0.3 < values["CLK"]["rise"] < 0.7


def test_written_picofarad_scales(tmp_path):
    path = tmp_path / f"{DLL}.lib"
    path.write_text(LIB.read_text().replace("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"))
    femto, pico = read_written(LIB)[DLL], read_written(path)[DLL]
    assert pico["D"]["fall"] == pytest.approx(1000 * femto["D"]["fall"], rel=1e-6, abs=0)
    assert read_ranges(path)[DLL]["CLK"]["rise"][1] == pytest.approx(1000 * read_ranges(LIB)[DLL]["CLK"]["rise"][1], rel=1e-6, abs=0)


def test_written_without_unit_fails(tmp_path):
    path = tmp_path / f"{DLL}.lib"
    path.write_text(LIB.read_text().replace("  capacitive_load_unit (1,ff);\n", ""))
    with pytest.raises(UtcapError, match="has no capacitive_load_unit"):
        written_library(tmp_path)


def test_written_garbled_fails(tmp_path):
    path = tmp_path / f"{DLL}.lib"
    text = LIB.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(UtcapError, match="cannot be parsed"):
        written_library(tmp_path)


def test_written_cell_missing_fails(tmp_path):
    (tmp_path / f"{DLL}.lib").write_text(LIB.read_text())
    with pytest.raises(UtcapError, match="no written Liberty of DHLx2_ASAP7_75t_R"):
        written_library(tmp_path, ["DHLx2_ASAP7_75t_R"])


def test_missing_netlist_fails(kit, catalogue, tt, tmp_path):
    with pytest.raises(UtcapError, match=f"netlist .*{DLL}.sp does not exist"):
        entry(kit, catalogue, DLL, tt, Build(tmp_path))


def test_failed_run_fails():
    record = {
        "ok": False,
        "point": {"cell": DLL, "pin": "CLK", "measures": [{"edge": "rise", "label": "D=0 IQ=0", "history": ENTERED}]},
        "faults": ["timestep too small"],
        "deck": "build/runs/verify/failed/session.sp",
        "log": "build/runs/verify/failed/session.log",
    }
    with pytest.raises(UtcapError) as error:
        failed_runs(DLL, [record])
    text = str(error.value)
    assert "the direct runs failed" in text and "rise D=0 IQ=0 entered" in text and "timestep too small" in text


# ----------------------------------------------------------------------------
# One cell judged, and its report
# ----------------------------------------------------------------------------

def test_judged_cell_and_report(latch, tmp_path):
    from utcap.verify import QUANTITIES, judge_cell, write_report

    found, report = _agreeing_report(latch)
    direct = {(pin, edge): {quantity: Direct(0.40 + (0.05 if edge == "rise" else 0) + 0.01 * n, "D=0 IQ=0", ENTERED)
                            for n, (quantity, _) in enumerate(QUANTITIES)}
              for pin in latch.inputs for edge in ("rise", "fall")}
    written = {pin: {"rise": 0.40, "fall": 0.45} for pin in latch.inputs}
    ranges = {pin: {"rise": (0.46, 0.47), "fall": (0.41, 0.42)} for pin in latch.inputs}
    items = judge_cell(latch, written, ranges, direct, found, report, (0.00004, 0.00038))
    failed = [item.line() for item in items if not item.passed]
    # the charge values are swapped: 0.05 fF is past 0.03 fF on both edges, and the order is wrong
    assert "fail DLLx1_ASAP7_75t_R/CLK fall value: capacitance written 0.45000 fF, direct 0.40000 fF" in failed[0]
    assert "fail DLLx1_ASAP7_75t_R/CLK rise value: capacitance written 0.40000 fF, direct 0.45000 fF" in failed[1]
    assert len([line for line in failed if " value: " in line]) == 4
    assert len([line for line in failed if "edge sense: capacitance" in line]) == 2
    assert len(failed) == 6
    write_report({latch.name: items}, {latch.name: found}, tmp_path / "verify.txt", "test")
    text = (tmp_path / "verify.txt").read_text()
    assert "failed items: 6" in text and "DLLx1_ASAP7_75t_R: 12 dropped" in text
    assert "  CLK rise entered D=0 IQ=1: the storage element is transparent" in text


def test_pins_narrow_the_items(latch):
    from utcap.verify import QUANTITIES, judge_cell

    found, report = _agreeing_report(latch)
    found = [c for c in found if c.pin == "CLK"]
    direct = {("CLK", edge): {quantity: Direct(0.4, "D=0 IQ=0", ENTERED) for quantity, _ in QUANTITIES} for edge in ("rise", "fall")}
    written = {pin: {"rise": 0.4, "fall": 0.4} for pin in latch.inputs}
    ranges = {pin: {"rise": (0.4, 0.4), "fall": (0.4, 0.4)} for pin in latch.inputs}
    items = judge_cell(latch, written, ranges, direct, found, report, (0.00004, 0.00038), ["CLK"])
    assert {item.pin for item in items} == {"CLK"}
    assert len(items) == 6 + 3 + 2 and all(item.passed for item in items)


def _small_build(root):
    build = Build(root)
    for folder in (build.lib("tt"), build.reports("tt")):
        folder.mkdir(parents=True)
    (build.lib("tt") / f"{DLL}.lib").write_text(LIB.read_text())
    (build.reports("tt") / f"{DLL}.txt").write_text(REPORT.read_text())
    (build.reports("tt") / "summary.txt").write_text("numerical resolution = 0.00004 fF charge, 0.00038 fF matched\n")
    return build


def test_unknown_pin_fails(kit, catalogue, tt, tmp_path):
    from utcap.verify import verify

    with pytest.raises(UtcapError, match=f"{DLL} has no input pin SE"):
        verify(kit, catalogue, _small_build(tmp_path), tt, [DLL], pins=["SE"])


def test_verify_without_netlists_fails(kit, catalogue, tt, tmp_path):
    from utcap.verify import verify

    with pytest.raises(UtcapError, match="does not exist; run utcap characterise first"):
        verify(kit, catalogue, _small_build(tmp_path), tt, [DLL])


def test_one_parse_gives_values_and_ranges():
    from utcap.liberty import read_written_and_ranges

    assert read_written_and_ranges(LIB) == (read_written(LIB), read_ranges(LIB))


@pytest.mark.parametrize("order", [0, 1])
def test_largest_ratios_in_both_orders(order):
    from utcap.verify import largest_ratios

    items = [_item(0.2, "A"), _item(0.7, "B"), _item(0.5, "C")]
    if order:
        items.reverse()
    assert [item.pin for item in largest_ratios(items + [Item("C", "E", "rise", "coverage", True, "")], 2)] == \
        ["B", "C"]


# ----------------------------------------------------------------------------
# The direct runs' sweep grows by count
# ----------------------------------------------------------------------------

def _sweep(values, edges=("rise", "fall")):
    # 10 ps plus 10 ps a fF
    return [{"ok": True, "method": "sweep", "edge": edge, "capacitance_f": value, "delay_s": 10e-12 + value * 1e4}
            for value in values for edge in edges]


def _driven(femto):
    return [{"ok": True, "method": "driven", "pin": "CLK", "edge": edge, "label": "s", "history": ENTERED,
             "delay_s": 10e-12 + femto * 1e-15 * 1e4} for edge in ("rise", "fall")]


def _grow(monkeypatch, tmp_path, femto):
    from utcap import direct, flow, verify as module

    calls = []

    def simulate(tasks, entries, build, workers, progress=None, refine=1, command="characterise", cache=None):
        calls.append((len(tasks), command))
        return {task.key: _sweep(task.items[0].values) for task in tasks}

    monkeypatch.setattr(flow, "simulate", simulate)
    records = {"k": _driven(femto) + _sweep(direct.sweep_values(module.SWEEP_COUNT))}
    module.grow("C", records, {}, "tt", Build(tmp_path), 1, lambda line: None, "k")
    return calls, records["k"]


def test_direct_sweep_grows_until_it_brackets(monkeypatch, tmp_path):
    # 1.6 fF lies past the first sweep (to 1.20 fF) and inside the first growth (to 2.00 fF)
    calls, records = _grow(monkeypatch, tmp_path, 1.6)
    assert calls == [(1, "verify-tt")]
    assert max(r["capacitance_f"] for r in records if r["method"] == "sweep") == pytest.approx(2.0e-15, rel=1e-9)


def test_direct_sweep_that_never_brackets_fails(monkeypatch, tmp_path):
    with pytest.raises(UtcapError, match="does not bracket the fall, rise edge after 3 rounds"):
        _grow(monkeypatch, tmp_path, 9.0)


def test_direct_sweep_below_the_pin_fails(monkeypatch, tmp_path):
    from utcap.direct import OutsideSweep

    with pytest.raises(OutsideSweep, match="outside the sweep"):
        _grow(monkeypatch, tmp_path, -1.0)
