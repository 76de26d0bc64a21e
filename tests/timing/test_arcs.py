import os
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from fixedleak import study
from fixedleak.timing import arcs
from fixedleak.timing.arcs import (TABLES, Arc, CellTiming, Measurement, Miss, TimingError, arc_deck, bilinear,
                                   capacitance_search, cell_arcs, cell_record, grid_loads, maximum_step, read_arc_log,
                                   refinement, slowest, worst_errors)

from conftest import CASES

LOGS = CASES / "timing"
ARC = Arc("fl_nand2_atop", "A", "Y", (("B", True),), "negative_unate")
POINTS = [(0.01, 0.0005), (0.1, 0.005)]

# a table whose four corners all differ, on slews 0.1, 0.3, 0.7 and loads 0.001, 0.002, 0.006
SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.001, 0.002, 0.006]
VALUES = [[10.0, 14.0, 30.0], [12.0, 17.0, 36.0], [20.0, 26.0, 50.0]]


def test_bilinear_off_the_grid_in_both_axes_by_hand():
    # slew 0.2 is half way from 0.1 to 0.3, load 0.0015 half way from 0.001 to 0.002
    assert bilinear(SLEWS, LOADS, VALUES, 0.2, 0.0015) == pytest.approx((10 + 14 + 12 + 17) / 4)


def test_bilinear_in_the_last_interval_of_both_axes_by_hand():
    # slew 0.6 is three quarters from 0.3 to 0.7, load 0.005 three quarters from 0.002 to 0.006
    low = 17 + 0.75 * (36 - 17)
    high = 26 + 0.75 * (50 - 26)
    assert bilinear(SLEWS, LOADS, VALUES, 0.6, 0.005) == pytest.approx(low + 0.75 * (high - low))


def test_bilinear_on_a_grid_point_is_the_table_value():
    assert bilinear(SLEWS, LOADS, VALUES, 0.7, 0.006) == 50.0
    assert bilinear(SLEWS, LOADS, VALUES, 0.3, 0.001) == 12.0


def test_bilinear_refuses_a_point_outside_the_table():
    with pytest.raises(TimingError, match="outside the table"):
        bilinear(SLEWS, LOADS, VALUES, 0.8, 0.002)


@pytest.mark.parametrize("first, second, winner", [(1.0, 2.0, "10"), (2.0, 1.0, "01")])
def test_the_table_takes_the_slowest_side_state_in_either_order(first, second, winner):
    values, winners = slowest({"01": [[first, 5.0]], "10": [[second, 4.0]]})
    assert values == [[2.0, 5.0]]
    assert winners == [[winner, "01"]]


def test_o21ai_has_three_side_states_for_b1_and_one_for_each_a(entries):
    arcs = cell_arcs(entries["fl_o21ai_parfoot"])
    assert [(arc.pin, arc.label) for arc in arcs] == [("A1", "01"), ("A2", "01"), ("B1", "01"), ("B1", "10"),
                                                      ("B1", "11")]
    assert {arc.sense for arc in arcs} == {"negative_unate"}
    assert {arc.sense for arc in cell_arcs(entries["fl_buf"])} == {"positive_unate"}


def test_a_measured_log_reads_as_rise_and_fall_of_the_output():
    found = read_arc_log(LOGS / "measured.log", ARC, POINTS, 1.8)
    first = found[POINTS[0]]
    # a rising input makes the NAND's output fall, so the first edge is cell_fall
    assert (first.cell_fall, first.fall_transition) == (pytest.approx(0.02), pytest.approx(0.03))
    assert (first.cell_rise, first.rise_transition) == (pytest.approx(0.025), pytest.approx(0.035))
    assert first.rise_capacitance == pytest.approx(2e-15 / 1.8 * 1e12)
    assert first.fall_capacitance == pytest.approx(1.9e-15 / 1.8 * 1e12)


