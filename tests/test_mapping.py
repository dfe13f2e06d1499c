# ============================================================================
# test_mapping.py   Yosys mapping proof on written Liberty files
# ============================================================================

import re
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.cli import main
from utcap.liberty import cell_text
from utcap.mapping import (
    FlavourMap,
    SkippedFlavour,
    figures,
    map_corner,
    parse_clock_gate,
    parse_stat,
    read_log,
    run_yosys,
    within,
)

CASES = Path(__file__).resolve().parent / "cases"
# a log of yosys/map.tcl on every R cell of this file's library
RECORDED = CASES / "yosys_map_R.txt"

CLOCK_GATE = "ICGx4_ASAP7_75t_R"
FLOP = "DFFHQNx3_ASAP7_75t_R"
SCAN = "SDFLx2_ASAP7_75t_R"
HIGH = "DHLx2_ASAP7_75t_R"
LOW = "DLLx1_ASAP7_75t_R"
SET_RESET = "DFFASRHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
STORAGE = [SET_RESET, FLOP, HIGH, LOW, SCAN]
EVERY = [CLOCK_GATE] + STORAGE + [INVERTER]

# the storage kinds that the register design needs in a flavour
NEEDED = [SET_RESET, HIGH, LOW]

ROLES = {"clock gate": [CLOCK_GATE], "storage": STORAGE, "inverter": [INVERTER]}


def liberty_text(catalogue, header, name):
    cell = catalogue.cell(name)
    values = {pin: {"rise": 0.52, "fall": 0.48} for pin in cell.inputs}
    ranges = {pin: {"rise": (0.40, 0.60), "fall": (0.38, 0.58)} for pin in cell.inputs}
    return cell_text(cell, header, 0.3, values, f"utcap_{name}_tt", ranges=ranges)


def write_library(root, catalogue, header, names, edits=None):
    """A build root whose lib/tt holds the named cells, one file each; edits
    maps a cell to a function of its text."""
    folder = root / "lib" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        text = liberty_text(catalogue, header, name)
        if edits and name in edits:
            text = edits[name](text)
        (folder / f"{name}.lib").write_text(text)
    return root


def run_map(root, catalogue):
    return map_corner(root / "lib" / "tt", root / "map" / "tt", catalogue)


def only_run(records):
    runs = [record for record in records if isinstance(record, FlavourMap)]
    assert len(runs) == 1
    return runs[0]


def uses(run):
    return {use.cell: use for use in run.cells}


def without_clock_gate_pins(text):
    kept = [line for line in text.splitlines(keepends=True) if "clock_gate_" not in line]
    assert len(kept) == len(text.splitlines()) - 4
    return "".join(kept)


@pytest.fixture(scope="module")
def full(tmp_path_factory, catalogue, header):
    root = write_library(tmp_path_factory.mktemp("full"), catalogue, header, EVERY)
    return root, run_map(root, catalogue)


# ----------------------------------------------------------------------------
# Whole flavour
# ----------------------------------------------------------------------------

def test_every_kind_is_instantiated(full):
    root, records = full
    run = only_run(records)
    found = uses(run)
    assert {name: found[name].instances for name in EVERY} == {
        CLOCK_GATE: 1, SET_RESET: 1, FLOP: 5, HIGH: 1, LOW: 1, SCAN: 0, INVERTER: 8,
    }
    assert run.storage == {}
    assert run.missing == []
    assert figures(records) == (0, 0)
    assert run.log == root / "map" / "tt" / "R.log"
    assert run.log.is_file()


def test_other_flavours_are_not_run(full):
    _, records = full
    skipped = [record for record in records if isinstance(record, SkippedFlavour)]
    assert sorted(record.flavour for record in skipped) == ["L", "SL"]
    assert all("not run" in record.reason for record in skipped)


def test_only_the_inverter_fails(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [INVERTER])
    with pytest.raises(UtcapError, match="holds no flavour with every storage kind"):
        run_map(root, catalogue)


@pytest.mark.parametrize("left", NEEDED)
def test_flavour_without_a_needed_kind_is_not_mapped(tmp_path, catalogue, header, left):
    root = write_library(tmp_path, catalogue, header, [name for name in EVERY if name != left])
    with pytest.raises(UtcapError, match="holds no flavour with every storage kind"):
        run_map(root, catalogue)


def test_incomplete_flavour_is_noted_beside_a_mapped_one(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, EVERY + ["DLLx1_ASAP7_75t_L", "ICGx4_ASAP7_75t_L"])
    records = run_map(root, catalogue)
    skipped = [record for record in records if isinstance(record, SkippedFlavour) and record.flavour == "L"]
    assert len(skipped) == 1
    assert "latch high" in skipped[0].reason and "flop with async set and reset" in skipped[0].reason
    assert figures(records) == (0, 0)


# ----------------------------------------------------------------------------
# Clock gate attributes
# ----------------------------------------------------------------------------

