# ============================================================================
# test_corner.py   corner records read from the kit
# ============================================================================

import re

import pytest

from utcap import UtcapError
from utcap.kit import FLAVOURS, Kit, corner_record

CORNERS = ("tt", "ff", "ss")


def library_number(path, key):
    """A library attribute read from the file text, apart from the parser."""
    found = re.search(rf"^\s*{key}\s*:\s*([-0-9.eE+]+)\s*;", path.read_text(), re.M)
    return float(found.group(1))


def fake_kit(kit, tmp_path, files):
    """A kit tree of links: files maps (flavour, process) of the record's
    SS Liberty to the real file to link there."""
    models = tmp_path / "pdk" / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").symlink_to(kit.models("ss"))
    fake = Kit("asap7", tmp_path / "pdk", tmp_path / "flow")
    for flavour in FLAVOURS:
        target = fake.liberty(flavour, "ss")
        target.parent.mkdir(parents=True, exist_ok=True)
        source = files.get(flavour, kit.liberty(flavour, "ss"))
        if isinstance(source, str):
            target.write_text(source)
        else:
            target.symlink_to(source)
    return fake


# ----------------------------------------------------------------------------
# Fields of the kit's own corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CORNERS)
def test_fields_come_from_the_kit_header(kit, facts, name):
    record = corner_record(kit, name, facts)
    process = name.upper()
    assert record.name == name and record.process == process
    assert record.models == kit.models(process) and record.models.name == f"7nm_{process}.pm"
    for flavour in FLAVOURS:
        path = kit.liberty(flavour, process)
        header = record.header(flavour)
        assert header.source == str(path) and f"_{process}_" in path.name
        assert header.corner == name
        assert header.voltage == library_number(path, "nom_voltage") == record.vdd
        assert header.temperature == library_number(path, "nom_temperature") == record.temperature
        assert record.liberty(flavour) == path


def test_corners_differ(kit, facts):
    records = {name: corner_record(kit, name, facts) for name in CORNERS}
    assert len({(r.vdd, r.temperature) for r in records.values()}) == 3
    assert len({r.models for r in records.values()}) == 3


def test_cached_facts_equal_a_fresh_parse(kit, tmp_path):
    fresh = corner_record(kit, "ff")
    cached = corner_record(kit, "ff", tmp_path / "facts")
    again = corner_record(kit, "ff", tmp_path / "facts")
    assert fresh.headers == cached.headers == again.headers
    assert len(list((tmp_path / "facts").glob("*.pickle"))) == 3


def test_garbled_facts_are_parsed_again(kit, tmp_path):
    first = corner_record(kit, "ss", tmp_path / "facts")
    entries = sorted((tmp_path / "facts").glob("*.pickle"))
    entries[0].write_bytes(entries[0].read_bytes()[:100])
    entries[1].write_bytes(b"not a pickle")
    again = corner_record(kit, "ss", tmp_path / "facts")
    assert again.headers == first.headers


# ----------------------------------------------------------------------------
# Wrong or missing kit files
# ----------------------------------------------------------------------------

def test_corner_not_in_kit(kit):
    with pytest.raises(UtcapError) as error:
        corner_record(kit, "nokit")
    assert "corner nokit" in str(error.value)
    assert str(kit.models("nokit")) in str(error.value)


def test_corner_without_liberty(kit, facts, tmp_path):
    fake = fake_kit(kit, tmp_path, {})
    missing = fake.liberty("L", "ss")
    missing.unlink()
    with pytest.raises(UtcapError) as error:
        corner_record(fake, "ss", facts)
    assert str(missing) in str(error.value)


def test_corner_name_must_be_lower_case(kit):
    with pytest.raises(UtcapError, match="'SS'"):
        corner_record(kit, "SS")


def test_ff_file_for_ss_is_caught(kit, facts, tmp_path):
    fake = fake_kit(kit, tmp_path, {"R": kit.liberty("R", "ff")})
    with pytest.raises(UtcapError) as error:
        corner_record(fake, "ss", facts)
    message = str(error.value)
    assert str(fake.liberty("R", "ss")) in message
    assert "asap7sc7p5t_SEQ_RVT_FF_nldm_220123" in message and "not of process SS" in message


def test_ss_files_pass_in_the_fake_tree(kit, facts, tmp_path):
    record = corner_record(fake_kit(kit, tmp_path, {}), "ss", facts)
    real = corner_record(kit, "ss", facts)
    assert (record.vdd, record.temperature) == (real.vdd, real.temperature)


def test_missing_attribute_names_the_file(kit, facts, tmp_path):
    text = kit.liberty("SL", "ss").read_text()
    cut = re.sub(r"^\s*nom_temperature\s*:.*\n", "", text, count=1, flags=re.M)
    assert cut != text
    fake = fake_kit(kit, tmp_path, {"SL": cut})
    with pytest.raises(UtcapError) as error:
        corner_record(fake, "ss", facts)
    assert str(fake.liberty("SL", "ss")) in str(error.value)
    assert "nom_temperature" in str(error.value)


def test_nominal_voltage_against_operating_conditions(kit, facts, tmp_path):
    text = kit.liberty("L", "ss").read_text()
    edited = re.sub(r"(^\s*nom_voltage\s*:\s*)[0-9.]+", r"\g<1>0.70", text, count=1, flags=re.M)
    assert edited != text
    fake = fake_kit(kit, tmp_path, {"L": edited})
    with pytest.raises(UtcapError) as error:
        corner_record(fake, "ss", facts)
    assert str(fake.liberty("L", "ss")) in str(error.value)
    assert "must agree" in str(error.value)


def test_flavours_that_disagree_are_caught(kit, facts, tmp_path):
    text = kit.liberty("L", "ss").read_text()
    edited = re.sub(r"(temperature\s*:\s*)100\b", r"\g<1>90", text)
    assert edited.count("temperature : 90") >= 2
    fake = fake_kit(kit, tmp_path, {"L": edited})
    with pytest.raises(UtcapError) as error:
        corner_record(fake, "ss", facts)
    assert "corner ss" in str(error.value)
    assert str(fake.liberty("L", "ss")) in str(error.value)


def test_unknown_flavour_header(kit, facts):
    with pytest.raises(UtcapError, match="flavour nokit"):
        corner_record(kit, "tt", facts).header("nokit")