@pytest.mark.parametrize("name, words", [
    ("sentinel.log", "at slew 0.1 ns and load 5 fF: the second edge's delay was not measured"),
    ("missing.log", "no measurement of point 1 \\(slew 0.1 ns, load 5 fF\\)"),
    ("garbled.log", "point 1 has an unread value"),
    ("unsettled.log", "ends the second edge at 1.7 V, not within 1% of 1.8 V"),
    ("settle_past.log", "at slew 0.1 ns and load 5 fF: the output ends the second edge at 1.781 V, not within 1% of "
                        "1.8 V"),
    ("settle_past_low.log", "at slew 0.01 ns and load 0.5 fF: the output ends the first edge at 0.019 V, not within 1% "
                            "of 0 V"),
    ("charge_rising.log", r"at slew 0.1 ns and load 5 fF: the input took no charge \(-2.1e-15 C rising, 2e-15 C "
                          r"falling\)"),
    ("charge_falling.log", r"at slew 0.1 ns and load 5 fF: the input took no charge \(2.1e-15 C rising, -2e-15 C "
                           r"falling\)"),
    ("repeated.log", "the log holds point 1 twice or past the deck's 2"),
    ("absent.log", "cannot read the log"),
])
def test_a_bad_log_fails_the_arc_naming_cell_arc_side_and_point(name, words):
    with pytest.raises(TimingError, match=f"fl_nand2_atop A to Y with B=1.*{words}"):
        read_arc_log(LOGS / name, ARC, POINTS, 1.8)


def test_an_output_that_ends_each_edge_within_1_percent_of_its_rail_passes():
    # the first edge ends 0.017 V above 0 V and the second 0.017 V below 1.8 V
    found = read_arc_log(LOGS / "settle_within.log", ARC, POINTS, 1.8)
    assert found[POINTS[1]].cell_rise == pytest.approx(0.05)
    assert arcs.LEVEL_BOUND == 0.01


def test_a_point_past_the_deck_fails():
    with pytest.raises(TimingError, match="the log holds point 1 twice or past the deck's 1"):
        read_arc_log(LOGS / "measured.log", ARC, POINTS[:1], 1.8)


def tent(start, peak, end, height):
    # zero at start and end, height at peak, straight between
    def value(coordinate):
        if start < coordinate <= peak:
            return height * (coordinate - start) / (peak - start)
        if peak < coordinate < end:
            return height * (end - coordinate) / (end - peak)
        return 0.0
    return value


def drive(generator, value):
    try:
        points = next(generator)
        while True:
            points = generator.send({"A": {point: {table: value(*point) for table in TABLES} for point in points}})
    except StopIteration as stop:
        return stop.value


def slew_tents(slews):
    # a tent of 0.5 ns on 1 ns over each interval, peaking at its centre, so that each interval needs its centre
    tents = [tent(first, (first + second) / 2, second, 0.5) for first, second in zip(slews, slews[1:])]
    return lambda slew, load: 1.0 + sum(one(slew) for one in tents)


def test_a_table_that_needs_four_added_slews_passes():
    result = drive(refinement([1.0, 2.0, 3.0, 4.0, 5.0], [0.001, 0.002]), slew_tents([1.0, 2.0, 3.0, 4.0, 5.0]))
    assert result["misses"] == []
    assert result["added"]["slew"] == 4
    assert result["slews"] == [1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0]


def test_a_table_that_needs_a_fifth_added_slew_is_left_out():
    slews = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    result = drive(refinement(slews, [0.001, 0.002]), slew_tents(slews))
    assert result["added"]["slew"] == 4
    assert {miss.arc for miss in result["misses"]} == {"A"}
    assert result["misses"][0].point[0] == 5.5
    assert {miss.point[0] for miss in result["misses"]} == {5.3, 5.5, 5.7}


# A bend at 0.3 of the slew interval or 0.7 of the load interval, whose centre lies at 5/7 of its height. On 1 ns the
# bend passes the 5% bound from a height of 0.05/0.95 ns, about 0.0526 ns, while the centre stays at 0.73 of it.
@pytest.mark.parametrize("height, added", [(0.053, True), (0.0525, False)])
def test_a_bend_off_the_centre_of_a_slew_interval_joins_the_grid_where_it_misses(height, added):
    result = drive(refinement([1.0, 2.0], [0.001, 0.002]), lambda slew, load: 1.0 + tent(1.0, 1.3, 2.0, height)(slew))
    assert result["misses"] == []
    assert result["slews"] == ([1.0, 1.3, 2.0] if added else [1.0, 2.0])


@pytest.mark.parametrize("height, added", [(0.053, True), (0.0525, False)])
def test_a_bend_off_the_centre_of_a_load_interval_joins_the_grid_where_it_misses(height, added):
    result = drive(refinement([1.0, 2.0], [0.001, 0.002]),
                   lambda slew, load: 1.0 + tent(0.001, 0.0017, 0.002, height)(load))
    assert result["misses"] == []
    assert result["loads"] == ([0.001, 0.0017, 0.002] if added else [0.001, 0.002])


