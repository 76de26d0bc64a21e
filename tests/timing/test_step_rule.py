import pytest

from fixedleak.timing.arcs import Measurement, TimingError
from fixedleak.timing.step_rule import StepDifference, compare_tables, worst_by_table


def difference(table_value, fixed, slew=0.1, load=0.001, table="cell_rise"):
    return StepDifference("A", "1", table, slew, load, 5.0, table_value, fixed)


def test_a_difference_just_inside_0_2_ps_passes_and_just_past_it_misses():
    assert difference(0.01019, 0.0100).passes
    assert not difference(0.01021, 0.0100).passes


def test_a_difference_just_inside_0_5_percent_passes_and_just_past_it_misses():
    assert difference(0.10049, 0.1000).passes
    assert not difference(0.10051, 0.1000).passes


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_of_a_table_is_its_largest_share_of_the_bound_in_either_order(reverse):
    # 0.15 ps off 10 ps is 0.75 of the 0.2 ps bound, and 0.4 ps off 100 ps is 0.8 of the 0.5 ps bound
    found = [difference(0.01015, 0.0100, slew=0.2), difference(0.1004, 0.1000, slew=0.4)]
    picked = worst_by_table(found[::-1] if reverse else found)["cell_rise"]
    assert picked.slew == 0.4
    assert picked.share == pytest.approx(0.8)


def record_of(values):
    tables = {table: {"1": [[values[table]]]} for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"cell": "fl_nand2_atop", "slews": [0.1], "loads": [0.001], "edge_slope": 10.0,
            "pins": {"A": {"tables": tables}}}


def test_each_table_is_compared_with_its_own_value_and_rise_is_not_fall():
    record = record_of({"cell_rise": 0.02, "rise_transition": 0.03, "cell_fall": 0.04, "fall_transition": 0.05})
    measured = {("A", "1"): {(0.1, 0.001): Measurement(0.02, 0.03, 0.04, 0.05, 0.001, 0.001)}}
    differences = compare_tables(record, measured)
    assert [item.table for item in differences] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert all(item.passes for item in differences)
    swapped = {("A", "1"): {(0.1, 0.001): Measurement(0.04, 0.05, 0.02, 0.03, 0.001, 0.001)}}
    assert not any(item.passes for item in compare_tables(record, swapped))


def test_a_grid_point_without_a_second_value_fails():
    record = record_of({"cell_rise": 0.02, "rise_transition": 0.03, "cell_fall": 0.04, "fall_transition": 0.05})
    with pytest.raises(TimingError, match="no value at slew 0.1 ns and load 1 fF"):
        compare_tables(record, {("A", "1"): {}})


def test_a_timing_record_without_the_edge_growth_fails(monkeypatch, kit, corner):
    from fixedleak.timing import step_rule

    monkeypatch.setattr(step_rule, "read_record", lambda folder, name: {"cell": name, "max_capacitance": 0.0357})
    with pytest.raises(TimingError, match="fl_o21ai_parfoot holds no edge growth"):
        step_rule.second_simulation(kit, corner)
