# ============================================================================
# test_compare_corner.py   kit median at the FF and SS corners
# ============================================================================

import os
import re
import shutil
import statistics
from decimal import Decimal
from pathlib import Path

import pytest

from utcap.cli import main
from utcap.kit import corner_record

ROOT = Path(__file__).resolve().parent.parent
WRITTEN = ROOT / "lib" / "tt"

# file order, which is also the order of the rows that compare-kit reads
LATCHES = ("DHLx2_ASAP7_75t_L", "DLLx1_ASAP7_75t_R")
PINS = ("CLK", "D")
EDGES = ("rise", "fall")
KIT_FILES = {"R": "RVT", "L": "LVT", "SL": "SLVT"}


# ----------------------------------------------------------------------------
# Kit values from the kit Liberty text
# ----------------------------------------------------------------------------

def kit_path(corner, cell):
    flavour = KIT_FILES[cell.rsplit("_", 1)[1]]
    name = f"asap7sc7p5t_SEQ_{flavour}_{corner.upper()}_nldm_220123.lib"
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM" / name


def kit_values(corner, cell):
    """{pin: {edge: Decimal}} of the input pins of a kit cell."""
    path = kit_path(corner, cell)
    text = path.read_text()
    start = text.find(f"\n  cell ({cell}) {{")
    if start < 0:
        raise LookupError(f"{cell} is not in {path}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end] if end > 0 else text[start:]

    values = {}
    parts = re.split(r"\n    pin \((\w+)\) \{", body)
    for pin, block in zip(parts[1::2], parts[2::2]):
        if not re.search(r"\n      direction : input;", block):
            continue
        values[pin] = {}
        for edge in EDGES:
            found = re.search(rf"\n      {edge}_capacitance : ([0-9.]+);", block)
            if not found:
                raise LookupError(f"{path}: {cell} pin {pin} has no {edge}_capacitance")
            values[pin][edge] = Decimal(found.group(1))
    return values


# ----------------------------------------------------------------------------
# Written files and build tree
# ----------------------------------------------------------------------------

@pytest.fixture
def build(kit, tmp_path, facts):
    """A build tree whose kit facts of FF and SS are parsed once a session."""
    for name in ("ff", "ss"):
        corner_record(kit, name, facts)
    root = tmp_path / "build"
    shutil.copytree(facts, root / "cache" / "kit")
    return root


def set_values(text, values):
    for pin, edges in values.items():
        start = text.index(f"\n    pin ({pin}) {{")
        end = text.index("\n    }", start)
        block = text[start:end]
        for edge, value in edges.items():
            block, count = re.subn(rf"\n      {edge}_capacitance : [^;]+;",
                                   f"\n      {edge}_capacitance : {value};", block)
            assert count == 1, f"{pin} {edge}_capacitance found {count} times"
        text = text[:start] + block + text[end:]
    return text


def write_library(root, corner, errors, digits=None):
    """Write each cell of errors with every value at kit * (1 + e / 100), e
    taken in row order (CLK rise, CLK fall, D rise, D fall). Without digits
    the exact decimal product is written; digits rounds it to that many
    significant digits, as the Liberty writer does."""
    folder = root / "lib" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for cell, cell_errors in errors.items():
        kit = kit_values(corner, cell)
        steps = iter(cell_errors)
        values = {}
        for pin in PINS:
            values[pin] = {}
            for edge in EDGES:
                value = kit[pin][edge] * (1 + Decimal(next(steps)) / 100)
                values[pin][edge] = format(value, f".{digits}g") if digits else str(value)
        text = set_values((WRITTEN / f"{cell}.lib").read_text(), values)
        (folder / f"{cell}.lib").write_text(corner_header(text, corner))
    return folder


def corner_header(text, corner):
    """The written TT header moved to the corner's nominal supply and
    temperature, read from the corner's kit file."""
    kit = kit_path(corner, "DLLx1_ASAP7_75t_R").read_text()
    for key in ("nom_voltage", "nom_temperature"):
        value = re.search(rf"^\s*{key}\s*:\s*([^;]+);", kit, re.M).group(1)
        text, count = re.subn(rf"(\n\s*{key}\s*:\s*)[^;]+;", rf"\g<1>{value};", text, count=1)
        assert count == 1
    return text


def written_values(path):
    """{pin: {edge: Decimal}} of a written file, read back from its text."""
    text = Path(path).read_text()
    values = {}
    for pin in PINS:
        start = text.index(f"\n    pin ({pin}) {{")
        block = text[start:text.index("\n    }", start)]
        values[pin] = {edge: Decimal(re.search(rf"\n      {edge}_capacitance : ([0-9.]+);", block).group(1))
                       for edge in EDGES}
    return values


def compare(root, corner, capsys):
    code = main(["--build", str(root), "compare-kit", "--corner", corner])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(out, name):
    (value,) = re.findall(rf"^{name} = (\S+)$", out, re.MULTILINE)
    return value


def notes(out):
    """{label: (count, median, worst, cell pin edge)} of the group notes."""
    found = {}
    for line in out.splitlines():
        match = re.fullmatch(r"note: (.+): (\d+) values, median ([\d.]+) %, worst ([\d.]+) % at (\S+ \S+ \S+)", line)
        if match:
            label, count, median, worst, where = match.groups()
            found[label] = (int(count), median, worst, where)
    return found


def error_pct(value, reference):
    return abs(value - reference) / reference * 100


# ----------------------------------------------------------------------------
# Cell median at the limit
# ----------------------------------------------------------------------------

def every_value(percent, sign):
    """Four errors of one size with alternate signs, the first of sign."""
    return [sign * percent, -sign * percent, sign * percent, -sign * percent]


@pytest.mark.parametrize("corner, sign", [("ff", 1), ("ff", -1), ("ss", 1), ("ss", -1)])
def test_median_at_the_limit_keeps_every_cell(build, capsys, corner, sign):
    # every value written in full at exactly kit * 1.1 (or 0.9), because six
    # significant digits would move the error by up to 1e-4 %
    folder = write_library(build, corner, {cell: [sign * 10] * 4 for cell in LATCHES})
    code, out, err = compare(build, corner, capsys)
    assert code == 0, err
    assert printed(out, "capacitance_median_error_pct") == "10.000"
    assert printed(out, "kit_cells_missed") == "0"
    assert sorted(path.name for path in folder.iterdir()) == [f"{cell}.lib" for cell in LATCHES]
    assert not folder.with_name(f"{corner}.missed").exists()
    assert (build / "reports" / corner / "kit_missed.txt").read_text().splitlines()[-1] == "none"


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_median_inside_the_limit_keeps_every_cell(build, capsys, corner):
    folder = write_library(build, corner, {cell: every_value(Decimal("9.99"), 1) for cell in LATCHES})
    code, out, err = compare(build, corner, capsys)
    assert code == 0, err
    assert printed(out, "capacitance_median_error_pct") == "9.990"
    assert printed(out, "kit_cells_missed") == "0"
    assert sorted(path.name for path in folder.iterdir()) == [f"{cell}.lib" for cell in LATCHES]
    assert (build / "reports" / corner / "kit_missed.txt").read_text().splitlines()[-1] == "none"


@pytest.mark.parametrize("corner", ["ff", "ss"])
@pytest.mark.parametrize("past", LATCHES)
def test_median_just_past_the_limit_leaves_the_cell_out(build, capsys, corner, past):
    (kept,) = [cell for cell in LATCHES if cell != past]
    folder = write_library(build, corner, {past: every_value(Decimal("10.01"), -1),
                                           kept: every_value(Decimal("9.99"), 1)})
    code, out, err = compare(build, corner, capsys)
    assert code == 0, err

    # median taken again without the cell left out
    assert printed(out, "kit_cells_missed") == "1"
    assert printed(out, "capacitance_median_error_pct") == "9.990"
    assert [path.name for path in folder.iterdir()] == [f"{kept}.lib"]
    missed = folder.with_name(f"{corner}.missed")
    assert [path.name for path in missed.iterdir()] == [f"{past}.lib"]

    lines = (build / "reports" / corner / "kit_missed.txt").read_text().splitlines()
    assert len(lines) == 3
    assert lines[1].startswith("before any cell is left out: 8 values of 2 cells, median ")
    assert lines[2].startswith(f"{past} is left out of the library ({missed / past}.lib)")
    assert "median error against the kit is 10.01 %" in lines[2]
    assert f"note: {lines[2]}" in out.splitlines()

    # no group note counts a value of the cell left out
    assert all(where.split()[0] == kept for _, _, _, where in notes(out).values())


# ----------------------------------------------------------------------------
# Median by hand
# ----------------------------------------------------------------------------

SPREAD = {
    "DHLx2_ASAP7_75t_L": ["3.1", "-7.4", "5.2", "-1.3"],
    "DLLx1_ASAP7_75t_R": ["-6.6", "2.4", "8.9", "-4.7"],
}


def hand_median(written, kit, swap=False):
    errors = []
    for cell in LATCHES:
        for pin in PINS:
            for edge in EDGES:
                other = {"rise": "fall", "fall": "rise"}[edge] if swap else edge
                errors.append(error_pct(written[cell][pin][edge], kit[cell][pin][other]))
    return statistics.median(errors)


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_median_by_hand(build, capsys, corner):
    folder = write_library(build, corner, SPREAD, digits=6)
    written = {cell: written_values(folder / f"{cell}.lib") for cell in LATCHES}
    kit = {cell: kit_values(corner, cell) for cell in LATCHES}
    typical = {cell: kit_values("tt", cell) for cell in LATCHES}
    expected = hand_median(written, kit)

    # the case must tell the corner's kit from TT and rise from fall at the
    # three decimals printed
    assert abs(hand_median(written, typical) - expected) > Decimal("0.002")
    assert abs(hand_median(written, kit, swap=True) - expected) > Decimal("0.002")

    code, out, err = compare(build, corner, capsys)
    assert code == 0, err
    assert printed(out, "kit_cells_missed") == "0"
    assert abs(Decimal(printed(out, "capacitance_median_error_pct")) - expected) <= Decimal("0.0005")

    # the comparison table holds the corner's kit values
    table = (build / "reports" / corner / "kit_comparison.csv").read_text().splitlines()
    assert table[0].startswith(f"# kit comparison at {corner},")
    rows = [line.split(",") for line in table[2:]]
    assert len(rows) == 8
    for cell, pin, edge, _, kit_value, error in rows:
        assert Decimal(kit_value) == kit[cell][pin][edge]
        reference = error_pct(written[cell][pin][edge], kit[cell][pin][edge])
        assert abs(Decimal(error) - reference) <= Decimal("0.005")


# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

# both cells are RVT, so the flavour note holds all eight rows
PAIR = ("DHLx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R")
FIRST = ["-9", "1", "-3", "5", "8", "-2", "4", "-6"]


@pytest.mark.parametrize("corner", ["ff", "ss"])
@pytest.mark.parametrize("errors, cell_worst, flavour_worst", [
    (FIRST, {PAIR[0]: ("9.00", "DHLx2_ASAP7_75t_R CLK rise"), PAIR[1]: ("8.00", "DLLx1_ASAP7_75t_R CLK rise")},
     "DHLx2_ASAP7_75t_R CLK rise"),
    (FIRST[::-1], {PAIR[0]: ("8.00", "DHLx2_ASAP7_75t_R D fall"), PAIR[1]: ("9.00", "DLLx1_ASAP7_75t_R D fall")},
     "DLLx1_ASAP7_75t_R D fall"),
], ids=["largest-first", "largest-last"])
def test_worst_value_named(build, capsys, catalogue, corner, errors, cell_worst, flavour_worst):
    write_library(build, corner, {PAIR[0]: errors[:4], PAIR[1]: errors[4:]}, digits=6)
    code, out, err = compare(build, corner, capsys)
    assert code == 0, err
    found = notes(out)

    # one kind each, so the kind notes and the kind and flavour notes are per cell
    kinds = [catalogue.cell(cell).kind for cell in PAIR]
    assert kinds[0] != kinds[1]
    for cell, kind in zip(PAIR, kinds):
        for label in (f"{kind} R", f"kind {kind}"):
            count, _, value, where = found[label]
            assert (count, value, where) == (4, *cell_worst[cell]), label
    count, _, value, where = found["flavour R"]
    assert (count, value, where) == (8, "9.00", flavour_worst)

    groups = (build / "reports" / corner / "kit_groups.csv").read_text().splitlines()[2:]
    assert [line.split(",")[-1] for line in groups] == [cell_worst[cell][1] for cell in PAIR]


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("stray", [None, "notes.txt"])
def test_library_without_liberty(build, capsys, stray):
    folder = build / "lib" / "ff"
    folder.mkdir(parents=True)
    if stray:
        (folder / stray).write_text("DLLx1_ASAP7_75t_R\n")
    code, out, err = compare(build, "ff", capsys)
    assert code == 2
    assert f"no written Liberty in {folder}" in err
    assert "capacitance_median_error_pct" not in out


def test_library_folder_missing(build, capsys):
    code, out, err = compare(build, "ss", capsys)
    assert code == 2
    assert f"no written Liberty in {build / 'lib' / 'ss'}" in err


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_cell_not_in_the_kit(build, capsys, corner):
    folder = write_library(build, corner, {cell: every_value(Decimal("1"), 1) for cell in LATCHES})
    source = folder / "DLLx1_ASAP7_75t_R.lib"
    source.write_text(source.read_text().replace("DLLx1_ASAP7_75t_R", "NOKITx1_ASAP7_75t_R"))
    code, out, err = compare(build, corner, capsys)
    assert code == 2
    assert f"cell NOKITx1_ASAP7_75t_R is not in the kit Liberty {kit_path(corner, 'DLLx1_ASAP7_75t_R')}" in err
    assert "capacitance_median_error_pct" not in out


def test_corner_not_in_the_kit(build, capsys):
    code, out, err = compare(build, "nokit", capsys)
    assert code == 2
    assert "corner nokit: the kit has no model card" in err
    assert "7nm_NOKIT.pm" in err
    assert out == ""


def extra_pin(text):
    """A copy of pin D as an input X that the kit lacks."""
    start = text.index("\n    pin (D) {")
    end = text.index("\n    }", start) + len("\n    }")
    return text[:end] + text[start:end].replace("pin (D)", "pin (X)") + text[end:]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("      fall_capacitance : ", "      fall_cap : ", 1),
     "DLLx1_ASAP7_75t_R pin CLK has no fall_capacitance"),
    (lambda text: text.replace("pin (D)", "pin (X)"), "DLLx1_ASAP7_75t_R lacks the kit's input pins D"),
    (lambda text: extra_pin(text), "DLLx1_ASAP7_75t_R pin X has no kit value"),
    (lambda text: text[: len(text) // 2], "has no nom_voltage"),
    (lambda text: text[: len(text) * 3 // 4], "cannot be parsed"),
    (lambda text: text.replace("nom_voltage : 0.63;", "nom_voltage : 0.7;"), "not corner ss's 0.63"),
], ids=["no-fall", "missing-pin", "unknown-pin", "truncated-header", "truncated", "other-corner"])
def test_damaged_written_file(build, capsys, damage, message):
    folder = write_library(build, "ss", {cell: every_value(Decimal("1"), 1) for cell in LATCHES})
    source = folder / "DLLx1_ASAP7_75t_R.lib"
    source.write_text(damage(source.read_text()))
    code, out, err = compare(build, "ss", capsys)
    assert code == 2
    assert str(source) in err
    assert message in err
    assert "capacitance_median_error_pct" not in out


@pytest.mark.parametrize("corner", ["ff", "ss"])
def test_second_run_lists_the_cell_left_out_before(build, capsys, corner):
    past, kept = LATCHES
    write_library(build, corner, {past: every_value(Decimal("10.01"), -1), kept: every_value(Decimal("9.99"), 1)})
    first = compare(build, corner, capsys)
    second = compare(build, corner, capsys)
    assert first[0] == second[0] == 0
    for code, out, err in (first, second):
        assert printed(out, "kit_cells_missed") == "1"
        assert printed(out, "capacitance_median_error_pct") == "9.990"
    lines = (build / "reports" / corner / "kit_missed.txt").read_text().splitlines()
    assert lines[1].startswith("before any cell is left out: 8 values of 2 cells, median ")
    assert lines[2].startswith(f"{past} is left out of the library")
    assert len(lines) == 3
