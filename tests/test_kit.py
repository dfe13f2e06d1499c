# ============================================================================
# test_kit.py   kit paths, netlists, header record and area
# ============================================================================

import os

import pytest
from liberty.parser import parse_liberty

from utcap import UtcapError, write_whole
from utcap.kit import (
    Kit,
    cell_area,
    check_node,
    flavour_of,
    header_from_library,
    kit_cell,
    need_file,
    open_kit,
    prepare_netlist,
    subcircuit_ports,
    unit_scale,
)


# ----------------------------------------------------------------------------
# Opening the kit
# ----------------------------------------------------------------------------

def test_unknown_kit_name():
    with pytest.raises(UtcapError) as error:
        open_kit("nokit")
    assert "nokit" in str(error.value)


@pytest.mark.parametrize("key", ["PDK_ROOT", "FLOW_HOME"])
def test_root_not_set(monkeypatch, key):
    monkeypatch.delenv(key, raising=False)
    with pytest.raises(UtcapError) as error:
        open_kit()
    assert f"${key} is not set" in str(error.value)


@pytest.mark.parametrize("key", ["PDK_ROOT", "FLOW_HOME"])
def test_root_not_a_folder(monkeypatch, tmp_path, key):
    missing = tmp_path / "no_such_folder"
    monkeypatch.setenv(key, str(missing))
    with pytest.raises(UtcapError) as error:
        open_kit()
    assert f"${key}" in str(error.value)
    assert str(missing) in str(error.value)


def test_kit_files_exist(kit):
    for path in (kit.netlist("R"), kit.models("tt"), kit.liberty("L", "tt"), kit.lef("SL")):
        assert need_file(path, "kit file") == path


# ----------------------------------------------------------------------------
# Missing files and cells
# ----------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    empty = Kit("asap7", tmp_path, tmp_path)
    with pytest.raises(UtcapError) as error:
        prepare_netlist(empty, "DLLx1_ASAP7_75t_R", tmp_path / "netlists")
    assert str(empty.netlist("R")) in str(error.value)


def test_missing_model_file(tmp_path):
    empty = Kit("asap7", tmp_path, tmp_path)
    with pytest.raises(UtcapError) as error:
        need_file(empty.models("tt"), "model file")
    assert "model file" in str(error.value)
    assert str(empty.models("tt")) in str(error.value)


def test_cell_not_in_netlist(kit, tmp_path):
    with pytest.raises(UtcapError) as error:
        prepare_netlist(kit, "ASYNC_DFFHx1_ASAP7_75t_R", tmp_path)
    assert "ASYNC_DFFHx1_ASAP7_75t_R" in str(error.value)
    assert not (tmp_path / "ASYNC_DFFHx1_ASAP7_75t_R.sp").exists()


def test_cell_not_in_kit_liberty(tt):
    with pytest.raises(UtcapError, match="ASYNC_DFFHx1_ASAP7_75t_R"):
        kit_cell(tt, "ASYNC_DFFHx1_ASAP7_75t_R")


# ----------------------------------------------------------------------------
# Netlist preparation
# ----------------------------------------------------------------------------

