# ============================================================================
# test_heldout_kinds.py   held-out draws, fixed cases and the judgement
# ============================================================================

import contextlib
import io
import re
import subprocess
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.cli import main
from utcap.heldout import (FIXED_CASES, LATIN_COUNTS, VERTEX_COUNTS, FixedCase, heldout_set, heldout_vertices,
                           is_vertex, latin_points, load_fixed_cases, refuse_heldout, refused_points, same_point,
                           vertices)
from utcap.points import QUANTITIES, Point
from utcap.surrogate_report import UNFINISHED_KEY
from utcap.surrogate import FITTED, GATE_TERMS, ONSET_TERMS, Law, PinFit, PinModel, judgement_of, \
    write_coefficients
from utcap.surrogate_flow import (candidate_points, dealt_corners, fixed_points, inner_corners, load_settings,
                                  pin_judgement, surrogate_pins)

ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_vertex_draw_is_fixed_by_its_seed_and_its_flavour():
    first = heldout_vertices("L")
    assert first == heldout_vertices("L")
    assert first != heldout_vertices("L", seed=7)
    assert first != heldout_vertices("R")
    assert len({point.name for point in first}) == VERTEX_COUNTS["all"]
    for flavour in ("R", "L", "SL"):
        for point in heldout_vertices(flavour):
            assert is_vertex(point)
    with pytest.raises(UtcapError, match="25 held-out vertices"):
        heldout_vertices("L", count=25)


def test_a_vertex_is_a_vertex():
    assert len(vertices()) == 24 and len({point.name for point in vertices()}) == 24
    assert is_vertex(Point("ss", 0.60, -55.0, 320.0))
    assert is_vertex(Point("ff", 0.80, 125.0, 5.0))
    assert not is_vertex(Point("ss", 0.60, -55.0, 319.9))
    assert not is_vertex(Point("tt", 0.70, -55.0, 320.0))
    for vertex in vertices():
        assert vertex.slew in (5.0, 320.0) and vertex.vdd in (0.60, 0.80) and vertex.temperature in (-55.0, 125.0)


def test_heldout_set_of_each_scope():
    cell, pin = "DFFHQNx3_ASAP7_75t_L", "D"
    whole, ci = heldout_set(cell, pin, "all"), heldout_set(cell, pin, "ci")
    kinds = [entry.kind for entry in whole]
    fixed = [case for case in load_fixed_cases() if (case.cell, case.pin) == (cell, pin)]
    assert kinds.count("latin") == LATIN_COUNTS["all"] and kinds.count("vertex") == VERTEX_COUNTS["all"]
    # a fixed case on a vertex is judged once, as the vertex where the run
    # draws it and as a fixed case where it does not
    on_vertex = [case for case in fixed if is_vertex(case.point)]
    assert len(on_vertex) == 2 and len(fixed) == 4
    assert kinds.count("fixed") == len(fixed) - len(on_vertex)
    ci_kinds = [entry.kind for entry in ci]
    first = heldout_vertices("L")[0]
    assert ci_kinds.count("latin") == 3 and ci_kinds.count("vertex") == 1
    assert ci_kinds.count("fixed") == sum(1 for case in fixed if not same_point(case.point, first)) == 3
    # CI judges the first points of make lib's draws
    assert [e.point for e in ci if e.kind == "latin"] == latin_points(cell, pin)[:3]
    assert [e.point for e in ci if e.kind == "vertex"] == heldout_vertices("L")[:1]
    assert all(entry.source for entry in whole if entry.kind == "fixed")
    with pytest.raises(UtcapError, match="scope 'nokit'"):
        heldout_set(cell, pin, "nokit")


def test_a_fixed_case_on_a_drawn_point_is_judged_once():
    vertex = heldout_vertices("R")[0]
    cases = [FixedCase("DLLx1_ASAP7_75t_R", "CLK", vertex, "a case of the test")]
    found = heldout_set("DLLx1_ASAP7_75t_R", "CLK", "ci", cases)
    assert sum(1 for entry in found if same_point(entry.point, vertex)) == 1


# ----------------------------------------------------------------------------
# Fixed cases
# ----------------------------------------------------------------------------