def test_clock_gate_without_pin_attributes(tmp_path, catalogue, header, full):
    root = write_library(tmp_path, catalogue, header, EVERY, {CLOCK_GATE: without_clock_gate_pins})
    records = run_map(root, catalogue)
    run = only_run(records)
    gate = uses(run)[CLOCK_GATE]
    assert not gate.usable
    assert gate.instances == 0
    assert "missing clock_gate_clock_pin" in gate.reason
    # the enable goes into a multiplexer in front of each of the four flops
    assert run.gates.get("$_MUX_") == 4
    assert run.missing == [CLOCK_GATE]
    assert figures(records) == (0, 1)
    assert figures(full[1]) == (0, 0)


def test_clock_gate_enable_pin_renamed(tmp_path, catalogue, header):
    def rename(text):
        assert text.count("clock_gate_enable_pin") == 1
        return text.replace("clock_gate_enable_pin", "clock_gate_enabled_pin")

    root = write_library(tmp_path, catalogue, header, [CLOCK_GATE, FLOP, INVERTER] + NEEDED, {CLOCK_GATE: rename})
    run = only_run(run_map(root, catalogue))
    assert "missing clock_gate_enable_pin" in uses(run)[CLOCK_GATE].reason
    assert run.missing == [CLOCK_GATE]


# ----------------------------------------------------------------------------
# Scan flop
# ----------------------------------------------------------------------------

def test_scan_flop_cannot_be_used(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [SCAN, INVERTER] + NEEDED)
    run = only_run(run_map(root, catalogue))
    scan = uses(run)[SCAN]
    assert not scan.usable
    assert scan.instances == 0
    assert "(SE & SI) | (!SE & D)" in scan.reason
    assert "does not contain ff output 'IQ'" in scan.reason
    # the plain flops, the falling-edge flop included, go to the flop with set and reset
    assert uses(run)[SET_RESET].instances == 6
    assert run.storage == {}
    assert run.missing == []


def test_falling_edge_flop_takes_an_inverted_clock(full):
    _, records = full
    run = only_run(records)
    assert "$_DFF_N_" not in run.storage
    assert uses(run)[FLOP].instances == 5


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_inverter_liberty(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [FLOP])
    with pytest.raises(UtcapError) as error:
        run_map(root, catalogue)
    assert str(root / "lib" / "tt" / f"{INVERTER}.lib") in str(error.value)


def test_missing_library_folder(tmp_path, catalogue):
    with pytest.raises(UtcapError) as error:
        run_map(tmp_path, catalogue)
    assert str(tmp_path / "lib" / "tt") in str(error.value)


def test_missing_design(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [FLOP, INVERTER])
    design = tmp_path / "absent.v"
    with pytest.raises(UtcapError) as error:
        map_corner(root / "lib" / "tt", root / "map" / "tt", catalogue, design=design)
    assert str(design) in str(error.value)


