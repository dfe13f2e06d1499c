# ============================================================================
# test_ci_cells.py   CI cell lists against the signoff configurations
# ============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from utcap import UtcapError
from utcap.catalogue import load_catalogue
from utcap.driver import DRIVER, PATH_CASES
from utcap.kit import CORNERS
from utcap.mapping import DESIGN_KINDS

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"

# configuration of each corner in CI and outside it
CONFIGS = {"utcap": ("tt",), "utcap-corners": ("ff", "ss")}
FULL = {"utcap-full": ("tt",), "utcap-corners-full": ("ff", "ss")}


def config(name):
    return tomllib.loads((SIGNOFF / f"{name}.toml").read_text())


def kinds_and_flavours(catalogue, names):
    return {catalogue.cell(name).kind for name in names}, {catalogue.cell(name).flavour for name in names}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_kind_and_flavour_in_ci(catalogue, corner):
    names = catalogue.ci_cells(corner)
    every = kinds_and_flavours(catalogue, catalogue.characterised)
    assert kinds_and_flavours(catalogue, names) == every
    assert DRIVER in names
    assert {cell for cell, _ in PATH_CASES} <= set(names)
    assert len(names) == len(set(names))


@pytest.mark.parametrize("corner", CORNERS)
def test_one_flavour_holds_what_the_mapping_design_needs(catalogue, corner):
    names = [name for name in catalogue.ci_cells(corner) if name not in left_out(corner)]
    flavours = {}
    for name in names:
        flavours.setdefault(catalogue.cell(name).flavour, set()).add(catalogue.cell(name).kind)
    assert any(set(DESIGN_KINDS) <= kinds for kinds in flavours.values())


def test_fault_cells_are_built_at_tt(catalogue):
    # the direct-run faults; the surrogate's fault judges held-out points,
    # which span every corner
    faults = [entry for entry in config("utcap")["fault"] if " utcap verify " in entry["command"]]
    cells = {re.search(r"--cell (\S+)", entry["command"]).group(1) for entry in faults}
    assert all("--corner tt" in entry["command"] for entry in faults)
    assert cells <= set(catalogue.ci_cells("tt"))


@pytest.mark.parametrize("name", list(CONFIGS))
def test_ci_configuration_judges_exactly_the_ci_cells(catalogue, name):
    data = config(name)
    corners = CONFIGS[name]
    assert [corner["name"] for corner in data["corner"]] == list(corners)
    built = catalogue.ci_cells(corners[0])
    assert all(catalogue.ci_cells(corner) == built for corner in corners)
    assert set(data["library"]["cells"]) == set(built) | set(catalogue.absent)
    rebuilt = {(entry["committed"], entry["built"]) for entry in data["rebuilt"]}
    assert rebuilt == {(f"lib/{corner}/{cell}.lib", f"build/lib/{corner}/{cell}.lib")
                       for corner in corners for cell in built if cell not in left_out(corner)}


def left_out(corner):
    """Cells that the committed kit comparison left out at a corner."""
    path = ROOT / "reports" / corner / "kit_missed.txt"
    if not path.is_file():
        return set()
    return {re.match(r"(\S+) is left out", line).group(1) for line in path.read_text().splitlines()
            if " is left out " in line}


@pytest.mark.parametrize("corner", CORNERS)
def test_left_out_cells_have_no_sample(corner):
    for cell in left_out(corner):
        assert not (ROOT / "lib" / corner / f"{cell}.lib").exists()


@pytest.mark.parametrize("name", list(FULL))
def test_full_configuration_judges_every_cell(catalogue, name):
    data = config(name)
    corners = FULL[name]
    assert [corner["name"] for corner in data["corner"]] == list(corners)
    assert set(data["library"]["cells"]) == set(catalogue.characterised) | set(catalogue.absent)
    assert {(entry["committed"], entry["built"]) for entry in data["rebuilt"]} == {
        (f"lib/{corner}/*.lib", f"build/lib/{corner}/*.lib") for corner in corners}


def test_limits_of_the_corners_match_the_locked_rows():
    locked = tomllib.loads((SIGNOFF / "utcap.limits.toml").read_text())
    corners = tomllib.loads((SIGNOFF / "utcap-corners.limits.toml").read_text())
    # the surrogate's rows judge every process, supply and temperature at
    # once, so only the TT configuration carries them
    surrogate = {"held_out", "held_out_kit_corners"}
    assert corners["spec"] == [row for row in locked["spec"] if row["name"] not in surrogate]
    assert {row["name"] for row in locked["spec"]} >= surrogate
    assert corners["limits"] == locked["limits"]
    assert (corners["kind"], corners["kit"]) == (locked["kind"], locked["kit"])
    assert [corner["name"] for corner in corners["corner"]] == ["ff", "ss"]


def test_unknown_ci_cell_fails(tmp_path):
    text = (ROOT / "cells" / "asap7_seq.toml").read_text()
    edited = text.replace('ff = [\n  "DFFHQNx3_ASAP7_75t_L"', 'ff = [\n  "nokit_cell"', 1)
    assert edited != text
    path = tmp_path / "catalogue.toml"
    path.write_text(edited)
    with pytest.raises(UtcapError, match="ci_cells.ff names nokit_cell"):
        load_catalogue(path)


def test_corner_without_list_takes_every_cell(catalogue):
    assert catalogue.ci_cells("nokit") == catalogue.characterised
