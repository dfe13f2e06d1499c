# ============================================================================
# test_surrogate.py   surrogate fit, held-out draw, bench and predict
# ============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.heldout import error_ratio, latin_points, refuse_heldout, worst
from utcap.points import QUANTITIES, Point, check_point, point_from, slewed_runs
from utcap.surrogate import (FITTED, GATE_TERMS, ONSET_TERMS, Anchor, Law, PinFit, PinModel, ends, fit_flavour,
                             fit_pin, predict, read_coefficients, value, write_coefficients)
from utcap.surrogate_report import bench, histogram, pending_key

CASES = Path(__file__).parent / "cases" / "surrogate"


@pytest.fixture(scope="module")
def corners(kit, facts):
    from utcap.kit import corner_record

    return {process: corner_record(kit, process, facts) for process in ("tt", "ff", "ss")}
ROOT = Path(__file__).resolve().parent.parent


def known_law():
    gate = dict.fromkeys(GATE_TERMS, 0.0)
    gate.update(vdd=0.06, temperature=0.02, ff=0.08, ss=-0.07, vdd_temperature=-0.01)
    onset = dict.fromkeys(ONSET_TERMS, 0.0)
    onset.update(vdd=-0.4, temperature=-0.15, ff=-0.2, ss=0.25)
    return Law(gate, onset, 2.2)


def grid(count):
    """Points spread over the space, none of them a vertex."""
    points = []
    for index in range(1, count + 1):
        points.append(Point(("tt", "ff", "ss")[index % 3], 0.6 + 0.2 * ((index * 7) % 11) / 10,
                            -55 + 180 * ((index * 5) % 13) / 12, 5 * 64 ** (((index * 3) % 17) / 16)))
    return points


def anchors_of(law, cell, pin, fits, points):
    return [Anchor(cell, pin, point, ends({q: value(law, fits[q], point) for q in FITTED})) for point in points]


# ----------------------------------------------------------------------------
# Fits on synthetic data
# ----------------------------------------------------------------------------

def test_pin_fit_returns_known_coefficients():
    law = known_law()
    fits = {q: PinFit(0.3 + 0.01 * n, 0.15 + 0.01 * n, 25.0 + 5 * n) for n, q in enumerate(FITTED)}
    anchors = anchors_of(law, "DLLx1_ASAP7_75t_R", "CLK", fits, grid(6))
    for quantity in FITTED:
        found = fit_pin(law, "DLLx1_ASAP7_75t_R", "CLK", anchors, quantity)
        assert found.gate == pytest.approx(fits[quantity].gate, rel=1e-5)
        assert found.miller == pytest.approx(fits[quantity].miller, rel=1e-4)
        assert found.onset_ps == pytest.approx(fits[quantity].onset_ps, rel=1e-4)


def test_flavour_fit_returns_known_law_and_pins(monkeypatch):
    # make lib's pull of the law towards zero biases a fit to exact values,
    # so a weak one recovers the law that made them
    monkeypatch.setattr("utcap.surrogate.LAW_RIDGE", 0.01)
    law = known_law()
    pins = {}
    truth = {}
    # twelve pins of six anchors each: 72 values against 20 law and 36 pin
    # coefficients
    for number in range(12):
        pin = f"P{number}"
        fits = {q: PinFit(0.25 + 0.02 * number, 0.1 + 0.01 * number, 15.0 + 6 * number) for q in FITTED}
        truth[("SDFLx2_ASAP7_75t_R", pin)] = fits
        pins[("SDFLx2_ASAP7_75t_R", pin)] = anchors_of(law, "SDFLx2_ASAP7_75t_R", pin, fits,
                                                       grid(72)[6 * number:6 * number + 6])
    found_law, found = fit_flavour(pins, "charge_rise_ff")
    assert found_law.shape == pytest.approx(law.shape, rel=0.01)
    for name in GATE_TERMS:
        assert found_law.gate[name] == pytest.approx(law.gate[name], abs=0.002)
    for name in ONSET_TERMS:
        assert found_law.onset[name] == pytest.approx(law.onset[name], abs=0.01)
    for key, fits in truth.items():
        assert found[key].gate == pytest.approx(fits["charge_rise_ff"].gate, rel=0.005)
        assert found[key].miller == pytest.approx(fits["charge_rise_ff"].miller, rel=0.02)
        assert found[key].onset_ps == pytest.approx(fits["charge_rise_ff"].onset_ps, rel=0.02)


