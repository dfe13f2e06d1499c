# ============================================================================
# test_surrogate_flow.py   anchor choice, pin values and settings of release 2
# ============================================================================

from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.heldout import heldout_set, refused_points, same_point
from utcap.points import Point, pin_values
from utcap.surrogate_flow import candidate_points, fixed_points, load_settings, surrogate_pins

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
    bad.write_text(text.replace("fixed_anchors = 5", "fixed_anchors = 2"))
    with pytest.raises(UtcapError, match="first_anchors must hold 1 to fixed_anchors"):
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
        assert len(fixed) == settings.fixed_anchors
        assert fixed[:len(settings.first_anchors)] == settings.first_anchors
        assert fixed == fixed_points(cell, pin, settings)
        held = refused_points(cell, pin)
        for point in fixed + candidate_points(cell, pin):
            assert not any(same_point(point, other) for other in held)


def records(charges, delays):
    found = []
    for edge, label, history, value in charges:
        found.append({"method": "charge", "pin": "CLK", "edge": edge, "label": label, "history": history,
                      "capacitance_f": value})
    matched = []
    for edge, label, history, value in delays:
        matched.append({"method": "matched", "pin": "CLK", "edge": edge, "label": label, "history": history,
                        "capacitance_f": value})
    return found, matched


def test_pin_values_pick_the_extremes_in_both_orders():
    charges = [("rise", "a", "entered", 0.45e-15), ("rise", "a", "toggled", 0.47e-15),
               ("fall", "a", "entered", 0.44e-15), ("fall", "b", "toggled", 0.41e-15)]
    matched = [("rise", "a", "entered", 0.30e-15), ("rise", "b", "toggled", 0.45e-15),
               ("fall", "a", "entered", 0.50e-15), ("fall", "b", "entered", 0.25e-15)]
    for order in (1, -1):
        values = pin_values("CLK", *records(charges[::order], matched[::order]))
        assert values["charge_rise_ff"] == pytest.approx(0.47)
        assert values["charge_fall_ff"] == pytest.approx(0.44)
        assert values["range_rise_lower_ff"] == pytest.approx(0.3)
        assert values["range_rise_upper_ff"] == pytest.approx(0.45)
        assert values["range_fall_lower_ff"] == pytest.approx(0.25)
        assert values["range_fall_upper_ff"] == pytest.approx(0.5)


def test_pin_values_without_an_edge_fail():
    with pytest.raises(UtcapError, match="no charge value of the fall edge"):
        pin_values("CLK", *records([("rise", "a", "entered", 0.4e-15)],
                                   [("rise", "a", "entered", 0.4e-15), ("fall", "a", "entered", 0.4e-15)]))
    with pytest.raises(UtcapError, match="no matched value of the rise edge"):
        pin_values("CLK", *records([("rise", "a", "entered", 0.4e-15), ("fall", "a", "entered", 0.4e-15)],
                                   [("fall", "a", "entered", 0.4e-15)]))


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
    parts = {key: max(miller_part(models[key], held.point) for held in heldout_set(*key, "ci"))
             for key in load_settings().ci_pins if key in models and pending_key(*key) not in rows}
    largest = max(parts, key=parts.get)
    assert f"--cell {largest[0]} --pin {largest[1]}" in fault["command"]
    assert fault["says"] == f"fail {largest[0]}/{largest[1]}"


def test_every_pin_is_judged_in_full_or_stands_on_the_pending_list(catalogue):
    from utcap.surrogate_report import UNFINISHED_KEY, pending_key

    models = committed_models()
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for key in surrogate_pins(catalogue, load_settings(), ci=False):
        if pending_key(*key) in rows:
            continue
        assert key in models, key
        found = models[key].judgement
        if found is None or sum(found["judged"].values()) < sum(found["drawn"].values()):
            assert UNFINISHED_KEY in rows, key
        else:
            assert found["worst_ratio"] <= 1.0, key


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
    point = heldout_set(cell, pin, "ci")[0].point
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


def test_predicted_range_ends_keep_their_order(tmp_path):
    """A file of the test's own whose span law falls below zero at the slow,
    cold vertex: an upper end fitted there as the lower end plus that law
    would lie below the lower end, and the prediction keeps the two equal."""
    from utcap.surrogate import FITTED, GATE_TERMS, ONSET_TERMS, Law, PinFit, PinModel, predict, \
        read_coefficients, value, write_coefficients

    flat = Law(dict.fromkeys(GATE_TERMS, 0.0), dict.fromkeys(ONSET_TERMS, 0.0), 2.0)
    steep = Law(dict(dict.fromkeys(GATE_TERMS, 0.0), temperature=1.5), dict.fromkeys(ONSET_TERMS, 0.0), 2.0)
    laws = {q: steep if "span" in q else flat for q in FITTED}
    fits = {q: PinFit(0.05 if "span" in q else 0.40, 0.0, 40.0) for q in FITTED}
    model = PinModel("DFFHQNx3_ASAP7_75t_L", "D", laws, fits, [Point("tt", 0.7, 25, 40)])
    path = write_coefficients(tmp_path, "DFFHQNx3_ASAP7_75t_L", "L", {"D": model}, {}, "the test")
    model = read_coefficients(path)[2]["D"]
    vertex, nominal = Point("ss", 0.60, -55.0, 320.0), Point("tt", 0.70, 25.0, 40.0)
    assert value(steep, fits["range_fall_span_ff"], vertex) < 0
    cold, warm = predict(model, vertex), predict(model, nominal)
    for edge in ("rise", "fall"):
        assert cold[f"range_{edge}_lower_ff"] == pytest.approx(0.40)
        assert cold[f"range_{edge}_upper_ff"] == cold[f"range_{edge}_lower_ff"]
        assert warm[f"range_{edge}_upper_ff"] == pytest.approx(0.45)


def test_committed_ranges_keep_their_order_at_the_vertices():
    from utcap.heldout import vertices
    from utcap.surrogate import predict

    for key, model in committed_models().items():
        for point in vertices():
            values = predict(model, point)
            for edge in ("rise", "fall"):
                assert values[f"range_{edge}_lower_ff"] <= values[f"range_{edge}_upper_ff"], (key, point)


def test_study_goes_with_all_only(tmp_path):
    from utcap.cli import main
    from utcap.surrogate_flow import surrogate

    with pytest.raises(UtcapError, match="--study goes with --all only"):
        surrogate(ci=True, build_root=tmp_path, study_path=ROOT / "reports" / "tt" / "slew_study.csv")
    with pytest.raises(UtcapError, match="slew study .*none.csv does not exist"):
        surrogate(ci=False, build_root=tmp_path, study_path=tmp_path / "none.csv")
    assert main(["--build", str(tmp_path), "surrogate", "--ci", "--study", "reports/tt/slew_study.csv"]) == 2
    assert not (tmp_path / "surrogate").exists()
