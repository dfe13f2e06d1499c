# ============================================================================
# test_verify_own_deck.py   verify against an integrator error of the characteriser
# ============================================================================
#
# The direct runs integrate the pin current with ngspice's own measures on
# their own deck, so an error in the characteriser's integrator moves the
# written values and not the direct ones. The test plants such an error in
# a copy of the package (tests/faults/integrator_factor.patch), characterises
# one cell there and requires verify to fail the cell's value items.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "integrator_factor.patch"
CELL = "DLLx1_ASAP7_75t_R"


def utcap(copy, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-m", "utcap", "--build", str(copy / "build"), *arguments], cwd=copy,
                          env=environment, capture_output=True, text=True)


def test_integrator_error_fails_verify(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for folder in ("utcap", "decks", "cells"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    built = utcap(copy, "characterise", "--corner", "tt", "--cell", CELL)
    assert built.returncode == 0, built.stderr[-3000:]
    checked = utcap(copy, "verify", "--corner", "tt", "--cell", CELL, "--pin", "CLK")
    output = checked.stdout + checked.stderr
    assert checked.returncode == 1, output[-3000:]

    # both charge values fail by their value item, each past a ratio of 1
    for edge in ("rise", "fall"):
        found = re.search(rf"fail {CELL}/CLK {edge} value: capacitance written \S+ fF, direct \S+ fF in state .*?"
                          r"ratio ([0-9.]+)", output)
        assert found, output[-3000:]
        assert float(found.group(1)) > 1