@pytest.mark.parametrize("near, far, added", [(0.1, 0.08, 1.3), (0.08, 0.1, 1.7)])
def test_with_one_slew_left_to_add_the_larger_of_two_bends_in_an_interval_joins_in_either_order(near, far, added):
    # straight from 1 ns at 1 and 2 ns to 1 + near at 1.3 ns and 1 + far at 1.7 ns
    def value(slew, load):
        if slew <= 1.3:
            return 1.0 + near * (slew - 1.0) / 0.3
        if slew <= 1.7:
            return 1.0 + near + (far - near) * (slew - 1.3) / 0.4
        return 1.0 + far * (2.0 - slew) / 0.3
    result = drive(refinement([1.0, 2.0], [0.001, 0.002], limit=1), value)
    assert result["slews"] == [1.0, added, 2.0]


def test_each_grid_cell_is_checked_at_its_centre_and_each_grid_line_at_0_3_and_0_7_of_every_interval():
    from fixedleak.timing.arcs import check_points

    points = check_points([0.1, 0.2, 1.2], [0.001, 0.011, 0.021])
    centres = {(0.15, 0.006), (0.15, 0.016), (0.7, 0.006), (0.7, 0.016)}
    slew_lines = {(slew, load) for slew in (0.1, 0.2, 1.2) for load in (0.004, 0.008, 0.014, 0.016, 0.018)}
    load_lines = {(slew, load) for slew in (0.13, 0.17, 0.5, 0.7, 0.9) for load in (0.001, 0.011, 0.021)}
    assert points == sorted(centres | slew_lines | load_lines)


# A bend of the slew at 0.3 of its interval, and the opposite bend of the load at its centre of 0.03 ns on 1 ns. On
# the grid loads the slew's bend shows whole and passes the 5% bound from a height of about 0.0526 ns, while the
# load's bend holds every point at 0.3, 0.5 and 0.7 inside the cell within 0.68 of the bound.
@pytest.mark.parametrize("height, added", [(0.053, True), (0.0525, False)])
def test_a_bend_on_a_grid_line_that_the_other_axis_hides_inside_the_cell_joins_the_grid(height, added):
    slew_bend = tent(1.0, 1.3, 2.0, height)
    load_bend = tent(0.001, 0.0015, 0.002, 0.03)
    result = drive(refinement([1.0, 2.0], [0.001, 0.002]), lambda slew, load: 1.0 + slew_bend(slew) - load_bend(load))
    assert result["misses"] == []
    assert result["slews"] == ([1.0, 1.3, 2.0] if added else [1.0, 2.0])
    assert result["loads"] == [0.001, 0.002]


def bends(slew_height, load_height):
    # bends of the slew at 1.3 ns and of the load at 1.3 fF, on 1 ns, that add inside the cell
    slew_bend = tent(1.0, 1.3, 2.0, slew_height)
    load_bend = tent(0.001, 0.0013, 0.002, load_height)
    return lambda slew, load: 1.0 + slew_bend(slew) + load_bend(load)


def simulated_grid(value, slews, loads):
    from fixedleak.timing.arcs import check_points

    points = [(slew, load) for slew in slews for load in loads] + check_points(slews, loads)
    return {"A": {point: {table: value(*point) for table in TABLES} for point in points}}


# Each line shows one bend, 0.0215 ns or 0.0205 ns, and the sum at (0.3, 0.3) of the cell is 0.043 ns or 0.041 ns,
# 0.82 or 0.79 of the bound of 5% of 1.043 or 1.041 ns. The other three points inside estimate less.
@pytest.mark.parametrize("height, estimated", [(0.0215, {(1.3, 0.0013)}), (0.0205, set())])
def test_a_point_inside_a_cell_is_simulated_where_the_sum_of_its_lines_passes_0_8_of_the_bound(height, estimated):
    from fixedleak.timing.arcs import ESTIMATE_SHARE, estimated_points

    values = simulated_grid(bends(height, height), [1.0, 2.0], [0.001, 0.002])
    assert estimated_points(values, [1.0, 2.0], [0.001, 0.002]) == estimated
    assert ESTIMATE_SHARE == 0.8


