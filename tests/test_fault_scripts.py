# ============================================================================
# test_fault_scripts.py   the planted faults of signoff/utcap.toml
# ============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from utcap.bench import FAULTS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = tomllib.loads((ROOT / "signoff" / "utcap.toml").read_text())
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


# the surrogate's fault, judged by the held-out bench and not by the direct
# runs (tests/test_surrogate_flow.py)
SURROGATE_FAULTS = {"miller_dropped"}


def test_every_fault_has_its_entry():
    entries = {fault["name"]: fault for fault in CONFIG["fault"]}
    assert set(entries) == {name for name, _, _, _ in FAULTS} | SURROGATE_FAULTS
    for name, cell, pin, _ in FAULTS:
        assert f"--cell {cell} --pin {pin}" in entries[name]["command"]
        assert entries[name]["says"].startswith(f"fail {cell}/{pin} ")
    for fault in CONFIG["fault"]:
        if "patch" in fault:
            assert (ROOT / fault["patch"]).is_file()


def test_fault_build_steps_match_their_entries():
    entries = {fault["name"]: fault for fault in CONFIG["fault"]}
    for name, cell, _, build_step in FAULTS:
        if build_step:
            assert entries[name]["build"].endswith(f"-m utcap {build_step} --corner tt --cell {cell}")
        else:
            assert "-m utcap" not in entries[name]["build"]
    for name in SURROGATE_FAULTS:
        assert "build" not in entries[name]
        assert entries[name]["command"].startswith(".venv/bin/python -m utcap heldout --cell ")


def test_characterise_faults_come_last():
    steps = [build_step for _, _, _, build_step in FAULTS]
    assert "characterise" in steps
    assert set(steps[steps.index("characterise"):]) == {"characterise"}


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(path):
    run = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(path)], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def _icg(tmp_path, text):
    folder = tmp_path / "build" / "netlists"
    folder.mkdir(parents=True)
    (folder / "ICGx4_ASAP7_75t_R.sp").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "icg_clock_length.py")], cwd=tmp_path,
                          capture_output=True, text=True)


def test_icg_script_doubles_clock_devices_only(tmp_path):
    run = _icg(tmp_path, (CASES / "icg_clock_case.sp").read_text())
    assert run.returncode == 0, run.stderr
    assert "L doubled on 2 devices" in run.stdout
    lines = {line.split()[0]: line for line in (tmp_path / "build" / "netlists" / "ICGx4_ASAP7_75t_R.sp")
             .read_text().splitlines() if line.startswith("N")}
    assert "L=4e-08" in lines["N4"] and "L=4e-08" in lines["N19"]
    assert "L=2e-08" in lines["N5"] and "L=2e-08" in lines["N20"]


def test_icg_script_without_clock_net_fails(tmp_path):
    text = (CASES / "icg_clock_case.sp").read_text().replace("x_PM_ICGx4_ASAP7_75t_R%CLK", "x_other")
    run = _icg(tmp_path, text.replace("PM_ICGx4_ASAP7_75t_R%CLK\n", "PM_OTHER\n"))
    assert run.returncode != 0 and "has no instance" in run.stderr


def test_icg_script_without_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "icg_clock_length.py")], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "does not exist" in run.stderr