def test_one_anchor_fewer_than_the_model_needs_fails():
    law = known_law()
    fits = {q: PinFit(0.3, 0.15, 25.0) for q in FITTED}
    anchors = anchors_of(law, "DLLx1_ASAP7_75t_R", "CLK", fits, grid(2))
    with pytest.raises(UtcapError, match="2 anchors cannot fit the 3 coefficients"):
        fit_pin(law, "DLLx1_ASAP7_75t_R", "CLK", anchors, "charge_rise_ff")
    with pytest.raises(UtcapError, match="2 anchors cannot fit"):
        fit_flavour({("DLLx1_ASAP7_75t_R", "CLK"): anchors}, "charge_rise_ff")


def test_the_fitter_refuses_a_heldout_point():
    law = known_law()
    fits = {q: PinFit(0.3, 0.15, 25.0) for q in FITTED}
    held = latin_points("DLLx1_ASAP7_75t_R", "CLK")[1]
    anchors = anchors_of(law, "DLLx1_ASAP7_75t_R", "CLK", fits, grid(4) + [held])
    with pytest.raises(UtcapError, match="is held out and cannot be fitted"):
        fit_pin(law, "DLLx1_ASAP7_75t_R", "CLK", anchors, "charge_fall_ff")
    with pytest.raises(UtcapError, match="is held out"):
        fit_flavour({("DLLx1_ASAP7_75t_R", "CLK"): anchors}, "charge_fall_ff")
    refuse_heldout("DLLx1_ASAP7_75t_R", "D", [held])


def test_a_garbled_anchor_fails():
    law = known_law()
    fits = {q: PinFit(0.3, 0.15, 25.0) for q in FITTED}
    anchors = anchors_of(law, "DLLx1_ASAP7_75t_R", "CLK", fits, grid(4))
    anchors[2].values["range_fall_upper_ff"] = float("nan")
    with pytest.raises(UtcapError, match="no positive range_fall_upper_ff"):
        fit_pin(law, "DLLx1_ASAP7_75t_R", "CLK", anchors, "charge_rise_ff")


def test_miller_part_vanishes_for_fast_edges_and_fills_for_slow_ones():
    law = known_law()
    fitted = PinFit(0.3, 0.2, 30.0)
    fast, slow = Point("tt", 0.7, 25, 5), Point("tt", 0.7, 25, 320)
    assert value(law, fitted, fast) - value(law, fitted, fast, miller=False) < 0.2 * 0.05
    assert value(law, fitted, slow) - value(law, fitted, slow, miller=False) > 0.2 * 0.95


# ----------------------------------------------------------------------------
# Held-out draw and points
# ----------------------------------------------------------------------------

def test_heldout_draw_is_the_same_for_the_same_seed_and_differs_for_another():
    first = latin_points("DFFHQNx3_ASAP7_75t_L", "D")
    assert first == latin_points("DFFHQNx3_ASAP7_75t_L", "D")
    assert first != latin_points("DFFHQNx3_ASAP7_75t_L", "D", seed=7)
    assert first != latin_points("DFFHQNx3_ASAP7_75t_L", "CLK")
    assert {point.process for point in first} == {"ff", "ss", "tt"}
    for point in first:
        check_point(point)


def test_points_outside_the_space_fail_with_their_field():
    for point, field in ((Point("tt", 0.59, 25, 40), "supply"), (Point("tt", 0.81, 25, 40), "supply"),
                         (Point("tt", 0.7, -56, 40), "temperature"), (Point("tt", 0.7, 126, 40), "temperature"),
                         (Point("tt", 0.7, 25, 4.9), "slew"), (Point("tt", 0.7, 25, 321), "slew"),
                         (Point("nokit", 0.7, 25, 40), "process")):
        with pytest.raises(UtcapError, match=field):
            check_point(point)
    check_point(Point("ss", 0.6, -55, 5))
    check_point(Point("ff", 0.8, 125, 320))
    with pytest.raises(UtcapError, match="not a point"):
        point_from({"process": "tt", "vdd": "x", "temperature": 25, "slew": 40})


def test_extrapolation_is_below_minus_40():
    assert Point("tt", 0.7, -40.1, 40).extrapolated
    assert not Point("tt", 0.7, -40.0, 40).extrapolated


