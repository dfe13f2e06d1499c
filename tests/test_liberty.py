# ============================================================================
# test_liberty.py   Liberty writer and reader round trip
# ============================================================================

import dataclasses

import pytest
from liberty.parser import parse_liberty

from utcap import UtcapError
from utcap.liberty import GENERATOR, cell_text, read_written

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


def test_statetable_cell_not_written(catalogue, header):
    values = {pin: {"rise": 0.5, "fall": 0.5} for pin in ("CLK", "ENA", "SE")}
    with pytest.raises(UtcapError, match="ICGx4_ASAP7_75t_R"):
        cell_text(catalogue.cell("ICGx4_ASAP7_75t_R"), header, 0.5, values, "utcap")


def test_picofarad_unit(tmp_path, latch, header):
    in_picofarad = dataclasses.replace(header, capacitance_unit="1,pf")
    text = cell_text(latch, in_picofarad, AREA, VALUES, "utcap")
    assert "capacitive_load_unit (1,pf);" in text
    found = read_written(written(tmp_path, text))[CELL]
    for pin, edges in VALUES.items():
        for edge, value in edges.items():
            assert found[pin][edge] == pytest.approx(1000 * value, rel=1e-12)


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
