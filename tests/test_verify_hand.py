# ============================================================================
# test_verify_hand.py   the direct runs against a plain deck of their own
# ============================================================================
#
# verify's charge value of INVx1_ASAP7_75t_R pin A, both edges, against a
# second simulation written apart in tests/cases/hand_charge.sp, within
# 0.1 %. The two decks agreed within 0.08 % when this test was written, and
# the pin's rise and fall differ by about 0.4 %, so the test also asserts
# that each edge's value misses the other edge's plain value: a swapped
# edge fails it, as does a factor of 2.

import re
import shutil
import string
import subprocess
from pathlib import Path

import pytest

from utcap import verify
from utcap.flow import Build
from utcap.kit import prepare_netlist, subcircuit_ports
from utcap.match import DRIVER
from utcap.waveform import ramp_time

CASES = Path(__file__).parent / "cases"
BOUND = 0.001


def plain_deck(kit, header, netlist, folder):
    """Charge in coulomb of each edge from the plain deck."""
    vdd = header.voltage
    slew = header.nominal_slew
    rise_ramp, fall_ramp = ramp_time(header, "rise", slew), ramp_time(header, "fall", slew)
    lower = header.slew_lower_threshold_pct_rise / 100
    upper = header.slew_upper_threshold_pct_rise / 100
    assert (lower, upper) == (header.slew_lower_threshold_pct_fall / 100, header.slew_upper_threshold_pct_fall / 100)
    deck = string.Template((CASES / "hand_charge.sp").read_text()).substitute(
        models=kit.models("tt"), netlist=netlist, temperature=f"{header.temperature:g}", vdd=f"{vdd:g}",
        rise_at="100p", rise_end=f"{100e-12 + rise_ramp:.6e}", fall_at="400p", fall_end=f"{400e-12 + fall_ramp:.6e}",
        ports=" ".join(port.lower() for port in subcircuit_ports(kit, DRIVER)), step="0.1p", stop="700p",
        lower=f"{lower * vdd:.6g}", upper=f"{upper * vdd:.6g}",
    )
    (folder / "hand.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi()}\n")
    run = subprocess.run([shutil.which("ngspice"), "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                         env={"HOME": str(folder), "PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1"})
    found = dict(re.findall(r"^(q_rise|q_fall)\s*=\s*(\S+)", run.stdout, re.M))
    assert run.returncode == 0 and set(found) == {"q_rise", "q_fall"}, run.stdout[-2000:] + run.stderr[-2000:]
    swing = (upper - lower) * vdd
    return {"rise": float(found["q_rise"]) / swing, "fall": -float(found["q_fall"]) / swing}


def test_direct_runs_against_plain_deck(kit, catalogue, tt, tmp_path):
    cell = catalogue.cell(DRIVER)
    build = Build(tmp_path / "build")
    netlist = prepare_netlist(kit, DRIVER, build.netlists()).resolve()
    entries = {DRIVER: verify.entry(kit, catalogue, DRIVER, tt, build)}
    header = entries[DRIVER]["header"]
    runs = {DRIVER: verify.direct_runs(cell, verify.derive(cell))}
    direct = verify.measure(tt, build, entries, runs, workers=2)[DRIVER]
    plain = plain_deck(kit, header, netlist, tmp_path)

    values = {edge: direct[("A", edge)]["capacitance"].value_ff * 1e-15 for edge in ("rise", "fall")}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        assert values[edge] == pytest.approx(plain[edge], rel=BOUND, abs=0), (edge, values, plain)
        # a swapped edge would miss the bound
        assert values[other] != pytest.approx(plain[edge], rel=BOUND, abs=0), (edge, values, plain)
