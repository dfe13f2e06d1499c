# ============================================================================
# test_timing.py   OpenSTA proofs without ngspice, on a stand-in sta
# ============================================================================

import os
import re
import stat

import pytest

from utcap import UtcapError
from utcap.driver import DriverTables, Table, within
from utcap.timing import (
    DcalcRow,
    PathRow,
    _sections,
    check_table_delay,
    dcalc_netlist,
    dcalc_ratio,
    parse_arrival,
    parse_dcalc,
    path_error_pct,
    path_netlist,
    path_within,
    run_sta,
    worst,
)

PICO = 1e-12
WHERE = "DLLx1_ASAP7_75t_R drv_CLK max"

# report_dcalc of OpenSTA 3.1.0 for the driver
DCALC = """\
Library: utcap_INVx1_ASAP7_75t_R_tt
Cell: INVx1_ASAP7_75t_R
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000 V = 0.700000 T = 25.000000
------- input_net_transition = 40.000000
|       total_output_net_capacitance = 0.328680
|        0.300000   0.400000
v      --------------------
40.000000 | 10.801500  11.647900
80.000000 | 14.282000  15.536100
Table value = 11.054200
PVT scale factor = 1.000000
Delay = 11.054200

------- input_net_transition = 40.000000
|       total_output_net_capacitance = 0.328680
|        0.300000   0.400000
v      --------------------
40.000000 | 10.563700  11.386000
80.000000 | 15.105600  15.792600
Table value = 10.817600
PVT scale factor = 1.000000
Slew = 10.817600
Driver waveform slew = 10.817600

.............................................

A v -> Y ^
P = 1.000000 V = 0.700000 T = 25.000000
------- input_net_transition = 40.000000
|       total_output_net_capacitance = 0.327083
|        0.300000   0.400000
v      --------------------
40.000000 | 12.073500  13.036000
80.000000 | 16.408500  17.809300
Table value = 12.334200
PVT scale factor = 1.000000
Delay = 12.334200

------- input_net_transition = 40.000000
|       total_output_net_capacitance = 0.327083
|        0.300000   0.400000
v      --------------------
40.000000 | 12.103800  13.103600
80.000000 | 16.408500  17.809300
Table value = 12.886700
PVT scale factor = 1.000000
Slew = 12.886700
Driver waveform slew = 12.886700

.............................................
"""

ARRIVAL = """\
Startpoint: path_in (input port)
Endpoint: x1/CLK (internal pin)
Path Group: (none)
Path Type: max

     Delay       Time   Description
---------------------------------------------------------
  0.000000   0.000000 ^ input external delay
  0.000000   0.000000 ^ path_in (in)
 11.054200  11.054200 v u1/Y (INVx1_ASAP7_75t_R)
 14.795800  25.850000 ^ u2/Y (INVx1_ASAP7_75t_R)
  0.000000  25.850000 ^ x1/CLK (DLLx1_ASAP7_75t_R)
            25.850000   data arrival time
---------------------------------------------------------
(Path is unconstrained)
"""


def dcalc_lines(text=DCALC):
    return text.splitlines()


def dcalc_row(pin="CLK", edge="rise", analysis="late", ratio=0.5):
    return DcalcRow("DLLx1_ASAP7_75t_R", pin, edge, analysis, "D=0 IQ=0", 0.45, 12.0, 11.8, 12.1, 11.9, ratio)


def path_row(edge="rise", analysis="late", sta=100.0, spice=100.0):
    return PathRow("DLLx1_ASAP7_75t_R", edge, analysis, "D=0 IQ=0", sta, spice, 100.0)


