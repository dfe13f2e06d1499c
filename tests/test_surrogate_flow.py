# ============================================================================
# test_surrogate_flow.py   study, anchor choice and settings of release 2
# ============================================================================

from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.heldout import heldout_points, same_point
from utcap.match import SweepError
from utcap.points import Point
from utcap.states import plan_cell
from utcap.surrogate_flow import (STUDY_COLUMNS, anchor_values, candidate_points, fixed_points, ladder_values,
                                  load_settings, read_study, surrogate_pins, _runs_of)

ROOT = Path(__file__).resolve().parent.parent


def test_ci_pins_hold_every_kind_and_flavour(catalogue):
    settings = load_settings()
    pins = surrogate_pins(catalogue, settings, ci=True)
    kinds = {catalogue.cell(cell).kind for cell, _ in pins}
    flavours = {catalogue.cell(cell).flavour for cell, _ in pins}
    assert kinds == {catalogue.cell(name).kind for name in catalogue.characterised}
    assert flavours == {"R", "L", "SL"}


def test_every_pin_of_make_lib(catalogue):
    pins = surrogate_pins(catalogue, load_settings(), ci=False)
    assert len(pins) == sum(len(catalogue.cell(name).inputs) for name in catalogue.characterised)


def test_unknown_ci_pin_and_garbled_settings_fail(tmp_path, catalogue):
    text = (ROOT / "cells" / "surrogate.toml").read_text()
    bad = tmp_path / "surrogate.toml"
    bad.write_text(text.replace('"DLLx1_ASAP7_75t_R/CLK"', '"DLLx1_ASAP7_75t_R/QQ"'))
    with pytest.raises(UtcapError, match="has no input QQ"):
        surrogate_pins(catalogue, load_settings(bad), ci=True)
    bad.write_text(text.replace("most_anchors  = 6", "most_anchors  = 7"))
    with pytest.raises(UtcapError, match="fixed <= most <= 6"):
        load_settings(bad)
    bad.write_text(text.replace("study_slews", "slews"))
    with pytest.raises(UtcapError, match="cannot be read"):
        load_settings(bad)
    with pytest.raises(UtcapError, match="do not exist"):
        load_settings(tmp_path / "none.toml")


def test_fixed_anchors_and_candidates_avoid_the_heldout_points():
    settings = load_settings()
    for cell, pin in settings.ci_pins:
        fixed = fixed_points(cell, pin, settings)
        assert len(fixed) == settings.fixed_anchors and fixed[0] == settings.first_anchor
        assert fixed == fixed_points(cell, pin, settings)
        held = heldout_points(cell, pin)
        for point in fixed + candidate_points(cell, pin):
            assert not any(same_point(point, other) for other in held)


def test_ladder_spans_the_study_with_room():
    values = ladder_values([0.30, 0.45])
    assert values[0] == pytest.approx(0.15e-15) and values[-1] >= 0.72e-15 - 1e-20
    assert len(values) <= 25
    wider = ladder_values([0.30, 0.45], 1.5)
    assert wider[0] < values[0] and wider[-1] > values[-1]


def study_text(rows):
    return "# a test study\n" + ",".join(STUDY_COLUMNS) + "\n" + "".join(",".join(row) + "\n" for row in rows)


def test_study_gives_the_states_of_every_extreme(tmp_path):
    path = tmp_path / "study.csv"
    path.write_text(study_text([
        ["DLLx1_ASAP7_75t_R", "CLK", "rise", "5", "D=0 IQ=0", "entered", "0.33", "D=1 IQ=1", "toggled", "0.32",
         "D=0 IQ=0", "entered", "0.31"],
        ["DLLx1_ASAP7_75t_R", "CLK", "rise", "320", "D=1 IQ=1", "entered", "0.50", "D=1 IQ=1", "entered", "0.34",
         "D=0 IQ=1", "toggled", "0.33"],
    ]))
    found = read_study(path)[("DLLx1_ASAP7_75t_R", "CLK")]
    assert found["charge"] == {("rise", "D=0 IQ=0"), ("rise", "D=1 IQ=1")}
    assert found["driven"] == {("rise", "D=1 IQ=1"), ("rise", "D=0 IQ=0"), ("rise", "D=0 IQ=1")}
    assert min(found["matched"]) == 0.31 and max(found["matched"]) == 0.34


