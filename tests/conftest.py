# ============================================================================
# conftest.py   shared kit, catalogue and header fixtures
# ============================================================================

import os
from pathlib import Path

import pytest

from utcap.catalogue import load_catalogue
from utcap.kit import corner_record, open_kit, read_header

SEQ_LIBERTY = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


@pytest.fixture(scope="session")
def kit():
    return open_kit()


@pytest.fixture(scope="session")
def catalogue():
    return load_catalogue()


@pytest.fixture(scope="session")
def facts(tmp_path_factory):
    """Kit facts shared by every test, so that each kit file is parsed once."""
    return tmp_path_factory.mktemp("facts")


@pytest.fixture(scope="session")
def tt(kit, facts):
    """The corner record of TT."""
    return corner_record(kit, "tt", facts)


@pytest.fixture(scope="session")
def header(kit):
    return read_header(kit, "R", "tt")


@pytest.fixture(scope="session")
def seq_liberty():
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM" / SEQ_LIBERTY


@pytest.fixture(scope="session")
def header_text(seq_liberty):
    """Library attributes and templates of the kit SEQ Liberty, without cells."""
    lines = seq_liberty.read_text().splitlines(keepends=True)
    first_cell = next(number for number, line in enumerate(lines) if line.startswith("  cell ("))
    return "".join(lines[:first_cell]) + "}\n"
