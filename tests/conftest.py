from pathlib import Path

import pytest

from fixedleak.cells import CellEntry, read_library
from fixedleak.kits import get_kit
from fixedleak.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def kit():
    return get_kit("sky130")


@pytest.fixture
def corner(kit):
    return kit.corner("tt_025C_1v80")


@pytest.fixture
def entries(kit):
    return read_library(ROOT / "cells" / kit.name / "cells.toml")


@pytest.fixture
def ihp_kit():
    return get_kit("ihp-sg13g2")


@pytest.fixture
def ihp_corner(ihp_kit):
    return ihp_kit.corner("tt_025C_1v20")


@pytest.fixture
def ihp_nand2(ihp_kit):
    return read_cell(CASES / "ihp" / "fl_nand2_atop.spice", ihp_kit, ("A", "B"), ("Y",))


@pytest.fixture
def ihp_nand2_entry():
    return CellEntry("fl_nand2_atop", ("A", "B"), "Y", "!(A&B)", "nand2", (), None)