def test_missing_or_garbled_study_fails(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        read_study(tmp_path / "none.csv")
    path = tmp_path / "study.csv"
    path.write_text(study_text([["DLLx1_ASAP7_75t_R", "CLK", "rise", "5", "s", "entered", "0.3", "s", "entered",
                                 "x", "s", "entered", "0.3"]]))
    with pytest.raises(UtcapError, match="cannot be read"):
        read_study(path)
    path.write_text(study_text([]))
    with pytest.raises(UtcapError, match="holds no row"):
        read_study(path)


def test_anchor_copies_take_both_histories_of_the_wanted_states(catalogue):
    plan = plan_cell(catalogue.cell("DLLx1_ASAP7_75t_R"))
    measure = next(m for run in plan.runs if run.pin == "CLK" for m in run.measures)
    runs = _runs_of(plan, "CLK", {(measure.edge, measure.label)})
    histories = {m.history for run in runs for m in run.measures
                 if (m.edge, m.label) == (measure.edge, measure.label)}
    assert histories == {"entered", "toggled"}
    assert all(run.pin == "CLK" for run in runs)
    assert _runs_of(plan, "CLK", set()) == []


def records(charges, delays, ladder):
    found = []
    for edge, label, history, value in charges:
        found.append({"method": "charge", "pin": "CLK", "edge": edge, "label": label, "history": history,
                      "capacitance_f": value})
    for edge, label, history, delay in delays:
        found.append({"method": "driven", "pin": "CLK", "edge": edge, "label": label, "history": history,
                      "delay_s": delay})
    for edge in ("rise", "fall"):
        found += [{"method": "sweep", "edge": edge, "capacitance_f": c, "delay_s": d} for c, d in ladder]
    return found


def test_anchor_values_pick_the_extremes_in_both_orders():
    ladder = [(0.2e-15, 10e-12), (0.4e-15, 14e-12), (0.6e-15, 18e-12)]
    charges = [("rise", "a", "entered", 0.45e-15), ("rise", "a", "toggled", 0.47e-15),
               ("fall", "a", "entered", 0.44e-15), ("fall", "b", "toggled", 0.41e-15)]
    delays = [("rise", "a", "entered", 12e-12), ("rise", "b", "toggled", 15e-12),
              ("fall", "a", "entered", 16e-12), ("fall", "b", "entered", 11e-12)]
    for order in (1, -1):
        values = anchor_values("DLLx1_ASAP7_75t_R", "CLK", records(charges[::order], delays[::order], ladder))
        assert values["charge_rise_ff"] == pytest.approx(0.47)
        assert values["charge_fall_ff"] == pytest.approx(0.44)
        assert values["range_rise_lower_ff"] == pytest.approx(0.3)
        assert values["range_rise_upper_ff"] == pytest.approx(0.45)
        assert values["range_fall_lower_ff"] == pytest.approx(0.25)
        assert values["range_fall_upper_ff"] == pytest.approx(0.5)


def test_anchor_delay_outside_the_ladder_fails():
    ladder = [(0.2e-15, 10e-12), (0.4e-15, 14e-12)]
    found = records([("rise", "a", "entered", 0.4e-15), ("fall", "a", "entered", 0.4e-15)],
                    [("rise", "a", "entered", 15e-12), ("fall", "a", "entered", 12e-12)], ladder)
    with pytest.raises(SweepError):
        anchor_values("DLLx1_ASAP7_75t_R", "CLK", found)


def test_anchor_without_an_edge_fails():
    ladder = [(0.2e-15, 10e-12), (0.4e-15, 14e-12)]
    found = records([("rise", "a", "entered", 0.4e-15)], [("rise", "a", "entered", 12e-12),
                                                          ("fall", "a", "entered", 12e-12)], ladder)
    with pytest.raises(UtcapError, match="no charge value of the fall edge"):
        anchor_values("DLLx1_ASAP7_75t_R", "CLK", found)


def test_point_names_are_distinct_and_plain():
    first, second = Point("tt", 0.7, -5, 40), Point("tt", 0.7, 5, 40)
    assert first.name != second.name
    assert all(c.isalnum() or c == "_" for c in first.name)


# ----------------------------------------------------------------------------
# Committed coefficients
# ----------------------------------------------------------------------------

def committed_models():
    from utcap.surrogate import read_coefficients

    models = {}
    for path in sorted((ROOT / "lib" / "surrogate").glob("*.toml")):
        cell, _, found = read_coefficients(path)
        models.update({(cell, pin): model for pin, model in found.items()})
    return models


def miller_part(model, point):
    from utcap.points import QUANTITIES
    from utcap.surrogate import predict

    with_miller, without = predict(model, point), predict(model, point, miller=False)
    return max(with_miller[q] - without[q] for q in QUANTITIES)


def test_miller_fault_sits_on_the_ci_pin_of_the_largest_miller_part(catalogue):
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "utcap.toml").read_text())
    fault = next(entry for entry in config["fault"] if entry["name"] == "miller_dropped")
    # a CI pin that the surrogate leaves out stands on the pending list and
    # cannot carry the fault
    from utcap.surrogate_report import pending_key

    models = committed_models()
    rows = (ROOT / "signoff" / "pending").read_text()
    parts = {key: max(miller_part(models[key], point) for point in heldout_points(*key))
             for key in load_settings().ci_pins if key in models and pending_key(*key) not in rows}
    largest = max(parts, key=parts.get)
    assert f"--cell {largest[0]} --pin {largest[1]}" in fault["command"]
    assert fault["says"] == f"fail {largest[0]}/{largest[1]}"


