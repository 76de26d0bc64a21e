import pytest

from conftest import ROOT
from fixedleak.library.reader import read_liberty_cells

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
# leakage_power values of fl_nand2_atop in the committed sample, in pW
NAND2 = {"00": 0.00524794, "01": 0.0552223, "10": 0.0422003, "11": 45.4424}


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


def test_the_liberty_values_are_read_in_watts(cells):
    values = dict(zip(("00", "01", "10", "11"), cells["fl_nand2_atop"].values))
    assert values == {state: pytest.approx(value * 1e-12, rel=1e-12, abs=0) for state, value in NAND2.items()}