def test_the_estimate_takes_each_line_straight_across_the_cell():
    from fixedleak.timing.arcs import estimated_points

    # only the slew line at 2 ns bends, by 0.06 ns at 1.3 fF, so the estimate at 0.7 of the slew is 0.042 ns and at
    # 0.3 of it 0.018 ns, against bounds near 0.052 and 0.051 ns
    load_bend = tent(0.001, 0.0013, 0.002, 0.06)

    def value(slew, load):
        return 1.0 + load_bend(load) * (slew == 2.0)
    values = simulated_grid(value, [1.0, 2.0], [0.001, 0.002])
    assert estimated_points(values, [1.0, 2.0], [0.001, 0.002]) == {(1.7, 0.0013)}


def test_an_estimate_without_its_line_point_fails():
    from fixedleak.timing.arcs import estimated_points

    values = simulated_grid(bends(0.01, 0.01), [1.0, 2.0], [0.001, 0.002])
    del values["A"][1.3, 0.001]
    with pytest.raises(TimingError, match="no simulated value at 1.3 ns and 1 fF"):
        estimated_points(values, [1.0, 2.0], [0.001, 0.002])


# On 1 ns the sum of two bends of 0.0265 ns passes the 5% bound at (0.3, 0.3) of the cell and one of 0.026 ns does
# not, while every line and the centre stay within it.
@pytest.mark.parametrize("height, added", [(0.0265, True), (0.026, False)])
def test_two_bends_that_add_inside_a_cell_join_the_grid_where_their_sum_misses(height, added):
    result = drive(refinement([1.0, 2.0], [0.001, 0.002]), bends(height, height))
    assert result["misses"] == []
    assert (1.3, 0.0013) in result["values"]["A"]
    assert (result["slews"], result["loads"]) == (([1.0, 1.3, 2.0], [0.001, 0.0013, 0.002]) if added
                                                  else ([1.0, 2.0], [0.001, 0.002]))


def search(curve):
    generator = capacitance_search()
    try:
        asked = next(generator)
        while True:
            asked = generator.send({load: curve(load) for load, _ in asked})
    except StopIteration as stop:
        return stop.value


@pytest.mark.parametrize("crossing, found", [(0.07003, 0.07), (0.06997, 0.0699)])
def test_max_capacitance_is_the_last_0_1_ff_step_within_1_5_ns(crossing, found):
    # the made-up output slew rises by 20 ns per pF and reaches 1.5 ns at the crossing
    assert search(lambda load: 1.5 + 20 * (load - crossing)) == pytest.approx(found, abs=1e-12)


def test_an_output_that_never_slows_fails_the_search():
    with pytest.raises(TimingError, match="does not grow"):
        search(lambda load: 0.2)


# a cell whose faster output edge grows by 10 ps per fF, on a grid from 0.01 to 1.5 ns and 0.5 to 100 fF
@pytest.mark.parametrize("slew, load, step", [(0.01, 0.0005, 1.0), (0.01, 0.1, 5.0), (1.5, 0.0005, 2.1), (1.5, 0.1, 5.0)])
def test_the_step_at_the_four_corners_of_a_grid(slew, load, step):
    assert maximum_step(slew, load, 10.0) == step


# the clamps lie at expected edges of 14.29 and 71.43 ps, loads of 1.4286 and 7.1429 fF
@pytest.mark.parametrize("load, step", [(0.00142, 1.0), (0.00144, 1.008), (0.00714, 4.998), (0.00715, 5.0)])
def test_the_step_is_0_07_of_the_expected_edge_just_inside_and_past_each_clamp(load, step):
    assert maximum_step(0.01, load, 10.0) == step


def test_before_the_edge_is_measured_the_step_follows_the_input_slew_alone():
    assert maximum_step(1.5, 0.1) == 2.1
    assert maximum_step(0.4, 0.1) == 1.0


@pytest.mark.parametrize("slew, load, slope", [(0.0, 0.001, 10.0), (0.1, -0.001, 10.0), (0.1, 0.001, 0.0),
                                               (0.1, 0.001, float("nan"))])
def test_a_point_or_edge_without_size_gives_no_step(slew, load, slope):
    with pytest.raises(TimingError, match="no maximum step"):
        maximum_step(slew, load, slope)


