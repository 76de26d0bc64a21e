import numpy as np
import pytest

from conftest import CASES, ROOT
from fixedleak.timing import sizing
from fixedleak.cells import load_netlist, read_library, side_states
from fixedleak.jobs import Job, run_job
from fixedleak.kits import get_kit
from fixedleak.timing.sizing import Delays, SizingError, agrees, read_delays, search

LOGS = CASES / "sizing"
GRID = get_kit("sky130").width_grid


def pair_at(mismatch, rise_first):
    # two delays whose difference is the given share of their mean
    mean = 60e-12
    high, low = mean * (1 + mismatch / 2), mean * (1 - mismatch / 2)
    return Delays(high, low) if rise_first else Delays(low, high)


@pytest.mark.parametrize("rise_first", [True, False])
@pytest.mark.parametrize("mismatch, passes", [(0.0199, True), (0.0201, False)])
def test_rise_and_fall_agree_within_two_percent_of_their_mean(mismatch, passes, rise_first):
    delays = pair_at(mismatch, rise_first)
    assert delays.mismatch == pytest.approx(mismatch, rel=1e-9, abs=0)
    assert agrees(delays) == passes


def linear_inverter(crossing):
    # rise falls and fall grows with the PMOS width, equal at the crossing
    def measure(width):
        return Delays(60e-12 - 10e-12 * (width - crossing), 60e-12 + 10e-12 * (width - crossing))
    return measure


def series_stack(crossing):
    # a wider series NMOS slows the rise and speeds the fall, the opposite sense to the inverter's PMOS
    def measure(width):
        return Delays(80e-12 + 10e-12 * (width - crossing), 80e-12 - 10e-12 * (width - crossing))
    return measure


def test_search_keeps_the_grid_point_nearest_equal_delays():
    width, delays, steps = search(linear_inverter(1.187), 0.42, 2.10, grid=GRID)
    assert width == pytest.approx(1.19)
    assert agrees(delays)
    assert len(steps) <= sizing.STEP_LIMIT
    width, _, _ = search(linear_inverter(1.183), 0.42, 2.10, grid=GRID)
    assert width == pytest.approx(1.18)


def test_search_finds_a_crossing_where_rise_grows_with_the_width():
    width, delays, steps = search(series_stack(0.797), 0.42, 2.10, grid=GRID)
    assert width == pytest.approx(0.80)
    assert agrees(delays)
    assert len(steps) <= sizing.STEP_LIMIT


def test_the_widest_bracket_of_the_sized_nor3_closes_within_the_step_limit():
    width, _, steps = search(series_stack(5.123), 1.18, 5.90, grid=GRID)
    assert width == pytest.approx(5.12)
    assert len(steps) <= sizing.STEP_LIMIT


def test_an_ihp_search_keeps_the_nearest_point_of_its_finer_grid():
    grid = get_kit("ihp-sg13g2").width_grid
    width, delays, steps = search(linear_inverter(0.4612), 0.15, 0.75, grid=grid)
    assert width == pytest.approx(0.46)
    assert agrees(delays)
    assert len(steps) <= sizing.STEP_LIMIT
    width, _, _ = search(linear_inverter(0.4638), 0.15, 0.75, grid=grid)
    assert width == pytest.approx(0.465)


def test_the_widest_ihp_bracket_closes_within_the_step_limit():
    width, _, steps = search(series_stack(2.2963), 0.46, 2.30, grid=get_kit("ihp-sg13g2").width_grid)
    assert width == pytest.approx(2.295)
    assert len(steps) <= sizing.STEP_LIMIT


def test_a_search_folder_names_its_width_to_the_grid_of_its_kit():
    assert [sizing.search_prefix(width, GRID) for width in (0.8, 1.18)] == ["search_0.80", "search_1.18"]
    grid = get_kit("ihp-sg13g2").width_grid
    assert [sizing.search_prefix(width, grid) for width in (0.46, 0.585)] == ["search_0.460", "search_0.585"]


@pytest.mark.parametrize("measure", [linear_inverter(0.30), linear_inverter(2.50), series_stack(0.30)],
                         ids=["below", "above", "rising below"])
def test_a_bracket_without_a_crossing_fails_naming_both_delays_at_both_ends(measure):
    with pytest.raises(SizingError, match=r"fl_x: the bracket 0.42 to 2.1 µm holds no crossing of the rise and fall "
                                          r"delays, with rise \d+\.\d+ ps and fall \d+\.\d+ ps at 0.42 µm and "
                                          r"rise \d+\.\d+ ps and fall \d+\.\d+ ps at 2.1 µm"):
        search(measure, 0.42, 2.10, what="fl_x", grid=GRID)


def jump(mismatch):
    # rise and fall trade places between 1.19 and 1.20 µm, at the given share of their mean on both sides
    def measure(width):
        return pair_at(mismatch, rise_first=width < 1.195)
    return measure


