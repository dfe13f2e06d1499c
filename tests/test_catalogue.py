# ============================================================================
# test_catalogue.py   cell catalogue reading and kit comparison
# ============================================================================

import pytest

from utcap import UtcapError
from utcap.catalogue import CATALOGUE, compare_with_kit, load_catalogue
from utcap.kit import corner_record, kit_cell

CELLS = list(load_catalogue().cells)


def edited(tmp_path, old, new):
    """The committed catalogue with one unique piece of text replaced."""
    text = CATALOGUE.read_text()
    assert text.count(old) == 1, f"'{old}' is not unique in {CATALOGUE.name}"
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def edited_file(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"'{old}' is not unique in {path.name}"
    path.write_text(text.replace(old, new))
    return path


def refusal(kit, catalogue, name):
    group, source = kit_cell(corner_record(kit, "tt"), name)
    with pytest.raises(UtcapError) as error:
        compare_with_kit(catalogue.cell(name), group, source)
    return str(error.value)


# ----------------------------------------------------------------------------
# Committed catalogue
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_catalogue_agrees_with_kit(kit, catalogue, name):
    group, source = kit_cell(corner_record(kit, "tt"), name, catalogue.cell(name).family)
    compare_with_kit(catalogue.cell(name), group, source)


def test_characterised_cells(catalogue):
    assert catalogue.kit == "asap7"
    assert catalogue.characterised == list(catalogue.cells)
    assert len(catalogue.characterised) == 19
    assert catalogue.characterised[-1] == "INVx1_ASAP7_75t_R"
    assert "ASYNC_DFFHx1_ASAP7_75t_R" in catalogue.specified


def test_cell_pins_and_load(catalogue):
    cell = catalogue.cell("DLLx1_ASAP7_75t_R")
    assert cell.inputs == ["CLK", "D"]
    assert cell.outputs == ["Q"]
    assert cell.flavour == "R"
    assert cell.load_steps(1) == [{"CLK": 0, "D": 1}, {"CLK": 1}]
    with pytest.raises(UtcapError, match="has no pin E"):
        cell.pin("E")


def test_absent_cell(catalogue):
    with pytest.raises(UtcapError) as error:
        catalogue.cell("ASYNC_DFFHx1_ASAP7_75t_R")
    message = str(error.value)
    assert "ASYNC_DFFHx1_ASAP7_75t_R" in message
    assert "ships no ASYNC_DFFHx1" in message


def test_unknown_cell(catalogue):
    with pytest.raises(UtcapError) as error:
        catalogue.cell("NOCELLx1_ASAP7_75t_R")
    assert "NOCELLx1_ASAP7_75t_R" in str(error.value)
    assert str(catalogue.path) in str(error.value)


# ----------------------------------------------------------------------------
# Edited copies against the kit
# ----------------------------------------------------------------------------

def test_scan_flop_clocked_on_rising_refused(tmp_path, kit):
    path = edited(tmp_path, 'clocked_on = "!CLK"', 'clocked_on = "CLK"')
    message = refusal(kit, load_catalogue(path), "SDFLx2_ASAP7_75t_R")
    assert "SDFLx2_ASAP7_75t_R" in message
    assert "clocked_on" in message


def test_low_latch_enable_high_refused(tmp_path, kit):
    path = edited(tmp_path, 'enable    = "!CLK"', 'enable    = "CLK"')
    message = refusal(kit, load_catalogue(path), "DLLx1_ASAP7_75t_R")
    assert "DLLx1_ASAP7_75t_R" in message
    assert "enable" in message


def test_async_flop_reset_wins_refused(tmp_path, kit):
    path = edited(tmp_path, 'clear_preset_var1 = "H"', 'clear_preset_var1 = "L"')
    message = refusal(kit, load_catalogue(path), "DFFASRHQNx1_ASAP7_75t_R")
    assert "clear_preset_var" in message


def test_async_flop_reset_wins_on_both_variables_refused(tmp_path, kit):
    path = edited(
        tmp_path,
        'clear_preset_var1 = "H"\nclear_preset_var2 = "L"',
        'clear_preset_var1 = "L"\nclear_preset_var2 = "H"',
    )
    message = refusal(kit, load_catalogue(path), "DFFASRHQNx1_ASAP7_75t_R")
    assert "DFFASRHQNx1_ASAP7_75t_R" in message
    assert "clear_preset_var" in message


def test_clock_gate_without_clock_gating_refused(tmp_path, kit):
    path = edited(tmp_path, 'clock_gating = "latch_posedge_precontrol"\n', "")
    message = refusal(kit, load_catalogue(path), "ICGx4_ASAP7_75t_R")
    assert "ICGx4_ASAP7_75t_R" in message
    assert "clock_gating_integrated_cell" in message


def test_clock_gate_enable_on_the_test_pin_refused(tmp_path, kit):
    path = edited(tmp_path, 'role = "enable",      clock_gate = "enable"', 'role = "enable",      clock_gate = "test"')
    path = edited_file(path, 'role = "scan enable", clock_gate = "test"', 'role = "scan enable", clock_gate = "enable"')
    message = refusal(kit, load_catalogue(path), "ICGx4_ASAP7_75t_R")
    assert "clock gate pins" in message
    assert "'enable': 'SE'" in message


def test_clock_gate_without_pin_roles_refused(tmp_path, kit):
    path = edited(tmp_path, 'role = "enable",      clock_gate = "enable"', 'role = "enable"')
    message = refusal(kit, load_catalogue(path), "ICGx4_ASAP7_75t_R")
    assert "clock gate pins" in message


LOAD = 'load              = ["CLK=0 D=v RESETN=1 SETN=1", "CLK=1", "CLK=0"]'


# each copy loads its values with clear and preset deasserted under the wrong polarity
@pytest.mark.parametrize("old, new, load", [
    ('clear             = "!RESETN"', 'clear             = "RESETN"', "RESETN=0 SETN=1"),
    ('preset            = "!SETN"', 'preset            = "SETN"', "RESETN=1 SETN=0"),
])
def test_async_flop_clear_or_preset_polarity_refused(tmp_path, kit, old, new, load):
    path = edited(tmp_path, old, new)
    path = edited_file(path, LOAD, LOAD.replace("RESETN=1 SETN=1", load))
    message = refusal(kit, load_catalogue(path), "DFFASRHQNx1_ASAP7_75t_R")
    assert "DFFASRHQNx1_ASAP7_75t_R" in message
    assert "clear, preset" in message


def test_clock_gate_storage_node_for_each_flavour(catalogue):
    for flavour in ("R", "L", "SL"):
        assert catalogue.cell(f"ICGx4_ASAP7_75t_{flavour}").storage_node == "N_M8_g"


def test_storage_node_missing_for_a_flavour(tmp_path):
    path = edited(tmp_path, ', SL = "N_M8_g" }', ' }')
    with pytest.raises(UtcapError, match="no node for the SL flavour of ICGx4_ASAP7_75t_SL"):
        load_catalogue(path)


def test_storage_node_not_a_table(tmp_path):
    path = edited(tmp_path, '{ R = "N_M8_g", L = "N_M8_g", SL = "N_M8_g" }', '"N_M8_g"')
    with pytest.raises(UtcapError, match="storage_node must name a node for each flavour"):
        load_catalogue(path)


# ----------------------------------------------------------------------------
# Catalogue files that cannot be used
# ----------------------------------------------------------------------------

def test_missing_catalogue(tmp_path):
    path = tmp_path / "missing.toml"
    with pytest.raises(UtcapError) as error:
        load_catalogue(path)
    assert str(path) in str(error.value)


def test_garbled_catalogue(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('kit = "asap7"\n[[kind]\nname = "latch"\n')
    with pytest.raises(UtcapError) as error:
        load_catalogue(path)
    assert str(path) in str(error.value)


def test_load_sequence_that_stores_nothing(tmp_path):
    # CLK=1 closes the low latch at once, so it holds an unknown value
    path = edited(tmp_path, 'load      = ["CLK=0 D=v", "CLK=1"]', 'load      = ["CLK=1 D=v"]')
    with pytest.raises(UtcapError) as error:
        load_catalogue(path)
    assert "DLLx1_ASAP7_75t_R" in str(error.value)
    assert "does not store" in str(error.value)


def test_first_load_step_sets_every_input(tmp_path):
    path = edited(tmp_path, 'load      = ["CLK=0 D=v", "CLK=1"]', 'load      = ["D=v", "CLK=1"]')
    with pytest.raises(UtcapError, match="DLLx1_ASAP7_75t_R: the first load step must set every input"):
        load_catalogue(path)


def test_unknown_storage_kind(tmp_path):
    path = edited(tmp_path, 'storage   = "latch"\nvariables = ["IQ", "IQN"]\nenable    = "!CLK"',
                  'storage   = "register"\nvariables = ["IQ", "IQN"]\nenable    = "!CLK"')
    with pytest.raises(UtcapError) as error:
        load_catalogue(path)
    assert "latch low" in str(error.value)
    assert "register" in str(error.value)


# ----------------------------------------------------------------------------
# Sequence times and loads through a pin
# ----------------------------------------------------------------------------

def test_sequence_times_in_steps(catalogue):
    cell = catalogue.cell("SDFLx2_ASAP7_75t_R")
    assert (cell.sequence.window, cell.sequence.edge_after_clock, cell.sequence.toggle_after_edge) == (3, 4, 1)
    assert cell.clock == "CLK" and catalogue.cell("INVx1_ASAP7_75t_R").clock is None


@pytest.mark.parametrize("old, new, words", [
    ("edge_after_clock  = 800e-12", "edge_after_clock  = 900e-12", "is not a whole number of 200 ps steps"),
    ("edge_after_clock  = 800e-12", "edge_after_clock  = 600e-12", "must come after the window"),
    ("window            = 600e-12", "window            = 0", "is not a whole number of 200 ps steps"),
    ("toggle_after_edge = 200e-12", "toggle_after_edge = \"200 ps\"", "must be a time in seconds"),
    ("toggle_after_edge = 200e-12\n", "", "must be a time in seconds, not None"),
    ("toggle_after_edge = 200e-12", "toggle_after_edge = 200e-12\nsettle = 100e-12", "unknown keys"),
    ("[sequence]\n", "[timing]\n", "has no \\[sequence\\] table"),
])
def test_sequence_times_refused(tmp_path, old, new, words):
    with pytest.raises(UtcapError, match=words):
        load_catalogue(edited(tmp_path, old, new))


def test_times_at_their_limits(tmp_path):
    # a rounding error well inside a thousandth of a step passes, 0.3 ps does not
    path = edited(tmp_path, "edge_after_clock  = 800e-12", "edge_after_clock  = 800.1e-12")
    assert load_catalogue(path).cell("DLLx1_ASAP7_75t_R").sequence.edge_after_clock == 4
    with pytest.raises(UtcapError, match="edge_after_clock = 8.003e-10 s is not a whole number"):
        load_catalogue(edited(tmp_path, "edge_after_clock  = 800e-12", "edge_after_clock  = 800.3e-12"))

    # the edge on the window's last step is refused, one step later passes
    with pytest.raises(UtcapError, match="must come after the window"):
        load_catalogue(edited(tmp_path, "window            = 600e-12", "window            = 800e-12"))
    later = edited(tmp_path, "window            = 600e-12", "window            = 400e-12")
    assert load_catalogue(later).cell("DLLx1_ASAP7_75t_R").sequence.window == 2


def test_load_through_a_pin_that_does_not_decide(tmp_path):
    # SE high selects SI, so a load whose SI is fixed stores what SI holds whatever SE is
    path = edited(tmp_path, 'SE = ["CLK=1 SE=0 D=v SI=!v", "CLK=0", "CLK=1"]',
                  'SE = ["CLK=1 SE=0 D=v SI=v", "CLK=0", "CLK=1"]')
    with pytest.raises(UtcapError, match="SDFLx2_ASAP7_75t_R: the load through SE stores the same value whatever SE is"):
        load_catalogue(path)


def test_load_through_the_clock_refused(tmp_path):
    path = edited(tmp_path, 'load_through = { SE = ["CLK=0 ENA=0 SE=v", "CLK=1"] }',
                  'load_through = { CLK = ["CLK=0 ENA=v SE=0", "CLK=1"] }')
    with pytest.raises(UtcapError, match="ICGx4_ASAP7_75t_R: load_through names CLK, which is not a data input"):
        load_catalogue(path)


def test_load_step_that_moves_data_refused(tmp_path):
    path = edited(tmp_path, 'load      = ["CLK=0 D=v", "CLK=1"]', 'load      = ["CLK=0 D=v", "CLK=1 D=v"]')
    with pytest.raises(UtcapError, match="DLLx1_ASAP7_75t_R: a load step after the first changes an input other than CLK"):
        load_catalogue(path)
