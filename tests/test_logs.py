# ============================================================================
# test_logs.py   ngspice log splitting and failure lines
# ============================================================================

import pytest

from utcap.spice import KIT_IGNORED, failure_lines, split_log

FAILING = [
    'doAnalyses: TRAN:  Timestep too small; time = 2.3e-10, timestep = 2.5e-23: trouble with node "x1.n_m0_g"',
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
    "singular matrix",
    "1 : condition met: stop  after 200",
    "unrecognized parameter (foo) - ignored",
    "Too many iterations without convergence",
    "Could not find include file",
]

HARMLESS = [
    "unrecognized parameter (version) - ignored",
    "unrecognized parameter (capmod) - ignored",
    "unrecognized parameter (coremod) - ignored",
    "unrecognized parameter (nseg) - ignored",
    "Note: Starting dynamic gmin stepping",
    "Warning: Model issue on line 99 :",
    "Circuit: * DLLx1_ASAP7_75t_R charge runs",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
]


# ----------------------------------------------------------------------------
# Failure lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", FAILING)
def test_failure_flagged(line):
    assert failure_lines([line]) == [line.strip()]


@pytest.mark.parametrize("line", HARMLESS)
def test_harmless_line_kept_quiet(line):
    assert failure_lines([line]) == []


def test_kit_ignored_parameters():
    assert set(KIT_IGNORED) == {"version", "capmod", "coremod", "nseg"}


def test_ignored_name_must_match_whole():
    assert failure_lines(["unrecognized parameter (versions) - ignored"])


def test_failures_picked_from_mixed_lines():
    lines = HARMLESS + ["  singular matrix  "] + HARMLESS
    assert failure_lines(lines) == ["singular matrix"]


# ----------------------------------------------------------------------------
# Log splitting
# ----------------------------------------------------------------------------

LOG = """\
Circuit: * charge runs
Note: Starting dynamic gmin stepping
UTCAP point 3 begin
No. of Data Rows : 1204
singular matrix
UTCAP point 3 end
between runs
UTCAP point 4 begin
doAnalyses: TRAN:  Timestep too small
"""


def test_split_log():
    outside, runs = split_log(LOG)
    assert outside == ["Circuit: * charge runs", "Note: Starting dynamic gmin stepping", "between runs"]
    assert runs[3] == ["No. of Data Rows : 1204", "singular matrix", "UTCAP end"]


def test_run_without_end():
    _, runs = split_log(LOG)
    assert runs[4] == ["doAnalyses: TRAN:  Timestep too small"]
    assert "UTCAP end" not in runs[4]


def test_run_never_started():
    _, runs = split_log(LOG)
    assert 5 not in runs


def test_faults_of_each_run():
    outside, runs = split_log(LOG)
    assert failure_lines(outside) == []
    assert failure_lines(runs[3]) == ["singular matrix"]
    assert failure_lines(runs[4]) == ["doAnalyses: TRAN:  Timestep too small"]