@pytest.mark.parametrize("mismatch, passes", [(0.0199, True), (0.0201, False)])
def test_a_crossing_passes_only_with_a_grid_point_inside_2_percent(mismatch, passes):
    if passes:
        width, delays, _ = search(jump(mismatch), 0.42, 2.10, grid=GRID)
        assert width == pytest.approx(1.19) and delays.mismatch == pytest.approx(mismatch, rel=1e-9, abs=0)
    else:
        with pytest.raises(SizingError, match=r"no width on the 0.01 µm grid brings rise and fall within 2% of their "
                                              r"mean; the two widths beside the crossing give rise 60.603 ps and fall "
                                              r"59.397 ps at 1.19 µm \(2.01%\) and rise 59.397 ps and fall 60.603 ps "
                                              r"at 1.2 µm \(2.01%\)"):
            search(jump(mismatch), 0.42, 2.10, grid=GRID)


def test_the_search_stops_at_its_simulation_count():
    with pytest.raises(SizingError, match="used its 3 simulations"):
        search(linear_inverter(1.187), 0.42, 2.10, step_limit=3, grid=GRID)


def test_the_delay_line_of_the_log_is_read():
    assert read_delays(LOGS / "measured.log", "case") == Delays(6.541e-11, 6.536e-11)


@pytest.mark.parametrize("log, message", [
    ("sentinel.log", "the output fall was not measured"),
    ("garbled.log", "cannot read the delay line"),
    ("missing.log", "the log holds 0 delay lines"),
    ("absent.log", "cannot read the log"),
])
def test_a_delay_that_was_not_measured_fails(log, message):
    with pytest.raises(SizingError, match=message):
        read_delays(LOGS / log, "case")


def test_a_waveform_crossing_is_interpolated_between_points():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert sizing.crossing(times, values, 0.9, True, 0.0) == pytest.approx(1.5e-9)
    with pytest.raises(SizingError, match="no falling crossing"):
        sizing.crossing(times, values, 0.9, False, 0.0)


def test_meas_delays_match_the_crossings_of_the_written_waveform(kit, corner, tmp_path):
    # at beta 1 the rise is far slower than the fall, so swapped edges could not pass
    inverter = sizing.reference_inverter(kit, 0.42, 0.42)
    deck = sizing.delay_deck(kit, corner, inverter, sizing.inverter_function(), "A", {}, inverter)
    job = Job("beta_one", tmp_path / "beta_one", deck)
    run_job(job)
    measured = read_delays(job.log, job.name)
    crossed = sizing.waveform_delays(job.raw, "A", "Y", corner.voltage)
    assert measured.rise == pytest.approx(crossed.rise, rel=0, abs=0.05e-12)
    assert measured.fall == pytest.approx(crossed.fall, rel=0, abs=0.05e-12)
    assert measured.rise > 1.5 * measured.fall


def committed_widths(netlists):
    return {name: {device.polarity: device.width for device in netlists[name].transistors}
            for name in (sizing.REFERENCE_CELL,) + tuple(sizing.SIZED_CELLS)}


def results_from(widths):
    return {name: sizing.SearchResult(name, polarity, widths[name][polarity],
                                      widths[name][sizing.other_type(polarity)], Delays(1.0, 1.0), ())
            for name, polarity in [(sizing.REFERENCE_CELL, "pmos")] + list(sizing.SIZED_CELLS.items())}


KITS = [("sky130", "tt_025C_1v80"), ("ihp-sg13g2", "tt_025C_1v20")]


def kit_cells(kit, names=None):
    entries = read_library(ROOT / "cells" / kit.name / "cells.toml")
    return entries, {name: load_netlist(entries[name], kit, ROOT / "cells" / kit.name) for name in names or entries}


@pytest.mark.parametrize("kit_name", [kit_name for kit_name, _ in KITS])
def test_committed_netlists_hold_the_searched_widths_and_nothing_else(kit_name):
    kit = get_kit(kit_name)
    step = kit.width_grid
    _, netlists = kit_cells(kit)
    widths = committed_widths(netlists)
    assert sizing.netlist_problems(kit, netlists, sizing.searched_widths(results_from(widths))) == []
    inverter = dict(widths, fl_inv={"nmos": kit.minimum_width, "pmos": widths["fl_inv"]["pmos"] + step})
    problems = sizing.netlist_problems(kit, netlists, sizing.searched_widths(results_from(inverter)))
    assert {problem.split(":")[0] for problem in problems} == {"fl_inv", "fl_buf"}
    for name, polarity in sizing.SIZED_CELLS.items():
        moved = dict(widths, **{name: dict(widths[name], **{polarity: widths[name][polarity] + step})})
        problems = sizing.netlist_problems(kit, netlists, sizing.searched_widths(results_from(moved)))
        assert {problem.split(":")[0] for problem in problems} == {name}
        assert f"the sizing gives W {widths[name][polarity] + step:g}" in problems[0]


