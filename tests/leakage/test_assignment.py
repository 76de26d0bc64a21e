import pytest

from fixedleak.leakage.assignment import (AssignmentError, Figure, assignments, cell_choices, choose, expected, group_stack,
                                  read_probabilities, rule_assignments)
from fixedleak.cells import load_netlist

from conftest import ROOT

VALUES = {"00": 1.0e-15, "01": 5.0e-14, "10": 4.0e-14, "11": 4.5e-11}
PROBABILITIES = {"A": 0.7, "B": 0.2}


def figure(values=VALUES, resolution=0.0):
    return Figure("p_total", dict(values), {state: resolution for state in values})


@pytest.fixture
def netlists(kit, entries):
    return {name: load_netlist(entries[name], kit, ROOT / "cells" / kit.name) for name in entries}


def test_nand2_has_the_two_pin_orders_as_its_assignments(entries):
    assert assignments(entries["fl_nand2_atop"]) == [("A", "B"), ("B", "A")]


def test_nand2_expected_leakage_by_hand(entries):
    entry = entries["fl_nand2_atop"]
    # signal A on pin A: P(00) 0.3*0.8, P(01) 0.3*0.2, P(10) 0.7*0.8, P(11) 0.7*0.2
    own = 0.24 * 1.0e-15 + 0.06 * 5.0e-14 + 0.56 * 4.0e-14 + 0.14 * 4.5e-11
    # signal B on pin A: P(00) 0.8*0.3, P(01) 0.8*0.7, P(10) 0.2*0.3, P(11) 0.2*0.7
    swapped = 0.24 * 1.0e-15 + 0.56 * 5.0e-14 + 0.06 * 4.0e-14 + 0.14 * 4.5e-11
    assert expected(entry.inputs, ("A", "B"), PROBABILITIES, figure()).value == pytest.approx(own, rel=1e-9, abs=0)
    assert expected(entry.inputs, ("B", "A"), PROBABILITIES, figure()).value == pytest.approx(swapped, rel=1e-9, abs=0)


@pytest.mark.parametrize("mixed, best, worst", [((5.0e-14, 4.0e-14), ("A", "B"), ("B", "A")),
                                                ((4.0e-14, 5.0e-14), ("B", "A"), ("A", "B"))])
def test_best_and_worst_follow_the_values_in_either_order(entries, mixed, best, worst):
    values = dict(VALUES, **{"01": mixed[0], "10": mixed[1]})
    choice = choose(entries["fl_nand2_atop"], PROBABILITIES, figure(values), {"words": None})
    assert (choice.best.signals, choice.worst.signals) == (best, worst)
    assert choice.saving == pytest.approx(0.5 * 1.0e-14, rel=1e-9, abs=0)


@pytest.mark.parametrize("scale, preference", [(0.99, False), (1.01, True)])
def test_a_margin_inside_the_resolution_is_no_preference(entries, scale, preference):
    # the orders differ by 0.5 in P(01) and P(10), so the margin is 0.5 * gap against 0.5 * (r + r) = r
    resolution = 1.0e-16
    gap = scale * 2 * resolution
    values = dict(VALUES, **{"01": 4.0e-14 + gap, "10": 4.0e-14})
    choice = choose(entries["fl_nand2_atop"], PROBABILITIES, figure(values, resolution), {"words": None})
    assert choice.ordered[1].value - choice.best.value == pytest.approx(0.5 * gap, rel=1e-6, abs=0)
    assert choice.preference is preference


@pytest.mark.parametrize("cell, polarity, pins", [
    ("fl_nand2_atop", "nmos", ("A", "B")), ("fl_nand2_btop", "nmos", ("B", "A")),
    ("fl_nand3", "nmos", ("A", "B", "C")), ("fl_nor3", "pmos", ("A", "B", "C")),
    ("fl_o21ai_parfoot", "pmos", ("A1", "A2")), ("fl_o21ai_serfoot", "pmos", ("A1", "A2")),
])
def test_the_stack_of_the_interchangeable_pins_is_read_from_the_netlist(kit, entries, netlists, cell, polarity, pins):
    stack = group_stack(netlists[cell], kit, entries[cell], entries[cell].interchangeable[0])
    assert (stack.polarity, stack.pins) == (polarity, pins)


def test_the_rule_puts_the_likeliest_1_on_top_of_an_nmos_stack(kit, entries, netlists):
    entry = entries["fl_nand3"]
    stacks = [group_stack(netlists["fl_nand3"], kit, entry, entry.interchangeable[0])]
    picks = rule_assignments(entry, stacks, {"A": 0.1, "B": 0.9, "C": 0.5})
    assert picks["words"] == picks["on_level"] == {("B", "C", "A")}


def test_the_two_readings_of_the_rule_differ_on_a_pmos_stack(kit, entries, netlists):
    entry = entries["fl_nor3"]
    stacks = [group_stack(netlists["fl_nor3"], kit, entry, entry.interchangeable[0])]
    picks = rule_assignments(entry, stacks, {"A": 0.1, "B": 0.9, "C": 0.5})
    assert picks["words"] == {("B", "C", "A")}
    assert picks["on_level"] == {("A", "C", "B")}


def test_equal_probabilities_let_the_rule_allow_every_order(kit, entries, netlists):
    entry = entries["fl_nand2_atop"]
    stacks = [group_stack(netlists["fl_nand2_atop"], kit, entry, entry.interchangeable[0])]
    assert rule_assignments(entry, stacks, {"A": 0.5, "B": 0.5})["words"] == {("A", "B"), ("B", "A")}