def test_the_deck_carries_each_point_its_own_step(kit, corner, nand2):
    deck = arc_deck(nand2["fl_nand2_atop"], ARC, kit, corner, POINTS, [1.0, 1.0], [1.0, 3.5])
    assert "compose steps values 1 3.5 0" in deck
    assert "tran 1e-12 $&finish 0 $&step" in deck
    with pytest.raises(TimingError, match="2 points with 2 settling times and 1 steps"):
        arc_deck(nand2["fl_nand2_atop"], ARC, kit, corner, POINTS, [1.0, 1.0], [1.0])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_step_follows_the_slowest_growth_of_the_faster_edge_in_either_order(reverse):
    cell = CellTiming.__new__(CellTiming)
    cell.entry = SimpleNamespace(name="fl_nand2_atop")
    low, high = (1.5, 0.005), (1.5, 0.02)
    # A's fall grows by 8 ns per pF, B's rise by 6, and every other edge faster
    found = {"A": {low: Measurement(0.1, 0.3, 0.1, 0.2, 0.001, 0.001), high: Measurement(0.2, 0.5, 0.2, 0.32, 0.001, 0.001)},
             "B": {low: Measurement(0.1, 0.25, 0.1, 0.2, 0.001, 0.001), high: Measurement(0.2, 0.34, 0.2, 0.5, 0.001, 0.001)}}
    if reverse:
        found = dict(reversed(found.items()))
    assert cell.fastest_growth(found, (0.005, 0.02)) == pytest.approx(6.0)


def test_an_output_edge_that_does_not_grow_gives_no_step():
    cell = CellTiming.__new__(CellTiming)
    cell.entry = SimpleNamespace(name="fl_nand2_atop")
    low, high = (1.5, 0.005), (1.5, 0.02)
    found = {"A": {low: Measurement(0.1, 0.3, 0.1, 0.2, 0.001, 0.001), high: Measurement(0.2, 0.5, 0.2, 0.2, 0.001, 0.001)}}
    with pytest.raises(TimingError, match="does not grow from 5 to 20 fF"):
        cell.fastest_growth(found, (0.005, 0.02))


def test_the_grid_loads_run_geometric_from_0_5_ff_to_max_capacitance():
    loads = grid_loads(0.032)
    assert loads[0] == 0.0005 and loads[-1] == 0.032 and len(loads) == 7
    assert loads[3] == pytest.approx(0.004, rel=1e-5)
    with pytest.raises(TimingError, match="not above the first load"):
        grid_loads(0.0005)


@pytest.fixture
def nand2(kit, entries):
    _, netlists = study.load_cells(kit, ["fl_inv", "fl_nand2_atop"])
    return netlists


def project_point(tmp_path, kit, corner, nand2, point):
    folder = tmp_path / "arc"
    folder.mkdir()
    (folder / "deck.sp").write_text(arc_deck(nand2["fl_nand2_atop"], ARC, kit, corner, [point], [1.0], [1.0]))
    log = folder / "ngspice.log"
    log.write_text(subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout)
    return read_arc_log(log, ARC, [point], corner.voltage)[point]


def hand_measurements(folder, kit, voltage, lines):
    half, low, high = (f"{share * voltage:g}" for share in (0.5, 0.2, 0.8))
    deck = lines + [".tran 1p 5n 0 1p",
                    f".meas tran fall_delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
                    f".meas tran fall_slew trig v(y) val={high} fall=1 targ v(y) val={low} fall=1",
                    f".meas tran rise_delay trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
                    f".meas tran rise_slew trig v(y) val={low} rise=1 targ v(y) val={high} rise=1", ".end"]
    folder.mkdir()
    for source, name in kit.run_files():
        shutil.copyfile(source, folder / name)
    (folder / "hand.sp").write_text("\n".join(deck))
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **dict(kit.environment))).stdout
    return {name: float(value) * 1e9 for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE)
            if name in ("fall_delay", "fall_slew", "rise_delay", "rise_slew")}


def assert_agrees_with_hand(measured, found):
    assert measured.cell_fall == pytest.approx(found["fall_delay"], rel=0.01)
    assert measured.fall_transition == pytest.approx(found["fall_slew"], rel=0.01)
    assert measured.cell_rise == pytest.approx(found["rise_delay"], rel=0.01)
    assert measured.rise_transition == pytest.approx(found["rise_slew"], rel=0.01)
    # rise and fall lie far enough apart that a swap of the two would show
    assert found["fall_delay"] != pytest.approx(found["rise_delay"], rel=0.05)
    assert found["fall_slew"] != pytest.approx(found["rise_slew"], rel=0.05)


def settled_point(tmp_path, kit, corner, nand2, settle):
    # pin A of fl_nand2_atop into 30 fF rises with a 0.59 ns slew, whose last 1% takes about 3 ns
    point = (0.01, 0.03)
    folder = tmp_path / f"settle_{settle:g}"
    folder.mkdir()
    (folder / "deck.sp").write_text(arc_deck(nand2["fl_nand2_atop"], ARC, kit, corner, [point], [settle], [1.0]))
    log = folder / "ngspice.log"
    log.write_text(subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout)
    return log, point