def test_slow_measured_edges_get_room_and_earlier_steps_keep_their_times(catalogue, header):
    from utcap.states import plan_cell

    plan = plan_cell(catalogue.cell("DLLx1_ASAP7_75t_R"))
    run = next(run for run in plan.runs if len(run.measures) > 1)
    fast = slewed_runs([run], header, 40)[0]
    assert [m.step for m in fast.measures] == [m.step for m in run.measures]
    slow = slewed_runs([run], header, 320)[0]
    first = min(m.step for m in run.measures)
    assert min(m.step for m in slow.measures) == first
    assert slow.steps[:first + 1] == run.steps[:first + 1]
    gaps = [b.step - a.step for a, b in zip(slow.measures, slow.measures[1:])]
    assert all(gap == 3 for gap in gaps)
    assert all(m.slew == 320 for m in slow.measures)


# ----------------------------------------------------------------------------
# Judgement and bench
# ----------------------------------------------------------------------------

def test_error_ratio_takes_the_larger_bound():
    assert error_ratio(0.43, 0.40) == pytest.approx(1.0)
    assert error_ratio(0.84, 0.80) == pytest.approx(1.0)
    assert error_ratio(0.4301, 0.40) > 1.0
    with pytest.raises(UtcapError):
        error_ratio(float("nan"), 0.4)
    with pytest.raises(UtcapError):
        error_ratio(0.4, 0.0)


def test_worst_picks_the_largest_in_both_orders():
    rows = [{"ratio": 0.3, "where": "a"}, {"ratio": 0.9, "where": "b"}]
    assert worst(rows)["where"] == "b"
    assert worst(rows[::-1])["where"] == "b"
    with pytest.raises(UtcapError):
        worst([])


def flat_model(cell, pin, level, anchors):
    law = Law(dict.fromkeys(GATE_TERMS, 0.0), dict.fromkeys(ONSET_TERMS, 0.0), 2.0)
    fits = {q: PinFit(0.0 if "span" in q else level, 0.0, 40.0) for q in FITTED}
    return PinModel(cell, pin, {q: law for q in FITTED}, fits, anchors)


def bench_tree(tmp_path, offsets, pending_rows=()):
    """A build tree with two flat pins at 0.40 fF predicted, measured 0.40 fF
    plus an offset a pin, and a pending list."""
    folder = tmp_path / "surrogate" / "lib"
    held = {}
    anchors = [Point("tt", 0.7, 25, 40)]
    by_cell = {}
    for cell, pin in offsets:
        by_cell.setdefault(cell, {})[pin] = flat_model(cell, pin, 0.40, anchors)
    for cell, models in by_cell.items():
        write_coefficients(folder, cell, "R", models, {}, "the test")
    for (cell, pin), offset in offsets.items():
        point = latin_points(cell, pin)[0]
        held[f"{cell}/{pin}"] = [{"point": point.as_dict(), "values": dict.fromkeys(QUANTITIES, 0.40 + offset)}]
    (tmp_path / "surrogate" / "measured.json").write_text(json.dumps({"heldout": held, "kit": {}}))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}  a reason\n" for row in pending_rows))
    return pending


@pytest.mark.parametrize("offset, status", [(0.0299, 0), (0.03, 0), (0.0301, 1)])
def test_bench_at_its_limit(tmp_path, capsys, corners, offset, status):
    pending = bench_tree(tmp_path, {("DLLx1_ASAP7_75t_R", "CLK"): 0.01, ("DLLx1_ASAP7_75t_R", "D"): offset})
    assert bench(tmp_path, pending=pending, corners=corners) == status
    out = capsys.readouterr().out
    assert f"heldout_worst_ratio = {offset / 0.03:.4f}" in out
    assert ("fail DLLx1_ASAP7_75t_R/D" in out) == bool(status)


@pytest.mark.parametrize("first, second, named", [(0.02, 0.01, "CLK"), (0.01, 0.02, "D")])
def test_bench_names_the_worst_pin_in_both_orders(tmp_path, capsys, corners, first, second, named):
    pending = bench_tree(tmp_path, {("DLLx1_ASAP7_75t_R", "CLK"): first, ("DLLx1_ASAP7_75t_R", "D"): second})
    assert bench(tmp_path, pending=pending, corners=corners) == 0
    out = capsys.readouterr().out
    assert f"note: held-out worst at DLLx1_ASAP7_75t_R/{named} at" in out