def test_the_committed_fixed_cases_name_their_source():
    cases = load_fixed_cases()
    assert len(cases) == 8
    assert sum(1 for case in cases if (case.cell, case.pin) == ("DFFHQNx3_ASAP7_75t_L", "D")) == 4
    assert sum(1 for case in cases if (case.cell, case.pin) == ("ICGx4_ASAP7_75t_L", "ENA")) == 2
    assert any((case.cell, case.pin) == ("SDFLx2_ASAP7_75t_R", "SE") for case in cases)
    assert any((case.cell, case.pin) == ("DFFHQNx3_ASAP7_75t_R", "CLK") for case in cases)
    for case in cases:
        assert re.search(r"source commit [0-9a-f]{7}", case.source) and "ratio" in case.source


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('source = "design', 'sorce = "design', 1), "case 1 has no source"),
    (lambda text: text.replace("vdd = 0.712", "vdd = 0.912", 1), "supply 0.912"),
    (lambda text: text.replace('cell   = "DFFHQNx3_ASAP7_75t_L"', 'cell   = ""', 1), "has no cell"),
    (lambda text: text + "[[[", "cannot be read"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")), "hold no case"),
])
def test_garbled_fixed_cases_fail(tmp_path, edit, message):
    path = tmp_path / "cases.toml"
    path.write_text(edit(FIXED_CASES.read_text()))
    with pytest.raises(UtcapError, match=message):
        load_fixed_cases(path)
    with pytest.raises(UtcapError, match="do not exist"):
        load_fixed_cases(tmp_path / "none.toml")


def test_ci_fits_every_pin_that_holds_a_fixed_case(catalogue):
    pins = surrogate_pins(catalogue, load_settings(), ci=True)
    for case in load_fixed_cases():
        assert (case.cell, case.pin) in pins
    assert len(pins) == len(set(pins))
    cases = [FixedCase("DLLx1_ASAP7_75t_R", "QQ", Point("tt", 0.7, 25, 40), "a case of the test")]
    with pytest.raises(UtcapError, match="has no input QQ"):
        surrogate_pins(catalogue, load_settings(), ci=True, cases=cases)


# ----------------------------------------------------------------------------
# What the fits may not use
# ----------------------------------------------------------------------------

def test_the_fitter_refuses_a_heldout_point_of_each_kind():
    cell, pin = "DLLx1_ASAP7_75t_R", "CLK"
    case = FixedCase("SDFLx2_ASAP7_75t_R", "SE", Point("ss", 0.6, -50.0, 320.0), "a case of the test")
    for point in (latin_points(cell, pin)[7], heldout_vertices("R")[3], case.point):
        with pytest.raises(UtcapError, match="is held out and cannot be fitted"):
            refuse_heldout(cell, pin, [Point("tt", 0.7, 25, 40), point], [case])
    # the fitter refuses every vertex in every flavour, and no inner corner
    for vertex in vertices():
        with pytest.raises(UtcapError, match="is held out and cannot be fitted"):
            refuse_heldout("DLLx1_ASAP7_75t_SL", "CLK", [vertex], [case])
    refuse_heldout(cell, pin, inner_corners(), [case])
    # a fixed case of another flavour does not bind this one
    refuse_heldout("DLLx1_ASAP7_75t_L", "CLK", [case.point], [case])


def test_candidates_hold_no_vertex_and_every_inner_corner():
    cases = load_fixed_cases()
    for cell, pin in load_settings().ci_pins + [("SDFLx2_ASAP7_75t_R", "SE")]:
        flavour = cell.rsplit("_", 1)[1]
        found = candidate_points(cell, pin)
        held = refused_points(cell, pin)
        for point in found + fixed_points(cell, pin, load_settings()):
            assert not any(same_point(point, other) for other in held)
        assert not any(is_vertex(point) for point in found)
        for case in cases:
            if case.cell.endswith(f"_{flavour}"):
                assert not any(same_point(case.point, point) for point in found)
        assert all(any(same_point(corner, point) for point in found) for corner in inner_corners())


def test_inner_corners_lie_a_tenth_inside_the_vertices():
    corners = inner_corners()
    assert len({point.name for point in corners}) == 24
    assert {point.slew for point in corners} == {7.6, 211.1}
    assert {point.vdd for point in corners} == {0.62, 0.78}
    assert {point.temperature for point in corners} == {-37.0, 107.0}


