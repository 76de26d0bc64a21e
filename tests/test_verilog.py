import pytest

from conftest import CASES, ROOT
from fixedleak.library.reader import read_liberty_cells
from fixedleak.verilog import VerilogError, instance_order, read_verilog

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
NETLISTS = CASES / "power"


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


def test_a_design_with_a_cell_missing_from_the_liberty_fails(cells):
    design = read_verilog(NETLISTS / "missing_cell.v", "missing_cell")
    with pytest.raises(VerilogError, match="cell fl_nand9 is not in the Liberty"):
        instance_order(design, cells)


@pytest.mark.parametrize("name, words", [
    ("loop.v", "combinational loop runs through"),
    ("undriven.v", "net floating at u_nand/B has no driver"),
])
def test_a_netlist_that_cannot_be_ordered_fails(cells, name, words):
    design = read_verilog(NETLISTS / name)
    with pytest.raises(VerilogError, match=words):
        instance_order(design, cells)


def test_a_garbled_netlist_fails_naming_the_statement():
    with pytest.raises(VerilogError, match="statement 'always @\\(a\\) y = !a' is not read"):
        read_verilog(NETLISTS / "garbled.v")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(VerilogError, match="cannot read the netlist"):
        read_verilog(tmp_path / "absent.v")