def test_bench_without_measured_values_or_coefficients_fails(tmp_path):
    with pytest.raises(UtcapError, match="measured.json does not exist"):
        bench(tmp_path)
    (tmp_path / "surrogate").mkdir()
    (tmp_path / "surrogate" / "measured.json").write_text("{not json")
    with pytest.raises(UtcapError, match="cannot be read"):
        bench(tmp_path)


def test_left_out_pin_must_stand_on_the_pending_list(tmp_path, capsys, corners):
    pending = bench_tree(tmp_path, {("DLLx1_ASAP7_75t_R", "CLK"): 0.0})
    write_coefficients(tmp_path / "surrogate" / "lib", "DLLx1_ASAP7_75t_R", "R",
                       {"CLK": flat_model("DLLx1_ASAP7_75t_R", "CLK", 0.40, [Point("tt", 0.7, 25, 40)])},
                       {"D": "measured miss: ratio 1.2"}, "the test")
    assert bench(tmp_path, pending=pending, corners=corners) == 1
    assert "with no row plan:surrogate:DLLx1_ASAP7_75t_R/D" in capsys.readouterr().out
    pending.write_text(f"{pending_key('DLLx1_ASAP7_75t_R', 'D')}  measured miss\n")
    assert bench(tmp_path, pending=pending, corners=corners) == 0


def test_histogram_bins_at_their_edges():
    counts = histogram([0.0, 0.0999, 0.1, 0.95, 1.0, 1.7])
    assert counts[0] == 2 and counts[1] == 1 and counts[9] == 2 and counts[10] == 1


# ----------------------------------------------------------------------------
# Coefficient files and predict
# ----------------------------------------------------------------------------

def test_coefficient_file_round_trip(tmp_path):
    law = known_law()
    fits = {q: PinFit(0.3, 0.15, 25.0) for q in FITTED}
    model = PinModel("DLLx1_ASAP7_75t_R", "CLK", {q: law for q in FITTED}, fits, grid(3))
    path = write_coefficients(tmp_path, "DLLx1_ASAP7_75t_R", "R", {"CLK": model}, {"D": "measured miss"}, "the test")
    assert path.read_text().splitlines()[1].startswith("# generated by the test")
    cell, left_out, models = read_coefficients(path)
    assert cell == "DLLx1_ASAP7_75t_R" and left_out == {"D": "measured miss"}
    point = Point("ss", 0.63, 100, 33)
    assert predict(models["CLK"], point) == pytest.approx(predict(model, point))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("shape", "shaep", 1), "shape is missing"),
    (lambda text: text.replace('model   = "gate-miller-2"', 'model   = "other"'), "model is"),
    (lambda text: text.replace("onset_temperature_ss", "onset_temperatur_ss", 1), "onset_temperature_ss is missing"),
    (lambda text: text.replace("onset_ps = 25.0", "onset_ps = -1.0", 1), "onset_ps must be positive"),
    (lambda text: text + "[[[", "cannot be read"),
])
def test_garbled_coefficient_files_fail(tmp_path, edit, message):
    law = known_law()
    fits = {q: PinFit(0.3, 0.15, 25.0) for q in FITTED}
    model = PinModel("DLLx1_ASAP7_75t_R", "CLK", {q: law for q in FITTED}, fits, grid(3))
    path = write_coefficients(tmp_path, "DLLx1_ASAP7_75t_R", "R", {"CLK": model}, {}, "the test")
    path.write_text(edit(path.read_text()))
    with pytest.raises(UtcapError, match=message):
        read_coefficients(path)


def run_predict(*words):
    return subprocess.run([sys.executable, "-m", "utcap", "predict", *words], capture_output=True, text=True,
                          cwd=ROOT)


