# ============================================================================
# test_pending.py   pending list rows and the accuracy-gate rule
# ============================================================================

from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.pending import gate_rows, read_pending, spec_names

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "utcap.toml"


def rows_of(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path)


def test_committed_list_holds_no_gate():
    rows = read_pending(ROOT / "signoff" / "pending")
    assert rows and gate_rows(rows, "utcap", spec_names(CONFIG)) == []


def test_committed_list_names_every_cell_left_out():
    keys = {key for key, _ in read_pending(ROOT / "signoff" / "pending")}
    for flavour in ("R", "L", "SL"):
        assert f"utcap:liberty:ASYNC_DFFHx1_ASAP7_75t_{flavour}/tt/present" in keys
    assert "utcap:liberty:DLLx1_ASAP7_75t_R/tt/present" not in keys


def test_locked_rows_are_read_through_the_include():
    assert {"rc_delay", "rc_slew", "supply_energy", "kit_median"} <= spec_names(CONFIG)


def test_signoff_row_of_a_gate_is_refused(tmp_path):
    rows = rows_of(tmp_path, "utcap:spec:kit_median  missed by 2 %\n")
    assert gate_rows(rows, "utcap", set()) == [("utcap:spec:kit_median", "a signoff row of an accuracy gate")]


def test_wildcard_and_whole_checks_are_refused(tmp_path):
    rows = rows_of(tmp_path, "utcap:spec:*  all rows\nutcap:reference  whole check\n*:spec:timed_path  any\n")
    assert [key for key, _ in gate_rows(rows, "utcap", set())] == [
        "utcap:spec:*", "utcap:reference", "*:spec:timed_path",
    ]


def test_project_row_of_an_unbuilt_gate_stands(tmp_path):
    rows = rows_of(tmp_path, "plan:proof:timed_path  not built yet\n")
    assert gate_rows(rows, "utcap", {"kit_median"}) == []


def test_project_row_of_a_built_gate_is_refused(tmp_path):
    rows = rows_of(tmp_path, "plan:proof:kit-median  waits\n")
    assert gate_rows(rows, "utcap", {"kit_median"})[0][0] == "plan:proof:kit-median"


def test_cell_row_stands(tmp_path):
    rows = rows_of(tmp_path, "utcap:liberty:SDFLx2_ASAP7_75t_R/tt/present  not characterised yet\n")
    assert gate_rows(rows, "utcap", {"kit_median"}) == []


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(UtcapError, match=r"pending:2"):
        rows_of(tmp_path, "# note\nutcap:liberty:X/tt/present\n")


def test_missing_list_and_config_fail(tmp_path):
    with pytest.raises(UtcapError, match="does not exist"):
        read_pending(tmp_path / "pending")
    with pytest.raises(UtcapError, match="does not exist"):
        spec_names(tmp_path / "signoff" / "utcap.toml")


def test_garbled_config_fails(tmp_path):
    path = tmp_path / "signoff" / "utcap.toml"
    path.parent.mkdir()
    path.write_text("include = [\n")
    with pytest.raises(UtcapError, match="cannot be read"):
        spec_names(path)
