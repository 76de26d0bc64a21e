from dataclasses import replace

import pandas as pd
import pytest

from conftest import CASES, ROOT
from fixedleak.cells import CellError, load_netlist, read_library
from fixedleak.netlist import read_cell
from fixedleak.leakage.pairs import exchange_problems, exchanged_state, function_problems, pull_up_problems, structure_problems

NETLISTS = CASES / "netlists"
O21AI_PINS = (("A1", "A2", "B1"), ("Y",))


def states(cell, values, resolution=1e-18):
    return pd.DataFrame({"cell": cell, "state": ["00", "01", "10", "11"], "p_total": values,
                         "resolution": resolution})


ATOP = [3.9692e-14, 7.2342e-14, 9.4025e-14, 4.5478e-11]
BTOP = [3.9692e-14, 9.4025e-14, 7.2342e-14, 4.5478e-11]


def test_exchanging_a_and_b_maps_state_01_to_10():
    assert [exchanged_state(("A", "B"), ("A", "B"), state) for state in range(4)] == ["00", "10", "01", "11"]
    assert exchanged_state(("A1", "A2", "B1"), ("A1", "A2"), 0b101) == "011"


def test_nand2_atop_table_equals_btop_with_a_and_b_exchanged(entries):
    atop = entries["fl_nand2_atop"]
    assert exchange_problems(atop, states("fl_nand2_atop", ATOP), states("fl_nand2_btop", BTOP)) == []
    assert exchange_problems(entries["fl_nand2_btop"], states("fl_nand2_btop", BTOP), states("fl_nand2_atop", ATOP)) == []


@pytest.mark.parametrize("table, partner", [(ATOP, ATOP), (BTOP, BTOP)])
def test_a_pair_whose_stacks_agree_without_the_exchange_fails(entries, table, partner):
    problems = exchange_problems(entries["fl_nand2_atop"], states("fl_nand2_atop", table), states("fl_nand2_btop", partner))
    assert len(problems) == 2
    assert "state 01" in problems[0] and "state 10" in problems[1]


@pytest.mark.parametrize("gap, passes", [(1.99e-18, True), (2.01e-18, False), (-1.99e-18, True), (-2.01e-18, False)])
def test_the_exchange_holds_within_the_combined_resolution_of_both_states(entries, gap, passes):
    moved = list(BTOP)
    moved[1] += gap
    problems = exchange_problems(entries["fl_nand2_atop"], states("fl_nand2_atop", ATOP), states("fl_nand2_btop", moved))
    assert (not problems) == passes


def test_a_missing_state_of_the_partner_fails(entries):
    partner = states("fl_nand2_btop", BTOP).iloc[:3]
    problems = exchange_problems(entries["fl_nand2_atop"], states("fl_nand2_atop", ATOP), partner)
    assert problems == ["fl_nand2_atop state 11 or fl_nand2_btop state 11 is missing"]


def test_a_cell_without_an_exchange_has_no_table_check(entries):
    assert exchange_problems(entries["fl_o21ai_parfoot"], states("x", ATOP), states("y", ATOP[::-1])) == []


def committed(kit, entries, name):
    return load_netlist(entries[name], kit, ROOT / "cells" / "sky130")


def test_o21ai_pair_has_the_same_function_and_the_same_pull_up_devices(kit, entries):
    parfoot, serfoot = entries["fl_o21ai_parfoot"], entries["fl_o21ai_serfoot"]
    assert function_problems(parfoot, serfoot) == []
    assert pull_up_problems(kit, committed(kit, entries, parfoot.name), committed(kit, entries, serfoot.name)) == []
    netlists = {name: committed(kit, entries, name) for name in entries}
    assert structure_problems(kit, entries, netlists) == []


@pytest.mark.parametrize("case, same", [
    ("case_o21ai_renamed_pullup", True),
    ("case_o21ai_swapped_pullup", False),
    ("case_o21ai_wide_pullup", False),
])
def test_pull_ups_are_compared_by_connection_gate_and_size_not_by_name(kit, entries, case, same):
    other = read_cell(NETLISTS / f"{case}.spice", kit, *O21AI_PINS)
    problems = pull_up_problems(kit, committed(kit, entries, "fl_o21ai_parfoot"), other)
    assert (not problems) == same


def test_a_pair_with_another_function_fails(entries):
    parfoot = entries["fl_o21ai_parfoot"]
    other = replace(entries["fl_o21ai_serfoot"], function="!((A1&A2)|B1)")
    assert function_problems(parfoot, other) == [
        "fl_o21ai_parfoot and fl_o21ai_serfoot have different functions: !((A1|A2)&B1) and !((A1&A2)|B1)"]


def test_an_exchange_without_a_partner_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[fl_x]\ninputs = ["A", "B"]\noutput = "Y"\nfunction = "!(A&B)"\nfootprint = "x"\n'
                    'exchange = ["A", "B"]\n')
    with pytest.raises(CellError, match=r"\[fl_x\] exchange needs a partner and two of its inputs"):
        read_library(path)