def section(kind, first, second, lines):
    return "\n".join([f"UTCAP {kind} {first} {second} begin", *lines, f"UTCAP {kind} {first} {second} end"])


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """An sta on PATH that prints a given text and exits with a given status."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(text, status):
        (folder / "out.txt").write_text(text)
        script = folder / "sta"
        script.write_text(f"#!/bin/sh\nwhile IFS= read -r line; do echo \"$line\"; done < '{folder / 'out.txt'}'\n"
                          f"exit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)

    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


# ----------------------------------------------------------------------------
# Driver-delay bound of 5 % or 2 ps
# ----------------------------------------------------------------------------

def test_picosecond_part_decides():
    # 5 % of 20 ps is 1 ps, so the 2 ps part holds
    assert dcalc_ratio(22.0, 20.0, PICO) == 1.0
    assert dcalc_ratio(18.0, 20.0, PICO) == 1.0
    assert within(dcalc_ratio(22.0 - 1e-9, 20.0, PICO))
    assert not within(dcalc_ratio(22.0 + 1e-9, 20.0, PICO))
    assert not within(dcalc_ratio(18.0 - 1e-9, 20.0, PICO))


def test_share_part_decides():
    # 5 % of 100 ps is 5 ps against 2 ps
    assert dcalc_ratio(105.0, 100.0, PICO) == 1.0
    assert dcalc_ratio(95.0, 100.0, PICO) == 1.0
    assert within(dcalc_ratio(105.0 - 1e-9, 100.0, PICO))
    assert not within(dcalc_ratio(105.0 + 1e-9, 100.0, PICO))
    assert not within(dcalc_ratio(95.0 - 1e-9, 100.0, PICO))


@pytest.mark.parametrize("spice", [0.0, -10.0])
def test_dcalc_spice_not_positive(spice):
    with pytest.raises(UtcapError, match="ngspice driver delay .* is not positive"):
        dcalc_ratio(10.0, spice, PICO)


# ----------------------------------------------------------------------------
# Timed-path bound of 10 %
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sta", [110.0, 90.0])
def test_path_at_the_limit(sta):
    assert path_error_pct(sta, 100.0) == 10.0
    assert path_within(path_error_pct(sta, 100.0))


def test_path_around_the_limit():
    assert path_within(path_error_pct(110.0 - 1e-9, 100.0))
    assert not path_within(path_error_pct(110.0 + 1e-9, 100.0))
    assert not path_within(path_error_pct(90.0 - 1e-9, 100.0))


def test_path_within():
    assert path_within(10.0)
    assert not path_within(10.0 + 1e-12)


@pytest.mark.parametrize("spice", [0.0, -10.0])
def test_path_spice_not_positive(spice):
    with pytest.raises(UtcapError, match="ngspice path delay .* is not positive"):
        path_error_pct(10.0, spice)


# ----------------------------------------------------------------------------
# Worst row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [
    (dcalc_row(edge="rise", ratio=0.4), dcalc_row(edge="fall", ratio=0.7)),
    (dcalc_row(pin="CLK", ratio=0.4), dcalc_row(pin="D", ratio=0.7)),
    (dcalc_row(analysis="early", ratio=0.4), dcalc_row(analysis="late", ratio=0.7)),
    (dcalc_row(analysis="late", ratio=0.4), dcalc_row(analysis="early", ratio=0.7)),
])
def test_worst_dcalc_row(low, high):
    assert worst([low, high], lambda r: r.ratio) is high
    assert worst([high, low], lambda r: r.ratio) is high


@pytest.mark.parametrize("low, high", [
    (path_row(edge="rise", sta=104.0), path_row(edge="fall", sta=93.0)),
    (path_row(analysis="early", sta=96.0), path_row(analysis="late", sta=108.0)),
])
def test_worst_path_row(low, high):
    assert worst([low, high], lambda r: r.error_pct) is high
    assert worst([high, low], lambda r: r.error_pct) is high


def test_worst_of_equal_rows_is_the_first():
    first, second = dcalc_row(pin="CLK"), dcalc_row(pin="D")
    assert worst([first, second], lambda r: r.ratio) is first
    assert worst([second, first], lambda r: r.ratio) is second


def test_worst_of_one_row():
    only = path_row(sta=150.0)
    assert worst([only], lambda r: r.error_pct) is only


def test_worst_of_no_rows():
    with pytest.raises(UtcapError, match="no row"):
        worst([], lambda r: r.ratio)


# ----------------------------------------------------------------------------
# report_dcalc
# ----------------------------------------------------------------------------

def test_dcalc_both_edges():
    arcs = parse_dcalc(dcalc_lines(), WHERE)
    assert arcs == {
        "fall": {"delay": 11.0542, "slew": 10.8176, "load": 0.32868},
        "rise": {"delay": 12.3342, "slew": 12.8867, "load": 0.327083},
    }


@pytest.mark.parametrize("old, new", [
    ("Delay = 11.054200", "Delay = abc"),
    ("Table value = 12.334200", "Table value = 12.3.4"),
    ("Arc type: combinational", "Unknown line of text"),
])
def test_dcalc_garbled_line(old, new):
    with pytest.raises(UtcapError, match=f"^{WHERE}: cannot read report_dcalc line '{re.escape(new)}'"):
        parse_dcalc(dcalc_lines(DCALC.replace(old, new)), WHERE)


def test_dcalc_missing_slew():
    text = DCALC.replace("\nSlew = 12.886700\n", "\n")
    with pytest.raises(UtcapError, match="no delay, slew and load for the rise edge"):
        parse_dcalc(dcalc_lines(text), WHERE)


def test_dcalc_doubled_edge():
    text = DCALC.replace("A v -> Y ^", "A v -> Y v")
    with pytest.raises(UtcapError, match="gives the fall edge twice"):
        parse_dcalc(dcalc_lines(text), WHERE)


def test_dcalc_doubled_delay():
    text = DCALC.replace("Slew = 10.817600", "Delay = 10.817600")
    with pytest.raises(UtcapError, match="gives delay twice for the fall edge"):
        parse_dcalc(dcalc_lines(text), WHERE)


def test_dcalc_two_loads():
    text = DCALC.replace("total_output_net_capacitance = 0.328680", "total_output_net_capacitance = 0.3", 1)
    with pytest.raises(UtcapError, match="two loads for the fall edge"):
        parse_dcalc(dcalc_lines(text), WHERE)


def test_dcalc_value_before_arc():
    with pytest.raises(UtcapError, match="'Delay = 1.0' comes before any arc"):
        parse_dcalc(["Delay = 1.0"] + dcalc_lines(), WHERE)


def test_dcalc_empty():
    with pytest.raises(UtcapError, match="no delay, slew and load for the rise edge"):
        parse_dcalc([], WHERE)


# ----------------------------------------------------------------------------
# report_checks arrival
# ----------------------------------------------------------------------------

def test_arrival():
    assert parse_arrival(ARRIVAL.splitlines(), WHERE) == 25.85


def test_no_arrival():
    text = ARRIVAL.replace("data arrival time", "data required time")
    with pytest.raises(UtcapError, match="gives 0 data arrival times"):
        parse_arrival(text.splitlines(), WHERE)


def test_no_path_found():
    with pytest.raises(UtcapError, match="found no path"):
        parse_arrival(["No paths found."], WHERE)


def test_two_arrivals():
    with pytest.raises(UtcapError, match="gives 2 data arrival times"):
        parse_arrival((ARRIVAL + ARRIVAL).splitlines(), WHERE)


# ----------------------------------------------------------------------------
# Report markers
# ----------------------------------------------------------------------------

def test_sections():
    text = "\n".join(["sta banner", section("dcalc", "drv_CLK", "min", ["a", "b"]),
                      section("dcalc", "drv_CLK", "max", ["c"]), "trailer"])
    assert _sections(text, "dcalc") == {("drv_CLK", "min"): ["a", "b"], ("drv_CLK", "max"): ["c"]}


def test_end_without_begin():
    with pytest.raises(UtcapError, match="unmatched marker 'UTCAP dcalc drv_CLK min end'"):
        _sections("a\nUTCAP dcalc drv_CLK min end\n", "dcalc")


def test_end_of_another_report():
    text = "UTCAP dcalc drv_CLK min begin\na\nUTCAP dcalc drv_CLK max end\n"
    with pytest.raises(UtcapError, match="unmatched marker 'UTCAP dcalc drv_CLK max end'"):
        _sections(text, "dcalc")


def test_begin_without_end():
    with pytest.raises(UtcapError, match="ends inside the report of rise max"):
        _sections("UTCAP path rise max begin\na\n", "path")


def test_report_given_twice():
    text = section("dcalc", "drv_CLK", "max", ["a"]) + "\n" + section("dcalc", "drv_CLK", "max", ["b"])
    with pytest.raises(UtcapError, match="drv_CLK max twice"):
        _sections(text, "dcalc")


def test_begin_inside_an_open_report():
    text = "UTCAP dcalc drv_CLK min begin\na\n" + section("dcalc", "drv_CLK", "max", ["b"])
    with pytest.raises(UtcapError, match="drv_CLK"):
        _sections(text, "dcalc")


# ----------------------------------------------------------------------------
# OpenSTA runs
# ----------------------------------------------------------------------------

def test_sta_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(UtcapError, match=r"OpenSTA \(sta\) is not on PATH"):
        run_sta(tmp_path / "dcalc.tcl", {}, tmp_path / "work", "dcalc")


def test_sta_warning(stand_in, tmp_path):
    stand_in("UTCAP dcalc drv_CLK min begin\nWarning: something\nUTCAP dcalc drv_CLK min end\n", 0)
    with pytest.raises(UtcapError, match="dcalc.tcl failed: Warning: something"):
        run_sta(tmp_path / "dcalc.tcl", {}, tmp_path / "work", "dcalc")


def test_sta_error(stand_in, tmp_path):
    stand_in("  Error: dcalc.tcl, 12 cannot open 'missing.lib'\n", 0)
    with pytest.raises(UtcapError, match="failed: Error: dcalc.tcl, 12"):
        run_sta(tmp_path / "dcalc.tcl", {}, tmp_path / "work", "dcalc")


def test_sta_exit_status(stand_in, tmp_path):
    stand_in("no message\n", 1)
    with pytest.raises(UtcapError, match="dcalc.tcl failed: exit status 1"):
        run_sta(tmp_path / "dcalc.tcl", {}, tmp_path / "work", "dcalc")


def test_sta_clean(stand_in, tmp_path):
    text = section("dcalc", "drv_CLK", "min", ["Delay = 1.0"]) + "\n"
    stand_in(text, 0)
    assert run_sta(tmp_path / "dcalc.tcl", {"UTCAP_TOP": "dcalc_top"}, tmp_path / "work", "dcalc") == text
    assert (tmp_path / "work" / "dcalc.log").read_text() == text


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def instance_nets(text, name):
    """Pin-to-net map of one instance of a netlist."""
    line = next(line for line in text.splitlines() if re.search(rf"\s{name} \(", line))
    return dict(re.findall(r"\.(\w+)\((\w+)\)", line))


def test_dcalc_netlist():
    loads = [("cap_CLK_rise_lower", "CLK", 0.41), ("cap_D_fall_upper", "D", 0.53)]
    text = dcalc_netlist("DLLx1_ASAP7_75t_R", ["CLK", "D"], loads)
    dut = instance_nets(text, "dut")
    assert dut == {"CLK": "n_CLK", "D": "n_D"}
    for pin in ("CLK", "D"):
        assert instance_nets(text, f"drv_{pin}") == {"A": f"in_{pin}", "Y": f"n_{pin}"}
        # the driver output and the one pin it drives
        assert len(re.findall(rf"\(n_{pin}\)", text)) == 2
    assert instance_nets(text, "ref_cap_CLK_rise_lower") == {"A": "in_CLK", "Y": "cap_CLK_rise_lower"}
    assert instance_nets(text, "ref_cap_D_fall_upper") == {"A": "in_D", "Y": "cap_D_fall_upper"}


def test_path_netlist():
    text = path_netlist("DFFHQNx3_ASAP7_75t_L", "CLK", ["CLK", "D"])
    assert instance_nets(text, "u1") == {"A": "path_in", "Y": "stage1"}
    assert instance_nets(text, "u2") == {"A": "stage1", "Y": "stage2"}
    for instance in ("x1", "x2", "x3", "x4"):
        assert instance_nets(text, instance) == {"CLK": "stage2", "D": "in_D"}
    assert len(re.findall(r"\(stage2\)", text)) == 5
    assert "x5" not in text


# ----------------------------------------------------------------------------
# OpenSTA's delay against the written table
# ----------------------------------------------------------------------------

def driver_tables():
    # rise delays 10 and 14 ps at 0.3 and 0.5 fF, fall delays 8 and 11 ps
    axes = ([40.0, 80.0], [0.3, 0.5])
    return DriverTables({
        "cell_rise": Table(*axes, [[10.0, 14.0], [12.0, 17.0]]),
        "rise_transition": Table(*axes, [[9.0, 13.0], [11.0, 16.0]]),
        "cell_fall": Table(*axes, [[8.0, 11.0], [10.0, 13.0]]),
        "fall_transition": Table(*axes, [[7.0, 10.0], [9.0, 12.0]]),
    })


@pytest.mark.parametrize("edge, delay", [("rise", 12.0), ("fall", 9.5)])
def test_delay_that_is_the_table_value(edge, delay):
    # halfway between 0.3 and 0.5 fF at 40 ps: (10 + 14) / 2 and (8 + 11) / 2
    check_table_delay(delay, driver_tables(), edge, 40.0, 0.4, "INVx1_ASAP7_75t_R A")


@pytest.mark.parametrize("edge, delay", [("rise", 9.5), ("fall", 12.0)])
def test_delay_of_the_other_edge_fails(edge, delay):
    with pytest.raises(UtcapError, match=f"written cell_{edge} table gives"):
        check_table_delay(delay, driver_tables(), edge, 40.0, 0.4, "INVx1_ASAP7_75t_R A")



# ----------------------------------------------------------------------------
# Report columns
# ----------------------------------------------------------------------------

def test_reports_keep_the_longest_cell_name_apart(tmp_path):
    from utcap.timing import dcalc_report, path_report

    # DFFASRHQNx1_ASAP7_75t_SL fills the name column of 24 characters
    row = DcalcRow("DFFASRHQNx1_ASAP7_75t_SL", "CLK", "rise", "early", "D=0 IQ=0", 0.36, 12.6, 12.7, 12.6, 12.7, 0.1)
    dcalc_report([row], tmp_path / "dcalc.txt")
    line = next(line for line in (tmp_path / "dcalc.txt").read_text().splitlines() if line.startswith("DFFASR"))
    assert line.split()[:4] == ["DFFASRHQNx1_ASAP7_75t_SL", "CLK", "rise", "early"]
    case = PathRow("DFFASRHQNx1_ASAP7_75t_SL", "fall", "late", "D=0 IQ=0", 24.0, 24.1, 25.0)
    path_report([case], tmp_path / "path.txt")
    line = next(line for line in (tmp_path / "path.txt").read_text().splitlines() if line.startswith("DFFASR"))
    assert line.split()[:3] == ["DFFASRHQNx1_ASAP7_75t_SL", "fall", "late"]