def test_a_point_that_settles_at_its_last_allowed_doubling_reads_as_a_long_window_does(tmp_path, kit, corner, nand2):
    log, point = settled_point(tmp_path, kit, corner, nand2, 0.4)
    assert re.findall(r"^lengthen 0 (\S+)", log.read_text(), re.MULTILINE) == ["8E-10", "1.6E-09", "3.2E-09"]
    assert arcs.LENGTHEN_LIMIT == 3
    measured = read_arc_log(log, ARC, [point], corner.voltage)[point]
    log, _ = settled_point(tmp_path, kit, corner, nand2, 4.0)
    assert "lengthen" not in log.read_text()
    reference = read_arc_log(log, ARC, [point], corner.voltage)[point]
    for table in TABLES:
        assert getattr(measured, table) == pytest.approx(getattr(reference, table), rel=1e-6)


def test_a_point_that_needs_one_doubling_past_the_limit_fails_naming_its_level(tmp_path, kit, corner, nand2):
    log, point = settled_point(tmp_path, kit, corner, nand2, 0.2)
    assert len(re.findall(r"^lengthen 0 ", log.read_text(), re.MULTILINE)) == arcs.LENGTHEN_LIMIT
    with pytest.raises(TimingError, match="30 fF: the output ends the second edge at 1.781 V, not within 1% of 1.8 V"):
        read_arc_log(log, ARC, [point], corner.voltage)


def test_a_stack_rises_as_from_its_operating_point_whatever_the_settling_time(tmp_path, kit):
    # fl_nor3_sized C at ss_100C_1v60: after a rising edge 0.5 ns earlier its PMOS stack rose in 80.65 ps, and from
    # the operating point in 89.90 ps
    further = kit.corner("ss_100C_1v60")
    entries, netlists = study.load_cells(kit, ["fl_nor3_sized"])
    arc = next(arc for arc in cell_arcs(entries["fl_nor3_sized"]) if arc.pin == "C")
    point = (0.0380918, 0.00086971)
    rises = []
    for settle in (0.5, 5.0):
        folder = tmp_path / f"settle_{settle:g}"
        folder.mkdir()
        (folder / "deck.sp").write_text(arc_deck(netlists["fl_nor3_sized"], arc, kit, further, [point], [settle], [1.0]))
        log = folder / "ngspice.log"
        log.write_text(subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout)
        rises.append(read_arc_log(log, arc, [point], further.voltage)[point].cell_rise)
    assert rises[0] == pytest.approx(rises[1], rel=1e-6)
    assert rises[0] == pytest.approx(0.08990, abs=0.00001)


def test_one_arc_point_against_a_hand_written_deck(tmp_path, kit, corner, nand2):
    from fixedleak.decks import subcircuit_lines

    measured = project_point(tmp_path, kit, corner, nand2, (0.1, 0.005))
    # the input ramps over its whole swing in 0.1 ns / 0.6, up at 1 ns and down at 3 ns
    lines = ["* fl_nand2_atop A rising and falling into 5 fF with B high", kit.model_lines(corner), ".temp 25",
             ".option gmin=1e-18", *subcircuit_lines(nand2["fl_nand2_atop"]),
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
             "va A 0 pwl(0 0 1n 0 1.16667n 1.8 3n 1.8 3.16667n 0)", "vb B 0 1.8",
             "xcell A B VGND VNB VPB VPWR Y fl_nand2_atop", "cy Y 0 5f"]
    assert_agrees_with_hand(measured, hand_measurements(tmp_path / "hand", kit, 1.8, lines))


def test_one_ihp_arc_point_against_a_hand_written_deck(tmp_path, ihp_kit, ihp_corner):
    from fixedleak.jobs import Job, run_job

    _, netlists = study.load_cells(ihp_kit, ["fl_nand2_atop"])
    cell = netlists["fl_nand2_atop"]
    point = (0.1, 0.005)
    job = Job("arc", tmp_path / "arc", arc_deck(cell, ARC, ihp_kit, ihp_corner, [point], [1.0], [1.0]), ihp_kit)
    run_job(job)
    measured = read_arc_log(job.log, ARC, [point], ihp_corner.voltage)[point]
    # the kit's own .lib section and the committed cell file, with the input ramping over 1.2 V in 0.1 ns / 0.6
    lines = ["* IHP fl_nand2_atop A rising and falling into 5 fF with B high",
             ihp_kit.library_line(ihp_corner), f".include {cell.path}", ".temp 25", ".option gmin=1e-18",
             "vdd VDD 0 1.2", "vss VSS 0 0",
             "va A 0 pwl(0 0 1n 0 1.16667n 1.2 3n 1.2 3.16667n 0)", "vb B 0 1.2",
             "xcell A B VDD VSS Y fl_nand2_atop", "cy Y 0 5f"]
    assert_agrees_with_hand(measured, hand_measurements(tmp_path / "hand", ihp_kit, 1.2, lines))