def test_every_pin_has_a_committed_model_or_a_pending_row(catalogue):
    from utcap.surrogate_report import pending_key

    models = committed_models()
    rows = (ROOT / "signoff" / "pending").read_text()
    for key in surrogate_pins(catalogue, load_settings(), ci=False):
        assert key in models or pending_key(*key) in rows, key


def test_prediction_at_a_heldout_point_against_a_fresh_run(tmp_path):
    """A second simulation: every reachable state of the pin in both
    histories by both methods at its first held-out point, run here, against
    the committed surrogate of the pin, which never saw the point."""
    from utcap.flow import Build
    from utcap.heldout import error_ratio
    from utcap.points import QUANTITIES, Request, measure, pin_values
    from utcap.surrogate import predict
    from utcap.surrogate_flow import open_context

    cell, pin = "DLLx1_ASAP7_75t_R", "CLK"
    model = committed_models()[(cell, pin)]
    point = heldout_points(cell, pin)[0]
    context = open_context([cell], Build(tmp_path), 4, lambda message: None, "test")
    request = Request(cell, (pin,), point)
    found = measure([request], context.prepared, context.plans, context.corners, context.build, 4,
                    context.progress, "test")[request.key]
    assert "failure" not in found, found.get("failure")
    measured = pin_values(pin, found["charge"], found["matched"])
    predicted = predict(model, point)
    for quantity in QUANTITIES:
        print(f"{quantity}: predicted {predicted[quantity]:.5f} fF, measured {measured[quantity]:.5f} fF")
        assert error_ratio(predicted[quantity], measured[quantity]) <= 1.0


@pytest.mark.xfail(strict=True, reason="listed miss plan:test:surrogate_range_order: each value is fitted on its own, "
                   "so the committed DLLx1_ASAP7_75t_R CLK predicts range_rise_lower 0.29983 fF above "
                   "range_rise_upper 0.29102 fF at SS, 0.60 V, -50 C, 100 ps")
def test_predicted_range_ends_keep_their_order():
    from utcap.surrogate import predict

    values = predict(committed_models()[("DLLx1_ASAP7_75t_R", "CLK")], Point("ss", 0.60, -50.0, 100.0))
    for edge in ("rise", "fall"):
        assert values[f"range_{edge}_lower_ff"] <= values[f"range_{edge}_upper_ff"]
