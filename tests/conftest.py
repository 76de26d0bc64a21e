from pathlib import Path

import pytest

from fixedleak.cells import read_library
from fixedleak.kits import get_kit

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