def test_the_rule_is_judged_against_the_best(kit, entries, netlists):
    entry = entries["fl_nand2_atop"]
    # with A on top, the likelier 1 on top leaves the top device at threshold more often
    high_mixed_top = dict(VALUES, **{"01": 5.0e-14, "10": 4.0e-14})
    _, _, choices = cell_choices(entry, netlists["fl_nand2_atop"], kit, PROBABILITIES, [figure(high_mixed_top)])
    assert choices[0].rule_picks_best == {"words": True, "on_level": True}
    low_mixed_top = dict(VALUES, **{"01": 4.0e-14, "10": 5.0e-14})
    _, _, choices = cell_choices(entry, netlists["fl_nand2_atop"], kit, PROBABILITIES, [figure(low_mixed_top)])
    assert choices[0].rule_picks_best == {"words": False, "on_level": False}


def test_the_committed_sets_read_and_one_is_uniform(entries):
    sets = read_probabilities(ROOT / "study" / "probabilities.toml", entries)
    assert len(sets) >= 3
    assert any(all(value == 0.5 for pins in cells.values() for value in pins.values()) for cells in sets.values())
    wanted = {name for name, entry in entries.items() if entry.interchangeable}
    assert all(set(cells) == wanted for cells in sets.values())


def write_sets(tmp_path, entries, line):
    rows = [f'{name} = {{ {", ".join(f"{pin} = 0.5" for pin in entry.inputs)} }}'
            for name, entry in entries.items() if entry.interchangeable and name != "fl_nand2_atop"]
    path = tmp_path / "probabilities.toml"
    path.write_text("[odd]\n" + "\n".join(rows + [line]) + "\n")
    return path


@pytest.mark.parametrize("line", ["fl_nand2_atop = { A = 0, B = 1 }", "fl_nand2_atop = { A = 1.0, B = 0.0 }"])
def test_probabilities_of_0_and_1_are_accepted(tmp_path, entries, line):
    sets = read_probabilities(write_sets(tmp_path, entries, line), entries)
    assert sorted(sets["odd"]["fl_nand2_atop"].values()) == [0.0, 1.0]


@pytest.mark.parametrize("line, words", [
    ("fl_nand2_atop = { A = 1.01, B = 0.5 }", r"\[odd\] fl_nand2_atop.A: probability 1.01 lies outside 0 to 1"),
    ("fl_nand2_atop = { A = 0.5, B = -0.01 }", r"\[odd\] fl_nand2_atop.B: probability -0.01 lies outside 0 to 1"),
    ('fl_nand2_atop = { A = "0.5", B = 0.5 }', r"fl_nand2_atop.A: probability '0.5' is not a number"),
    ("fl_nand2_atop = { A = true, B = 0.5 }", r"fl_nand2_atop.A: probability True is not a number"),
    ("fl_nand2_atop = { A = 0.5, D = 0.5 }", r"\[odd\] fl_nand2_atop.D: unknown pin"),
    ("fl_nand2_atop = { A = 0.5 }", r"\[odd\] fl_nand2_atop: no probability for B"),
    ("fl_nand2_atop = { A = 0.5, B = 0.5 }\nfl_nand9 = { A = 0.5 }", r"\[odd\] fl_nand9: unknown cell"),
    ("fl_nand2_atop = { A = 0.5, B = 0.5 }\nfl_inv = { A = 0.5 }", r"\[odd\] fl_inv: the cell has no interchangeable"),
    ("fl_nand2_atop = 0.5", r"\[odd\] fl_nand2_atop: not a table of pins"),
    ("", r"\[odd\] gives no probabilities for fl_nand2_atop"),
    ("fl_nand2_atop = { A = 0.5, B = ", r"probabilities.toml"),
])
def test_a_bad_entry_is_refused_naming_it(tmp_path, entries, line, words):
    with pytest.raises(AssignmentError, match=words):
        read_probabilities(write_sets(tmp_path, entries, line), entries)


def test_a_missing_probability_file_is_refused(tmp_path, entries):
    with pytest.raises(AssignmentError, match="nothing.toml"):
        read_probabilities(tmp_path / "nothing.toml", entries)


def test_a_state_without_a_value_is_refused(entries):
    values = {state: value for state, value in VALUES.items() if state != "10"}
    with pytest.raises(AssignmentError, match="no value for state 10"):
        choose(entries["fl_nand2_atop"], PROBABILITIES, Figure("p_total", values, {s: 0.0 for s in values}),
               {"words": None})


def test_uniform_probabilities_give_no_preference(entries):
    entry = entries["fl_nand3"]
    values = {format(state, "03b"): (state + 1) * 1.0e-14 for state in range(8)}
    choice = choose(entry, {"A": 0.5, "B": 0.5, "C": 0.5}, figure(values), {"words": None})
    assert choice.preference is False
    assert choice.saving == pytest.approx(0.0, abs=1e-27)


def test_a_margin_of_a_part_in_1e11_with_no_resolution_is_a_preference(entries):
    values = dict(VALUES, **{"01": 4.0e-14 * (1 + 1e-9), "10": 4.0e-14})
    choice = choose(entries["fl_nand2_atop"], {"A": 0.9, "B": 0.1}, figure(values), {"words": None})
    assert choice.preference is True