def test_a_flavour_deals_every_inner_corner_to_its_pins(catalogue):
    settings = load_settings()
    for flavour in ("R", "L", "SL"):
        pins = [(name, pin) for name in catalogue.characterised if catalogue.cell(name).flavour == flavour
                for pin in catalogue.cell(name).inputs]
        dealt = [corner for key in pins for corner in dealt_corners(*key, catalogue)]
        assert {corner.name for corner in dealt} == {corner.name for corner in inner_corners()}
        for key in pins:
            fixed = fixed_points(*key, settings, catalogue)
            assert fixed[:3] == settings.first_anchors
            assert fixed[3:] == dealt_corners(*key, catalogue)[:settings.fixed_anchors - 3]
    # the deal follows the catalogue, not the pins of a run
    assert dealt_corners("DLLx1_ASAP7_75t_R", "CLK", catalogue) != dealt_corners("DLLx1_ASAP7_75t_R", "D", catalogue)
    with pytest.raises(UtcapError, match="not an input pin"):
        dealt_corners("DLLx1_ASAP7_75t_R", "QQ", catalogue)


# ----------------------------------------------------------------------------
# Judgement of a pin
# ----------------------------------------------------------------------------

def test_judgement_picks_the_worst_in_both_orders():
    rows = [{"ratio": 0.4, "where": "a", "quantity": "charge_rise_ff"},
            {"ratio": 0.7, "where": "b", "quantity": "charge_fall_ff"}]
    for order in (rows, rows[::-1]):
        found = judgement_of({"latin": 2}, {"latin": 2}, order)
        assert found["worst_ratio"] == 0.7 and found["worst_at"] == "b"
        assert found["drawn"] == {"latin": 2, "vertex": 0, "fixed": 0}


def test_a_failed_heldout_point_counts_as_a_miss():
    held = heldout_set("DLLx1_ASAP7_75t_R", "CLK", "ci", [])
    entries = [{"kind": entry.kind, "values": {}} for entry in held]
    entries[1] = {"kind": held[1].kind, "failure": "timestep too small"}
    found = pin_judgement(held, entries, None)
    assert found["drawn"] == {"latin": 3, "vertex": 1, "fixed": 0}
    assert sum(found["judged"].values()) == 3


def flat_law():
    return Law(dict.fromkeys(GATE_TERMS, 0.0), dict.fromkeys(ONSET_TERMS, 0.0), 2.0)


def judged_model(cell, pin, drawn, judged, ratio):
    fits = {q: PinFit(0.0 if "span" in q else 0.4, 0.0, 40.0) for q in FITTED}
    rows = [{"ratio": ratio, "where": f"{cell}/{pin} at latin x", "quantity": "charge_rise_ff"}] if judged else []
    return PinModel(cell, pin, {q: flat_law() for q in FITTED}, fits, [Point("tt", 0.7, 25, 40)],
                    judgement_of({"latin": drawn}, {"latin": judged}, rows))


def run_predict(folder, pin):
    """utcap predict in this process; a fresh interpreter a call cost most
    of a minute beside make test's simulations."""
    words = ["predict", "--cell", "DLLx1_ASAP7_75t_R", "--pin", pin, "--process", "tt", "--vdd", "0.7",
             "--temperature", "25", "--slew", "40", "--coefficients", str(folder)]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = main(words)
        except SystemExit as stop:
            code = stop.code
    return subprocess.CompletedProcess(words, code, out.getvalue(), err.getvalue())


