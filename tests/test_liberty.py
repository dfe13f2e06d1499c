# ============================================================================
# test_liberty.py   Liberty writer and reader round trip
# ============================================================================

import dataclasses
import math

import pytest
from liberty.parser import parse_liberty

from utcap import UtcapError
from utcap.driver import LOAD_AXIS, DriverTables, Table
from utcap.liberty import GENERATOR, TEMPLATE, cell_text, read_ranges, read_tables, read_written

CELL = "DLLx1_ASAP7_75t_R"
AREA = 0.2187
VALUES = {"CLK": {"rise": 0.46, "fall": 0.44}, "D": {"rise": 0.53, "fall": 0.51}}


@pytest.fixture(scope="module")
def latch(catalogue):
    return catalogue.cell(CELL)


@pytest.fixture(scope="module")
def text(latch, header):
    return cell_text(latch, header, AREA, VALUES, "utcap")


@pytest.fixture(scope="module")
def group(text):
    return parse_liberty(text).get_groups("cell")[0]


def pin_group(group, name):
    return next(pin for pin in group.get_groups("pin") if str(pin.args[0]) == name)


def written(tmp_path, text, name="utcap.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def pin_group_text(text, pin):
    start = text.index(f"    pin ({pin}) {{")
    return text[start:text.index("\n    }", start)]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_round_trip(tmp_path, text):
    assert read_written(written(tmp_path, text)) == {CELL: VALUES}


def test_generator_comment(text):
    first = text.splitlines()[0]
    assert first.startswith("/*")
    assert GENERATOR in first


def test_capacitance_is_larger_edge(group):
    assert float(pin_group(group, "CLK")["capacitance"]) == 0.46
    assert float(pin_group(group, "D")["capacitance"]) == 0.53


def test_clock_pin(group):
    assert str(pin_group(group, "CLK")["clock"]) == "true"
    assert pin_group(group, "D")["clock"] is None


def test_latch_group(group):
    latch = group.get_groups("latch")[0]
    assert [str(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert str(latch["enable"]).strip('"') == "!CLK"
    assert str(latch["data_in"]).strip('"') == "D"


def test_output_and_area(group):
    assert str(pin_group(group, "Q")["function"]).strip('"') == "IQ"
    assert float(group["area"]) == AREA


def test_header_copied(text, header):
    library = parse_liberty(text)
    assert str(library["time_unit"]).strip('"') == header.time_unit
    assert float(library["slew_upper_threshold_pct_rise"]) == header.slew_upper_threshold_pct_rise
    assert str(library["default_operating_conditions"]) == header.operating_conditions


def test_missing_pin_value(latch, header):
    with pytest.raises(UtcapError) as error:
        cell_text(latch, header, AREA, {"CLK": VALUES["CLK"]}, "utcap")
    assert "pin D" in str(error.value)


# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

GATE_VALUES = {"CLK": {"rise": 0.5, "fall": 0.4}, "ENA": {"rise": 0.3, "fall": 0.31}, "SE": {"rise": 0.2, "fall": 0.21}}


@pytest.fixture(scope="module")
def gate(catalogue, header):
    return parse_liberty(cell_text(catalogue.cell("ICGx4_ASAP7_75t_R"), header, 0.5, GATE_VALUES, "utcap"))


def test_clock_gate_group(gate):
    cell = gate.get_groups("cell")[0]
    assert str(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    (table,) = cell.get_groups("statetable")
    assert [str(arg).strip('"') for arg in table.args] == ["CLK ENA SE", "IQ"]
    rows = [row.strip(' "\n') for row in str(table["table"]).replace("\\", "").split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    internal = pin_group(cell, "IQ")
    assert str(internal["direction"]) == "internal"
    assert str(internal["internal_node"]).strip('"') == "IQ"


def test_clock_gate_pins(gate):
    cell = gate.get_groups("cell")[0]
    for pin, attribute in (("CLK", "clock_gate_clock_pin"), ("ENA", "clock_gate_enable_pin"),
                           ("SE", "clock_gate_test_pin"), ("GCLK", "clock_gate_out_pin")):
        assert str(pin_group(cell, pin)[attribute]) == "true", pin
    output = pin_group(cell, "GCLK")
    assert str(output["state_function"]).strip('"') == "CLK & IQ"
    assert output["function"] is None
    assert str(pin_group(cell, "CLK")["clock"]) == "true"
    assert pin_group(cell, "ENA")["clock_gate_clock_pin"] is None


def test_clock_gate_values_read_back(tmp_path, catalogue, header):
    text = cell_text(catalogue.cell("ICGx4_ASAP7_75t_R"), header, 0.5, GATE_VALUES, "utcap")
    values = read_written(written(tmp_path, text))["ICGx4_ASAP7_75t_R"]
    assert set(values) == {"CLK", "ENA", "SE"}
    assert values["ENA"] == pytest.approx({"rise": 0.3, "fall": 0.31}, rel=1e-6, abs=0)


def test_clock_gate_without_a_role_refused(catalogue, header):
    cell = catalogue.cell("ICGx4_ASAP7_75t_R")
    pins = [dataclasses.replace(pin, clock_gate="") if pin.name == "SE" else pin for pin in cell.pins]
    with pytest.raises(UtcapError, match="one pin of each role"):
        cell_text(dataclasses.replace(cell, pins=pins), header, 0.5, GATE_VALUES, "utcap")


def test_clock_gate_role_on_another_cell_refused(latch, header):
    pins = [dataclasses.replace(pin, clock_gate="clock") if pin.name == "CLK" else pin for pin in latch.pins]
    with pytest.raises(UtcapError, match="no clock gate"):
        cell_text(dataclasses.replace(latch, pins=pins), header, AREA, VALUES, "utcap")


def test_picofarad_unit(tmp_path, latch, header):
    in_picofarad = dataclasses.replace(header, capacitance_unit="1,pf")
    text = cell_text(latch, in_picofarad, AREA, VALUES, "utcap")
    assert "capacitive_load_unit (1,pf);" in text
    found = read_written(written(tmp_path, text))[CELL]
    for pin, edges in VALUES.items():
        for edge, value in edges.items():
            assert found[pin][edge] == pytest.approx(1000 * value, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Reader on files that cannot be used
# ----------------------------------------------------------------------------

def test_broken_syntax(tmp_path, text):
    path = written(tmp_path, text.replace("cell (DLLx1_ASAP7_75t_R)", "cell (DLLx1_ASAP7_75t_R"))
    with pytest.raises(UtcapError) as error:
        read_written(path)
    assert str(path) in str(error.value)


def test_truncated_file(tmp_path, text):
    path = written(tmp_path, text[: len(text) // 2])
    with pytest.raises(UtcapError) as error:
        read_written(path)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "missing.lib"
    with pytest.raises(UtcapError) as error:
        read_written(path)
    assert str(path) in str(error.value)


def test_pin_without_rise_capacitance(tmp_path, text):
    line = "      rise_capacitance : 0.53;\n"
    assert text.count(line) == 1
    path = written(tmp_path, text.replace(line, ""))
    with pytest.raises(UtcapError) as error:
        read_written(path)
    assert str(path) in str(error.value)
    assert "rise_capacitance" in str(error.value)
    assert "pin D" in str(error.value)


def test_library_without_cell(tmp_path, text):
    head = text[: text.index("  cell (")] + "}\n"
    path = written(tmp_path, head)
    with pytest.raises(UtcapError) as error:
        read_written(path)
    assert str(path) in str(error.value)


# ----------------------------------------------------------------------------
# Capacitance ranges
# ----------------------------------------------------------------------------

RANGES = {"CLK": {"rise": (0.41, 0.47), "fall": (0.43, 0.49)}, "D": {"rise": (0.5, 0.56), "fall": (0.48, 0.53)}}


def with_ranges(latch, header, ranges=RANGES):
    return cell_text(latch, header, AREA, VALUES, "utcap", ranges=ranges)


def test_ranges_on_every_input(latch, header):
    text = with_ranges(latch, header)
    for pin, edges in RANGES.items():
        for edge, (lower, upper) in edges.items():
            assert f"{edge}_capacitance_range ({lower:g}, {upper:g});" in pin_group_text(text, pin)


def test_ranges_round_trip(tmp_path, latch, header):
    assert read_ranges(written(tmp_path, with_ranges(latch, header))) == {CELL: RANGES}


def test_ranges_in_picofarad(tmp_path, latch, header):
    in_picofarad = dataclasses.replace(header, capacitance_unit="1,pf")
    found = read_ranges(written(tmp_path, with_ranges(latch, in_picofarad)))[CELL]
    for pin, edges in RANGES.items():
        for edge, (lower, upper) in edges.items():
            assert found[pin][edge] == pytest.approx((1000 * lower, 1000 * upper), rel=1e-12, abs=0)


def test_range_of_one_value_written(latch, header):
    ranges = {**RANGES, "D": {"rise": (0.5, 0.5), "fall": (0.48, 0.53)}}
    assert "rise_capacitance_range (0.5, 0.5);" in with_ranges(latch, header, ranges)


def test_writer_range_upside_down(latch, header):
    ranges = {**RANGES, "D": {"rise": (0.5, 0.56), "fall": (0.53, 0.48)}}
    with pytest.raises(UtcapError, match=f"^{CELL} pin D: the fall capacitance range has its lower end 0.53"):
        with_ranges(latch, header, ranges)


def test_writer_range_missing(latch, header):
    with pytest.raises(UtcapError, match=f"^{CELL}: no capacitance range for input pin D$"):
        with_ranges(latch, header, {"CLK": RANGES["CLK"]})


def test_writer_range_without_an_edge(latch, header):
    ranges = {**RANGES, "D": {"rise": (0.5, 0.56)}}
    with pytest.raises(UtcapError, match="pin D"):
        with_ranges(latch, header, ranges)


def test_writer_value_without_an_edge(latch, header):
    values = {**VALUES, "D": {"rise": 0.53}}
    with pytest.raises(UtcapError, match="pin D"):
        cell_text(latch, header, AREA, values, "utcap")


def test_capacitance_is_larger_edge_when_fall_is_larger(latch, header):
    values = {"CLK": {"rise": 0.44, "fall": 0.46}, "D": {"rise": 0.51, "fall": 0.53}}
    cell = parse_liberty(cell_text(latch, header, AREA, values, "utcap")).get_groups("cell")[0]
    assert float(pin_group(cell, "CLK")["capacitance"]) == 0.46
    assert float(pin_group(cell, "D")["capacitance"]) == 0.53


def test_reader_range_missing(tmp_path, latch, header):
    line = "      rise_capacitance_range (0.5, 0.56);\n"
    text = with_ranges(latch, header)
    assert text.count(line) == 1
    path = written(tmp_path, text.replace(line, ""))
    with pytest.raises(UtcapError, match=f"{CELL} pin D has no rise_capacitance_range of two numbers"):
        read_ranges(path)


@pytest.mark.parametrize("garbled", ["(0.5)", "(0.5, 0.56, 0.6)", "(abc, 0.56)", '("0.5, 0.56")', ": 0.5"])
def test_reader_range_not_two_numbers(tmp_path, latch, header, garbled):
    text = with_ranges(latch, header).replace("rise_capacitance_range (0.5, 0.56);",
                                              f"rise_capacitance_range {garbled};")
    with pytest.raises(UtcapError, match=f"{CELL} pin D has no rise_capacitance_range of two numbers"):
        read_ranges(written(tmp_path, text))


def test_reader_range_upside_down(tmp_path, latch, header):
    text = with_ranges(latch, header).replace("(0.41, 0.47)", "(0.47, 0.41)")
    with pytest.raises(UtcapError, match=f"utcap.lib: {CELL} pin CLK: the rise capacitance range has its lower end"):
        read_ranges(written(tmp_path, text))


# ----------------------------------------------------------------------------
# Driver timing tables
# ----------------------------------------------------------------------------

DRIVER = "INVx1_ASAP7_75t_R"
DRIVER_VALUES = {"A": {"rise": 0.62, "fall": 0.57}}
DRIVER_RANGES = {"A": {"rise": (0.6, 0.64), "fall": (0.55, 0.59)}}


def table(base):
    return Table([5.0, 40.0], [0.2, 0.6, 1.4], [[base + 1.25, base + 2.5, base + 4.75],
                                                 [base + 6.5, base + 9.25, base + 13.0]])


TABLES = DriverTables({"cell_rise": table(10.0), "rise_transition": table(20.0),
                       "cell_fall": table(30.0), "fall_transition": table(40.0)})


@pytest.fixture(scope="module")
def inverter(catalogue):
    return catalogue.cell(DRIVER)


def with_timing(inverter, header, tables=TABLES):
    return cell_text(inverter, header, 0.044, DRIVER_VALUES, "utcap", ranges=DRIVER_RANGES, timing=tables)


def test_timing_group(inverter, header):
    cell = parse_liberty(with_timing(inverter, header)).get_groups("cell")[0]
    arcs = [arc for pin in cell.get_groups("pin") for arc in pin.get_groups("timing")]
    assert len(arcs) == 1
    assert str(arcs[0]["related_pin"]).strip('"') == "A"
    assert str(arcs[0]["timing_sense"]) == "negative_unate"
    assert [str(pin.args[0]) for pin in cell.get_groups("pin") if pin.get_groups("timing")] == ["Y"]


def test_tables_round_trip(tmp_path, inverter, header):
    path = written(tmp_path, with_timing(inverter, header))
    assert read_tables(path, DRIVER) == TABLES
    assert read_ranges(path) == {DRIVER: DRIVER_RANGES}


def test_reader_values_off_the_axes(tmp_path, inverter, header):
    text = with_timing(inverter, header)
    row = '            "11.25, 12.5, 14.75", \\\n'
    assert text.count(row) == 1
    with pytest.raises(UtcapError, match=f"{DRIVER} cell_rise does not fit its axes"):
        read_tables(written(tmp_path, text.replace(row, "")), DRIVER)


def test_writer_values_off_the_axes(inverter, header):
    short = Table([5.0, 40.0], [0.2, 0.6, 1.4], [[1.0, 2.0, 3.0]])
    tables = DriverTables({**TABLES.tables, "fall_transition": short})
    with pytest.raises(UtcapError, match="table fall_transition does not fit its axes"):
        with_timing(inverter, header, tables)


def bent(group, **axes):
    return DriverTables({**TABLES.tables, group: dataclasses.replace(TABLES.tables[group], **axes)})


# cell_rise is written first, so its axes reach the template check before the table check
@pytest.mark.parametrize("group, axes, message", [
    ("fall_transition", {"index_1": [5.0, 5.0]}, "table fall_transition index_1 .*: 5 follows 5 in \\(5, 5\\)"),
    ("fall_transition", {"index_2": [0.2, 0.6, 0.6]}, "table fall_transition index_2 .*: 0.6 follows 0.6"),
    ("fall_transition", {"index_2": [0.2, 0.2000001, 1.4]}, "table fall_transition index_2 .*: 0.2 follows 0.2"),
    ("cell_rise", {"index_1": [40.0, 5.0]}, f"lu_table_template {TEMPLATE} index_1 .*: 5 follows 40"),
    ("cell_rise", {"index_2": [0.2, 1.4, 0.6]}, f"lu_table_template {TEMPLATE} index_2 .*: 0.6 follows 1.4"),
], ids=["equal slews", "equal loads", "step lost in print", "template slews", "template loads"])
def test_writer_index_not_increasing(inverter, header, group, axes, message):
    with pytest.raises(UtcapError, match=f"^{message}"):
        with_timing(inverter, header, bent(group, **axes))


@pytest.mark.parametrize("group", ["cell_rise", "fall_transition"])
def test_writer_index_of_a_small_step(tmp_path, inverter, header, group):
    tables = bent(group, index_1=[5.0, 5.00001], index_2=[0.2, 0.200001, 1.4])
    assert read_tables(written(tmp_path, with_timing(inverter, header, tables)), DRIVER) == tables


@pytest.mark.parametrize("group, prefix", [("cell_rise", f"lu_table_template {TEMPLATE}"),
                                           ("fall_transition", "table fall_transition")])
@pytest.mark.parametrize("index_1, problem", [
    ([], "is empty"),
    (None, "is empty"),
    ([5.0, "40"], "holds a value that is not a finite number"),
    ([5.0, math.nan], "holds a value that is not a finite number"),
    ([5.0, math.inf], "holds a value that is not a finite number"),
    ([5.0, True], "holds a value that is not a finite number"),
], ids=["empty", "missing", "text", "nan", "inf", "bool"])
def test_writer_index_garbled(inverter, header, group, prefix, index_1, problem):
    with pytest.raises(UtcapError, match=f"^{prefix} index_1 {problem}"):
        with_timing(inverter, header, bent(group, index_1=index_1))


def test_load_axis_written(tmp_path, inverter, header):
    loads = list(LOAD_AXIS)
    tables = DriverTables({group: Table([5.0, 40.0], loads, [[1.0 + load for load in loads],
                                                               [2.0 + load for load in loads]])
                           for group in TABLES.tables})
    assert read_tables(written(tmp_path, with_timing(inverter, header, tables)), DRIVER) == tables


def test_timing_only_for_an_inverter(latch, header):
    with pytest.raises(UtcapError, match=f"{CELL}: the writer writes timing tables only for an inverter"):
        cell_text(latch, header, AREA, VALUES, "utcap", timing=TABLES)


def test_tables_of_another_cell(tmp_path, inverter, header):
    path = written(tmp_path, with_timing(inverter, header))
    with pytest.raises(UtcapError, match=f"holds no cell {CELL}$"):
        read_tables(path, CELL)