@pytest.fixture(scope="module", params=KITS, ids=[kit_name for kit_name, _ in KITS])
def committed(request, tmp_path_factory):
    kit_name, corner_name = request.param
    kit = get_kit(kit_name)
    entries, netlists = kit_cells(kit, (sizing.REFERENCE_CELL,) + tuple(sizing.SIZED_CELLS))
    return kit, kit.corner(corner_name), entries, netlists, tmp_path_factory.mktemp(f"sizing_{kit_name}")


def assert_search_ends_at(measure, width, grid):
    # the bisection ends between two neighbours whose delays cross, and keeps the one nearer equal delays
    below, here, above = (measure(round(width + step, 6)) for step in (-grid, 0.0, grid))
    sign = [(delays.rise > delays.fall) - (delays.rise < delays.fall) for delays in (below, here, above)]
    neighbours = [other for other, other_sign in ((below, sign[0]), (above, sign[2])) if other_sign != sign[1]]
    assert neighbours, f"no crossing beside W {width:g} µm"
    assert agrees(here)
    assert all(here.mismatch <= other.mismatch for other in neighbours)


def test_the_committed_reference_inverter_holds_the_width_that_the_search_ends_at(committed):
    kit, corner, _, netlists, folder = committed
    width = next(device.width for device in netlists["fl_inv"].transistors if device.polarity == "pmos")
    assert_search_ends_at(sizing.inverter_measure(kit, corner, folder), width, kit.width_grid)


@pytest.mark.parametrize("name", list(sizing.SIZED_CELLS))
def test_the_committed_sized_cell_holds_the_series_width_that_the_search_ends_at(committed, name):
    kit, corner, entries, netlists, folder = committed
    inverter = netlists[sizing.REFERENCE_CELL]
    polarity = sizing.SIZED_CELLS[name]
    width = next(device.width for device in netlists[name].transistors if device.polarity == polarity)
    parallel = {device.width for device in netlists[name].transistors if device.polarity != polarity}
    assert parallel == {device.width for device in inverter.transistors if device.polarity != polarity}
    assert_search_ends_at(sizing.cell_measure(kit, corner, entries[name], netlists[name], inverter, folder), width,
                          kit.width_grid)


def test_each_input_switches_in_every_side_state_that_lets_it_move_the_output(entries):
    assert side_states(entries["fl_o21ai_parfoot"], "B1") == [
        {"A1": False, "A2": True}, {"A1": True, "A2": False}, {"A1": True, "A2": True}]
    assert side_states(entries["fl_o21ai_parfoot"], "A1") == [{"A2": False, "B1": True}]
    assert side_states(entries["fl_nor3"], "C") == [{"A": False, "B": False}]
    assert side_states(entries["fl_inv"], "A") == [{}]


def test_an_input_that_cannot_move_the_output_is_refused(kit, corner, entries):
    netlist = load_netlist(entries["fl_nand3"], kit, ROOT / "cells" / "sky130")
    inverter = sizing.reference_inverter(kit, 0.42, 1.19)
    with pytest.raises(SizingError, match="input A does not move the output with the others at B=0 C=1"):
        sizing.delay_deck(kit, corner, netlist, entries["fl_nand3"], "A", {"B": False, "C": True}, inverter)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_rise_and_fall_of_a_cell_may_come_from_different_inputs(order):
    runs = [("fl_nand3", "A", {}, Delays(70e-12, 55e-12)), ("fl_nand3", "C", {}, Delays(90e-12, 50e-12)),
            ("fl_nand3", "B", {}, Delays(80e-12, 60e-12)), ("fl_inv", "A", {}, Delays(65e-12, 66e-12))][::order]
    worst = sizing.worst_delays(runs)
    assert worst == {"fl_nand3": Delays(90e-12, 60e-12), "fl_inv": Delays(65e-12, 66e-12)}


def test_a_further_corner_reports_the_first_corners_widths_and_its_own_delays(kit, monkeypatch):
    from fixedleak.timing import sizing_report

    monkeypatch.setattr(sizing_report, "commit_name", lambda: "0000000")
    entries = read_library(ROOT / "cells" / "sky130" / "cells.toml")
    netlists = {name: load_netlist(entries[name], kit, ROOT / "cells" / "sky130")
                for name in sizing.REFERENCE_WIDTHS + tuple(sizing.SIZED_CELLS)}
    delays = [("fl_nor3_sized", "A", {"B": False, "C": False}, Delays(91e-12, 40e-12)),
              ("fl_nor3_sized", "C", {"A": False, "B": False}, Delays(80e-12, 45e-12))]
    text = "\n".join(sizing_report.corner_lines(kit, kit.corner("ss_100C_1v60"), "fixedleak sizing", netlists, delays))
    assert "# Delays of the sized cells at ss_100C_1v60" in text
    assert "widths are those that the sizing found at tt_025C_1v80" in text
    assert "| fl_nor3_sized | 91.00 | 45.00 | 67.65% |" in text
    assert "| fl_nor3_sized | 0.42 | 2.62 |" in text
    assert "## Reference inverter" not in text and "bisection" not in text