def test_pin_capacitance_against_the_charge_an_inverter_delivers(tmp_path, kit, corner, nand2):
    from fixedleak.decks import instance_line, subcircuit_lines

    measured = project_point(tmp_path, kit, corner, nand2, (0.01, 0.0005))
    rails = {net: net for net in ("VGND", "VNB", "VPB", "VPWR")}
    lines = ["* fl_inv drives pin A of fl_nand2_atop through a 0 V probe", kit.model_lines(corner), ".temp 25",
             *subcircuit_lines(nand2["fl_inv"]), *subcircuit_lines(nand2["fl_nand2_atop"]),
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0", "vb B 0 1.8",
             "vin IN 0 pwl(0 1.8 1n 1.8 1.05n 0 4n 0 4.05n 1.8)",
             instance_line("driver", nand2["fl_inv"], dict(rails, A="IN", Y="DRIVE")),
             "vprobe DRIVE A 0",
             instance_line("cell", nand2["fl_nand2_atop"], dict(rails, A="A", B="B", Y="Y")), "cy Y 0 0.5f",
             ".tran 1p 7n 0 1p",
             ".meas tran rising integ i(vprobe) from=0.9n to=3.9n",
             ".meas tran falling integ i(vprobe) from=3.9n to=6.9n", ".end"]
    folder = tmp_path / "driver"
    folder.mkdir()
    (folder / "driver.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "driver.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(rising|falling)\s*=\s*(\S+)", output, re.MULTILINE))
    # the probe's current flows from the driver into the pin while the pin rises
    assert float(found["rising"]) / 1.8 * 1e12 == pytest.approx(measured.rise_capacitance, rel=0.03)
    assert -float(found["falling"]) / 1.8 * 1e12 == pytest.approx(measured.fall_capacitance, rel=0.03)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_check_point_is_the_largest_share_of_the_bound_in_either_order(reverse):
    from fixedleak.timing.arcs import Miss, worst_errors

    # 40 ps off 1 ns is 0.8 of its 5% bound, and 1.5 ps off 10 ps, though 15%, is 0.75 of its 2 ps bound
    found = [Miss("A", "cell_rise", (0.2, 0.001), 1.04, 1.0), Miss("A", "cell_rise", (0.4, 0.001), 0.0115, 0.010)]
    picked = worst_errors(found[::-1] if reverse else found)["A", "cell_rise"]
    assert picked.point == (0.2, 0.001)
    assert picked.share == pytest.approx(0.8)


@pytest.mark.parametrize("first, second", [(0.9, 1.2), (1.2, 0.9)])
def test_the_search_follows_the_slowest_edge_of_the_slowest_arc_in_either_order(first, second):
    from fixedleak.timing.arcs import CellTiming, Measurement

    cell = CellTiming.__new__(CellTiming)
    point = (1.5, 0.01)
    found = {"arc_one": {point: Measurement(0.1, first, 0.1, 0.5, 0.001, 0.001)},
             "arc_two": {point: Measurement(0.1, 0.4, 0.1, second, 0.001, 0.001)}}
    assert cell.worst_slews(found) == {0.01: 1.2}


def test_an_arc_left_out_stands_as_a_miss_with_its_worst_error():
    worst = {"table": "cell_fall", "slew": 1.07537, "load": 0.000723907, "table_value": 0.0422, "simulated": 0.0384,
             "error": 0.0038, "relative": 0.0988, "share": 1.9}
    records = {"fl_nor3": {"pins": {"A": {"left_out": True, "worst_miss": worst},
                                    "B": {"left_out": False, "worst_miss": None}}}}
    misses, judged = study.timing_misses(records)
    assert judged == {"timing:fl_nor3:A", "timing:fl_nor3:B"}
    assert list(misses) == ["timing:fl_nor3:A"]
    assert "cell_fall between the grid points misses 5% or 2 ps by 9.9% (3.80 ps)" in misses["timing:fl_nor3:A"]


B1_01 = Arc("fl_o21ai_parfoot", "B1", "Y", (("A1", False), ("A2", True)), "negative_unate")
B1_10 = Arc("fl_o21ai_parfoot", "B1", "Y", (("A1", True), ("A2", False)), "negative_unate")


def in_order(items, reverse):
    return dict(reversed(items.items())) if reverse else items


@pytest.mark.parametrize("reverse", [False, True])
def test_each_table_at_a_point_takes_its_slowest_side_state_in_either_order(reverse):
    # 01 is the slower on rise and 10 on fall; the second point lacks a measurement of 10, so it is left out
    point, other = (0.1, 0.005), (0.3, 0.005)
    found = {B1_01: {point: Measurement(0.05, 0.04, 0.03, 0.02, 0.001, 0.001),
                     other: Measurement(0.07, 0.06, 0.05, 0.04, 0.001, 0.001)},
             B1_10: {point: Measurement(0.045, 0.035, 0.032, 0.025, 0.001, 0.001)}}
    cell = CellTiming.__new__(CellTiming)
    assert cell.slowest_points(in_order(found, reverse)) == {"B1": {point: {
        "cell_rise": 0.05, "rise_transition": 0.04, "cell_fall": 0.032, "fall_transition": 0.025}}}


def record_cell(capacitances, reverse):
    slews, loads = [0.01, 0.1], [0.0005, 0.005]
    first = (slews[0], loads[0])
    cell = CellTiming.__new__(CellTiming)
    cell.entry = SimpleNamespace(name="fl_o21ai_parfoot", inputs=("B1",))
    cell.max_capacitance = 0.005
    cell.edge_slope = 10.0
    cell.arcs = [B1_10, B1_01] if reverse else [B1_01, B1_10]
    # points other than the first carry 5 fF, which the pin capacitance must not take
    cell.measurements = {arc: {(slew, load): Measurement(0.05, 0.04, 0.03, 0.02,
                                                         *(capacitances[arc] if (slew, load) == first else
                                                           (0.005, 0.005)))
                               for slew in slews for load in loads} for arc in cell.arcs}
    errors = [Miss("B1", table, (0.055, 0.00275), 0.0101, 0.01) for table in TABLES]
    return cell, {"slews": slews, "loads": loads, "added": {"slew": 0, "load": 0}, "misses": [], "before": errors,
                  "after": errors}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_pin_capacitance_is_the_largest_over_side_states_at_the_first_point_in_either_order(reverse):
    # 01 takes the more charge rising and 10 the more falling
    cell, refined = record_cell({B1_01: (0.0012, 0.0010), B1_10: (0.0011, 0.0013)}, reverse)
    pin = cell_record(cell, refined)["pins"]["B1"]
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0012, 0.0013)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_miss_of_a_pin_is_its_largest_share_of_the_bound_in_either_order(reverse):
    # 3 ps and 4 ps off 10 ps are 1.5 and 2 times the 2 ps bound
    misses = [Miss("B1", "cell_rise", (0.055, 0.00275), 0.013, 0.01),
              Miss("B1", "cell_fall", (0.01, 0.00275), 0.014, 0.01)]
    cell, refined = record_cell({B1_01: (0.001, 0.001), B1_10: (0.001, 0.001)}, False)
    refined["misses"] = misses[::-1] if reverse else misses
    pin = cell_record(cell, refined)["pins"]["B1"]
    assert pin["left_out"] is True
    assert (pin["worst_miss"]["table"], pin["worst_miss"]["share"]) == ("cell_fall", pytest.approx(2.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_check_point_of_each_table_is_kept_apart_and_a_tie_goes_to_the_later_point_in_either_order(reverse):
    found = [Miss("A", "cell_rise", (0.2, 0.001), 0.0115, 0.01), Miss("A", "cell_rise", (0.4, 0.001), 0.0115, 0.01),
             Miss("A", "cell_fall", (0.2, 0.001), 0.0101, 0.01), Miss("B", "cell_rise", (0.2, 0.001), 0.02, 0.01)]
    worst = worst_errors(found[::-1] if reverse else found)
    assert {key: miss.point for key, miss in worst.items()} == {
        ("A", "cell_rise"): (0.4, 0.001), ("A", "cell_fall"): (0.2, 0.001), ("B", "cell_rise"): (0.2, 0.001)}