def test_truncated_liberty_fails_in_yosys(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [FLOP, INVERTER] + NEEDED,
                         {FLOP: lambda text: text[: len(text) // 2]})
    with pytest.raises(UtcapError) as error:
        run_map(root, catalogue)
    assert "ERROR" in str(error.value)
    assert str(root / "map" / "tt" / "R.log") in str(error.value)


def test_inverter_with_other_pins(tmp_path, catalogue, header):
    def rename(text):
        assert text.count("pin (A)") == 1
        return text.replace("pin (A)", "pin (I)").replace('"!A"', '"!I"')

    root = write_library(tmp_path, catalogue, header, [FLOP, INVERTER] + NEEDED, {INVERTER: rename})
    with pytest.raises(UtcapError, match="does not have a port named 'A'"):
        run_map(root, catalogue)


def test_file_holding_another_cell(tmp_path, catalogue, header):
    root = write_library(tmp_path, catalogue, header, [FLOP, INVERTER])
    folder = root / "lib" / "tt"
    (folder / f"{FLOP}.lib").rename(folder / f"{LOW}.lib")
    with pytest.raises(UtcapError, match=f"must hold exactly the cell {LOW}"):
        run_map(root, catalogue)


def test_missing_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UtcapError, match="not on PATH"):
        run_yosys({}, tmp_path, "R")


def test_yosys_timeout(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "yosys"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho started\n/bin/sleep 30 &\nwait\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(UtcapError, match="longer than 1 s"):
        run_yosys({}, tmp_path / "map", "R", timeout=1)


def test_non_zero_exit(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "yosys"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho something went wrong\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(UtcapError, match="exit status 3"):
        run_yosys({}, tmp_path / "map", "R")


# ----------------------------------------------------------------------------
# Log parser on a recorded log
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def recorded():
    return RECORDED.read_text()


def test_recorded_log(recorded):
    run = read_log(recorded, RECORDED, "R", ROLES)
    assert run.storage == {}
    assert run.gates == {"$_ANDNOT_": 1}
    assert uses(run)[FLOP].instances == 5
    assert not uses(run)[SCAN].usable
    assert run.missing == []


def test_log_without_stat_section(recorded):
    start = recorded.index("UTCAP stat begin")
    with pytest.raises(UtcapError) as error:
        read_log(recorded[:start], RECORDED, "R", ROLES)
    assert "no stat section" in str(error.value)
    assert str(RECORDED) in str(error.value)


def test_log_ending_inside_stat_section(recorded):
    end = recorded.index("UTCAP stat end")
    with pytest.raises(UtcapError, match="ends inside the stat section"):
        read_log(recorded[:end], RECORDED, "R", ROLES)


def test_log_with_error_line(recorded):
    text = recorded + "ERROR: Can't open liberty file `x.lib'\n"
    with pytest.raises(UtcapError, match="Can't open liberty file"):
        read_log(text, RECORDED, "R", ROLES)


def test_unread_stat_line(recorded):
    text = recorded.replace("       18 cells\n", "       18 cells\n   something else\n")
    with pytest.raises(UtcapError, match="unread line in the stat section"):
        read_log(text, RECORDED, "R", ROLES)


def test_unknown_cell_in_netlist(recorded):
    start = recorded.index("UTCAP stat begin")
    stat = recorded[start:]
    assert stat.count("   $_ANDNOT_\n") == 1
    text = recorded[:start] + stat.replace("   $_ANDNOT_\n", "   NAND2x1\n")
    with pytest.raises(UtcapError, match="NAND2x1"):
        read_log(text, RECORDED, "R", ROLES)


def test_garbled_text():
    with pytest.raises(UtcapError, match="has no clockgate section"):
        read_log("Yosys 0.69\nsomething else\n", "garbled.log", "R", ROLES)


# ----------------------------------------------------------------------------
# Stat counts
# ----------------------------------------------------------------------------

STAT = """\
14. Printing statistics.

=== registers ===

        +----------Local Count, excluding submodules.
        | 
       25 wires
       15 ports
       {total} cells
        1   $_ANDNOT_
        5   DFFHQNx3_ASAP7_75t_R
        8   INVx1_ASAP7_75t_R
"""


def test_stat_equal_counts():
    table = parse_stat(STAT.format(total=14).splitlines(), "stat.log")
    assert table.cells == 14
    assert table.types == {"$_ANDNOT_": 1, "DFFHQNx3_ASAP7_75t_R": 5, INVERTER: 8}


@pytest.mark.parametrize("total", [13, 15])
def test_stat_unequal_counts(total):
    with pytest.raises(UtcapError, match=f"counts {total} cells but lists 14"):
        parse_stat(STAT.format(total=total).splitlines(), "stat.log")


def test_stat_of_another_module():
    with pytest.raises(UtcapError, match="one module registers"):
        parse_stat(STAT.format(total=14).replace("registers", "other").splitlines(), "stat.log")


def test_clock_gate_warning_runs_into_count():
    lines = [
        "maybe valid icg: ICGx4_ASAP7_75t_R",
        "Warning: Malformed liberty file - missing clock_gate_enable_pin in cell ICGx4_ASAP7_75t_RConverted 0 FFs.",
    ]
    selected, converted, warnings = parse_clock_gate(lines, "gate.log")
    assert selected == []
    assert converted == 0
    assert warnings == ["Malformed liberty file - missing clock_gate_enable_pin in cell ICGx4_ASAP7_75t_R"]


def test_clock_gate_count_twice():
    with pytest.raises(UtcapError, match="flop count twice"):
        parse_clock_gate(["Converted 4 FFs.", "Converted 0 FFs."], "gate.log")


# ----------------------------------------------------------------------------
# Limits and exit status
# ----------------------------------------------------------------------------

def test_limit():
    assert within(0)
    assert not within(1)


def test_exit_status_at_zero(full, capsys):
    root, _ = full
    assert main(["--build", str(root), "map"]) == 0
    out = capsys.readouterr().out
    assert "mapping_unmapped_storage = 0" in out
    assert "mapping_kinds_missing = 0" in out


def test_exit_status_one_storage_element_left(tmp_path, catalogue, header, capsys):
    # the flop with set and reset is written without its preset, so
    # dfflibmap cannot take it for the design's flop with set and reset
    def without_preset(text):
        cut = re.sub(r"\n\s*preset\s*:[^;]*;", "", text, count=1)
        assert cut != text
        return re.sub(r"\n\s*clear_preset_var[12]\s*:[^;]*;", "", cut)

    root = write_library(tmp_path, catalogue, header, EVERY, {SET_RESET: without_preset})
    assert main(["--build", str(root), "map"]) == 1
    out = capsys.readouterr().out
    assert "mapping_unmapped_storage = 1" in out
    assert "mapping_kinds_missing = 0" in out
    assert "$_DFFSR_PNP_ 1" in out


def test_exit_status_one_kind_missing(tmp_path, catalogue, header, capsys):
    root = write_library(tmp_path, catalogue, header, EVERY, {CLOCK_GATE: without_clock_gate_pins})
    assert main(["--build", str(root), "map"]) == 1
    out = capsys.readouterr().out
    assert "mapping_unmapped_storage = 0" in out
    assert "mapping_kinds_missing = 1" in out


def test_exit_status_missing_library(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "map"]) == 2
    assert str(tmp_path / "lib" / "tt") in capsys.readouterr().err
