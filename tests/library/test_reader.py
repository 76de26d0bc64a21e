import pytest

from conftest import ROOT
from fixedleak.library.liberty import LibertyError
from fixedleak.library.reader import read_liberty_cells, read_liberty_timing

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
# leakage_power values of fl_nand2_atop in the committed sample, in pW
NAND2 = {"00": 0.00524794, "01": 0.0552223, "10": 0.0422003, "11": 45.4424}


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


def test_the_liberty_values_are_read_in_watts(cells):
    values = dict(zip(("00", "01", "10", "11"), cells["fl_nand2_atop"].values))
    assert values == {state: pytest.approx(value * 1e-12, rel=1e-12, abs=0) for state, value in NAND2.items()}


def test_the_timing_tables_are_read_by_related_pin_in_ns_and_pf():
    timing = read_liberty_timing(LIBERTY)["fl_o21ai_parfoot"]
    table = timing.tables["B1", "cell_fall"]
    assert timing.max_capacitance == 0.0357
    assert (table.slews[0], table.slews[-1], table.loads[0], table.loads[-1]) == (0.01, 1.5, 0.0005, 0.0357)
    assert len(table.values) == len(table.slews) and {len(row) for row in table.values} == {len(table.loads)}
    assert sorted(pin for pin, name in timing.tables if name == "cell_fall") == ["A1", "A2", "B1"]


@pytest.mark.parametrize("old, new", [('time_unit : "1ns"', 'time_unit : "1ps"'),
                                      ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")])
def test_timing_tables_in_other_units_are_refused(old, new):
    text = LIBERTY.read_text()
    assert old in text
    with pytest.raises(LibertyError, match=r"are not 1ns and \(1, pf\)"):
        read_liberty_timing(LIBERTY, text.replace(old, new))


def test_a_table_whose_values_do_not_fill_the_grid_is_refused():
    text = LIBERTY.read_text()
    start = text.index("cell (fl_inv)")
    row = text.index("values ( \\\n", start) + len("values ( \\\n")
    end = text.index("\n", row) + 1
    with pytest.raises(LibertyError, match=r"cell fl_inv: cell_rise from pin A: \d+ by \d+ values for"):
        read_liberty_timing(LIBERTY, text[:row] + text[end:])