@pytest.mark.parametrize("drawn, judged, ratio, message", [
    (8, 7, 0.5, "judged at 7 of 8 held-out points drawn"),
    (8, 8, 1.0001, "worst held-out ratio 1.0001"),
])
@pytest.mark.parametrize("order", [("CLK", "D"), ("D", "CLK")])
def test_predict_serves_a_pin_judged_in_full_and_refuses_the_other(tmp_path, drawn, judged, ratio, message, order):
    models = {"CLK": judged_model("DLLx1_ASAP7_75t_R", "CLK", 8, 8, 1.0),
              "D": judged_model("DLLx1_ASAP7_75t_R", "D", drawn, judged, ratio)}
    write_coefficients(tmp_path, "DLLx1_ASAP7_75t_R", "R", {pin: models[pin] for pin in order}, {}, "the test")
    served = run_predict(tmp_path, "CLK")
    assert served.returncode == 0, served.stderr
    assert "heldout_points = 8\nheldout_judged = 8\nheldout_worst_ratio = 1.0000" in served.stdout
    refused = run_predict(tmp_path, "D")
    assert refused.returncode != 0 and message in refused.stderr
    assert "plan:surrogate:DLLx1_ASAP7_75t_R/D" in refused.stderr
    assert (UNFINISHED_KEY in refused.stderr) == (judged < drawn)
    assert "charge_rise_ff" not in refused.stdout


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("judged         = { latin = 8,", "judged         = { latin = 9,", 1),
     "judged.latin = 9 exceeds drawn.latin = 8"),
    (lambda text: text.replace("drawn          = { latin = 8,", "drawn          = { latin = -1,", 1), "not a count"),
    (lambda text: text.replace("drawn          = { latin = 8,", 'drawn          = { latin = "8",', 1),
     "not a count"),
    (lambda text: text.replace(", fixed = 0 }", " }", 1), "a count of each kind"),
    (lambda text: text.replace("worst_ratio    =", "worst_ration   =", 1), "worst_ratio is missing"),
])
@pytest.mark.parametrize("order", [("CLK", "D"), ("D", "CLK")])
def test_a_garbled_judgement_fails(tmp_path, edit, message, order):
    models = {pin: judged_model("DLLx1_ASAP7_75t_R", pin, 8, 8, 0.5) for pin in order}
    path = write_coefficients(tmp_path, "DLLx1_ASAP7_75t_R", "R", models, {}, "the test")
    path.write_text(edit(path.read_text()))
    for pin in order:
        done = run_predict(tmp_path, pin)
        assert done.returncode != 0 and message in done.stderr, done.stderr


def test_predict_refuses_a_pin_without_a_judgement(tmp_path):
    model = judged_model("DLLx1_ASAP7_75t_R", "CLK", 8, 8, 0.5)
    model.judgement = None
    write_coefficients(tmp_path, "DLLx1_ASAP7_75t_R", "R", {"CLK": model}, {}, "the test")
    done = run_predict(tmp_path, "CLK")
    assert done.returncode != 0 and "carries no held-out judgement" in done.stderr


def test_report_gives_each_kind_and_each_point_its_ratio(tmp_path):
    from utcap.surrogate_flow import judge_models
    from utcap.surrogate_report import write_reports

    cell, pin = "DLLx1_ASAP7_75t_R", "CLK"
    model = judged_model(cell, pin, 2, 2, 0.5)
    held = heldout_set(cell, pin, "ci", [FixedCase(cell, pin, Point("tt", 0.7, 25.0, 40.0), "a case of the test")])
    # predicted 0.40 fF everywhere; measured 0.40 plus 0.006, 0.012, ... fF
    entries = [{"point": entry.point.as_dict(), "kind": entry.kind,
                "values": {q: 0.40 + 0.006 * (number + 1) for q in QUANTITIES}}
               for number, entry in enumerate(held)]
    anchors = [{"point": Point("tt", 0.7, 25.0, 40.0).as_dict(), "values": {}},
               {"point": Point("ss", 0.6, -50.0, 320.0).as_dict(), "values": {}}]
    measured = {"heldout": {f"{cell}/{pin}": entries}, "kit": {}, "anchors": {f"{cell}/{pin}": anchors},
                "transients": {f"{cell}/{pin}": 30}, "laws": "of the test", "scope": "ci"}
    found = {"summary": judge_models({(cell, pin): model}, measured), "left_out": {}, "measured": measured,
             "pins": [(cell, pin)]}
    write_reports(found, tmp_path)
    text = (tmp_path / "reports" / "surrogate" / "surrogate.txt").read_text()
    assert "    latin                3       3        0.600  tt 0.639 V   30.0 C  105.9 ps charge_rise_ff" in text
    assert "    vertex               1       1        0.800  ff 0.800 V  -55.0 C  320.0 ps (extrapolated) charge_rise_ff" in text
    assert "    fixed                1       1        1.000  tt 0.700 V   25.0 C   40.0 ps charge_rise_ff" in text
    assert "    fixed   tt 0.700 V   25.0 C   40.0 ps  ratio 1.000 charge_rise_ff" in text
    assert "Latin hypercube 3, vertices 1 of 24 in its flavour's order, and its fixed cases" in text
    assert "  latch low                       R           1   1.000  DLLx1_ASAP7_75t_R/CLK at fixed" in text
    assert "    2  ss 0.600 V  -50.0 C  320.0 ps (extrapolated)" in text

    # CLK of the latch: six runs, so 6 + 6 + 1 transients a point
    assert ("  transients  13 a point; surrogate 2 anchors, 26 (run tally 30, retries and grown sweeps included); "
            "full sweep 189 points, 2457; ratio 0.0106; held-out runs 0") in text