def test_predict_against_a_value_worked_by_hand():
    # tests/cases/surrogate/DLLx1_ASAP7_75t_R.toml: gate_vdd 0.1 and onset_vdd
    # ln 2, so at 0.8 V the gate factor is 1.1 and the onset 2 x 40 ps = 80 ps;
    # at 80 ps and shape 2 the Miller share is 1 / (1 + 1) = 0.5, so
    # charge_rise_ff = 0.3 x 1.1 + 0.2 x 0.5 = 0.43 fF
    done = run_predict("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", "--process", "tt", "--vdd", "0.8",
                       "--temperature", "25", "--slew", "80", "--coefficients", str(CASES))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["charge_rise_ff"]) == pytest.approx(0.43, abs=1e-5)
    assert float(values["charge_fall_ff"]) == pytest.approx(0.5 * 1.1 + 0.1 * 0.5, abs=1e-5)
    # each range is its lower end and a span of gate 0.05 and Miller 0.02,
    # so the upper end is 0.43 + 0.05 x 1.1 + 0.02 x 0.5 = 0.495 fF
    for edge in ("rise", "fall"):
        assert float(values[f"range_{edge}_lower_ff"]) == pytest.approx(0.43, abs=1e-5)
        assert float(values[f"range_{edge}_upper_ff"]) == pytest.approx(0.495, abs=1e-5)
    assert values["extrapolated"] == "no"
    assert values["heldout_points"] == "33" and values["heldout_judged"] == "33"
    assert values["heldout_worst_ratio"] == "0.5000"
    assert set(values) == set(QUANTITIES) | {"extrapolated", "heldout_points", "heldout_judged",
                                             "heldout_worst_ratio"}


def test_process_products_against_values_worked_by_hand():
    # the same file: gate_temperature_ff 0.2, so at FF, 0.7 V and 125 C the
    # gate factor is 1.2 and the onset stays 40 ps, a share of 4 / 5 at 80 ps;
    # onset_vdd_ss ln 2, so at SS and 0.8 V the onset is 2 x 2 x 40 = 160 ps
    # and the share at 160 ps is one half, with the gate factor 1.1 of 0.8 V
    for words, rise in ((("--process", "ff", "--vdd", "0.7", "--temperature", "125", "--slew", "80"),
                         0.3 * 1.2 + 0.2 * 0.8),
                        (("--process", "ss", "--vdd", "0.8", "--temperature", "25", "--slew", "160"),
                         0.3 * 1.1 + 0.2 * 0.5)):
        done = run_predict("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", *words, "--coefficients", str(CASES))
        assert done.returncode == 0, done.stderr
        values = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert float(values["charge_rise_ff"]) == pytest.approx(rise, abs=1e-5)


def test_predict_marks_extrapolation_and_refuses_bad_input():
    done = run_predict("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", "--process", "tt", "--vdd", "0.7",
                       "--temperature", "-50", "--slew", "40", "--coefficients", str(CASES))
    assert done.returncode == 0 and "extrapolated = yes" in done.stdout
    for words, message in (
        (("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", "--process", "tt", "--vdd", "0.9"), "supply"),
        (("--cell", "NOCELL", "--pin", "CLK", "--process", "tt", "--vdd", "0.7"), "NOCELL"),
        (("--cell", "DLLx1_ASAP7_75t_R", "--pin", "QQ", "--process", "tt", "--vdd", "0.7"), "no pin QQ"),
        (("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", "--process", "nokit", "--vdd", "0.7"), "nokit"),
    ):
        done = run_predict(*words, "--temperature", "25", "--slew", "40", "--coefficients", str(CASES))
        assert done.returncode != 0 and message in done.stderr, done.stderr


def test_predict_refuses_a_garbled_file(tmp_path):
    (tmp_path / "DLLx1_ASAP7_75t_R.toml").write_text((CASES / "DLLx1_ASAP7_75t_R.toml").read_text()[:300])
    done = run_predict("--cell", "DLLx1_ASAP7_75t_R", "--pin", "CLK", "--process", "tt", "--vdd", "0.7",
                       "--temperature", "25", "--slew", "40", "--coefficients", str(tmp_path))
    assert done.returncode != 0 and "DLLx1_ASAP7_75t_R.toml" in done.stderr


def test_bench_with_every_pin_left_out_fails(tmp_path, corners):
    (tmp_path / "surrogate" / "lib").mkdir(parents=True)
    pending = bench_tree(tmp_path, {})
    write_coefficients(tmp_path / "surrogate" / "lib", "DLLx1_ASAP7_75t_R", "R", {}, {"CLK": "measured miss"},
                       "the test")
    with pytest.raises(UtcapError, match="writes no pin"):
        bench(tmp_path, pending=pending, corners=corners)