def test_prepared_netlist(kit, tmp_path):
    path = prepare_netlist(kit, "DLLx1_ASAP7_75t_R", tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* DLLx1_ASAP7_75t_R prepared by utcap")
    devices = [line for line in lines if line.startswith(("N", "n")) and not line.startswith("N_")]
    assert devices
    assert not [line for line in lines if line.startswith(("M", "m"))]
    assert not [line for line in devices if " W=" in line or " w=" in line]
    assert any(line.startswith(".subckt PM_DLLx1_ASAP7_75t_R%") for line in lines)


def test_prepared_again_leaves_no_temporary_file(kit, tmp_path):
    first = prepare_netlist(kit, "DLLx1_ASAP7_75t_R", tmp_path).read_text()
    second = prepare_netlist(kit, "DLLx1_ASAP7_75t_R", tmp_path).read_text()
    assert first == second
    assert [path.name for path in tmp_path.iterdir()] == ["DLLx1_ASAP7_75t_R.sp"]


def test_whole_write_replaces(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("old and longer text\n")
    write_whole(path, "new\n")
    assert path.read_text() == "new\n"
    assert [item.name for item in tmp_path.iterdir()] == ["cell.sp"]


def test_whole_write_into_a_missing_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        write_whole(tmp_path / "none" / "cell.sp", "text\n")


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_clock_gate_storage_node_in_netlist(kit, tmp_path, flavour):
    cell = f"ICGx4_ASAP7_75t_{flavour}"
    check_node(prepare_netlist(kit, cell, tmp_path), cell, "N_M8_g")


def test_storage_node_not_in_netlist(kit, tmp_path):
    path = prepare_netlist(kit, "ICGx4_ASAP7_75t_R", tmp_path)
    with pytest.raises(UtcapError) as error:
        check_node(path, "ICGx4_ASAP7_75t_R", "N_M99_g")
    assert "N_M99_g" in str(error.value)
    assert str(path) in str(error.value)


# hand netlists for the node check
NODE_LINES = {
    "device": "Nm1 q iq vss vss nmos_rvt l=20e-9 nfin=2",
    "comment": "* iq is the storage node",
    "control": ".save iq",
}


@pytest.mark.parametrize("place", ["device", "comment", "control"])
def test_storage_node_line_kinds(tmp_path, place):
    path = tmp_path / "cell.sp"
    path.write_text("\n".join([
        ".subckt CELL vss vdd q",
        NODE_LINES[place],
        "Nm2 q a vss vss nmos_rvt l=20e-9 nfin=2",
        ".ends CELL",
        "",
    ]))
    if place == "device":
        check_node(path, "CELL", "IQ")
        return
    with pytest.raises(UtcapError) as error:
        check_node(path, "CELL", "IQ")
    assert "IQ" in str(error.value)


def test_subcircuit_ports(kit):
    assert set(subcircuit_ports(kit, "DLLx1_ASAP7_75t_R")) == {"VSS", "VDD", "CLK", "D", "Q"}


def test_area_matches_kit_liberty(kit, tt):
    group, _ = kit_cell(tt, "DLLx1_ASAP7_75t_R")
    assert cell_area(kit, "DLLx1_ASAP7_75t_R") == pytest.approx(float(group["area"]), rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Names and units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, flavour", [
    ("DLLx1_ASAP7_75t_R",    "R"),
    ("DFFHQNx3_ASAP7_75t_L", "L"),
    ("ICGx4_ASAP7_75t_SL",   "SL"),
])
def test_flavour_of(name, flavour):
    assert flavour_of(name) == flavour


def test_flavour_missing():
    with pytest.raises(UtcapError, match="DLLx1"):
        flavour_of("DLLx1")


@pytest.mark.parametrize("text, base, value", [
    ("1ps",    "s",   1e-12),
    ('"1ns"',  "s",   1e-9),
    ("1kohm",  "ohm", 1e3),
    ("1V",     "V",   1.0),
    ("10mA",   "A",   1e-2),
])
def test_unit_scale(text, base, value):
    assert unit_scale(text, base) == pytest.approx(value, rel=1e-12, abs=0)


def test_unit_scale_wrong_base():
    with pytest.raises(UtcapError, match="1ps"):
        unit_scale("1ps", "V")


# ----------------------------------------------------------------------------
# Header record
# ----------------------------------------------------------------------------

def test_header_from_cut_library(tmp_path, header_text):
    path = tmp_path / "header.lib"
    path.write_text(header_text)
    header = header_from_library(parse_liberty(header_text), path, "R", "tt")
    assert header.nominal_slew == 40.0
    assert header.voltage == 0.7
    assert header.temperature == 25
    assert header.slew_lower_threshold_pct_rise == 10
    assert header.slew_lower_threshold_pct_fall == 10
    assert header.slew_upper_threshold_pct_rise == 90
    assert header.slew_upper_threshold_pct_fall == 90
    assert header.capacitance_farad == 1e-15
    assert header.time_second == 1e-12
    assert header.voltage_map["VDD"] == 0.7


def test_header_missing_threshold(tmp_path, header_text):
    lines = header_text.splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith("slew_upper_threshold_pct_rise")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "header.lib"
    path.write_text("".join(kept))
    library = parse_liberty(path.read_text())
    with pytest.raises(UtcapError) as error:
        header_from_library(library, path, "R", "tt")
    assert str(path) in str(error.value)
    assert "slew_upper_threshold_pct_rise" in str(error.value)


def test_header_missing_operating_conditions(tmp_path, header_text):
    old = "default_operating_conditions : PVT_0P7V_25C;"
    assert header_text.count(old) == 1
    path = tmp_path / "header.lib"
    path.write_text(header_text.replace(old, "default_operating_conditions : PVT_0P9V_25C;"))
    library = parse_liberty(path.read_text())
    with pytest.raises(UtcapError) as error:
        header_from_library(library, path, "R", "tt")
    assert str(path) in str(error.value)
    assert "PVT_0P9V_25C" in str(error.value)


def test_header_of_kit(header):
    assert header.capacitance_unit == "1,ff"
    assert header.operating_conditions == "PVT_0P7V_25C"
    assert header.slew_index == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def test_whole_file_takes_the_usual_mode(tmp_path):
    mask = os.umask(0o022)
    try:
        write_whole(tmp_path / "cell.sp", "text\n")
    finally:
        os.umask(mask)
    assert (tmp_path / "cell.sp").stat().st_mode & 0o777 == 0o644


def test_netlist_read_again_after_it_changes(tmp_path):
    from utcap.kit import _subcircuits

    path = tmp_path / "cells.sp"
    path.write_text(".subckt ONE A Y\n.ends\n")
    assert list(_subcircuits(path)) == ["ONE"]
    path.write_text(".subckt ONE A Y\n.ends\n.subckt TWO A B Y\n.ends\n")
    assert list(_subcircuits(path)) == ["ONE", "TWO"]
