import numpy as np
import pytest

from conftest import CASES, ROOT
from fixedleak import sizing
from fixedleak.cells import load_netlist
from fixedleak.jobs import Job, run_job
from fixedleak.sizing import Delays, SizingError, agrees, read_delays, search

LOGS = CASES / "sizing"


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


def test_search_keeps_the_grid_point_nearest_equal_delays():
    width, delays, steps = search(linear_inverter(1.187), 0.42, 2.10)
    assert width == pytest.approx(1.19)
    assert agrees(delays)
    assert len(steps) <= sizing.STEP_LIMIT
    width, _, _ = search(linear_inverter(1.183), 0.42, 2.10)
    assert width == pytest.approx(1.18)


def test_a_bracket_without_a_crossing_fails_naming_both_ends():
    with pytest.raises(SizingError, match=r"the bracket 0.42 to 2.1 µm holds no crossing of the rise and fall delays: "
                                          r"rise minus fall is -\d+\.\d+ ps at 0.42 µm and -\d+\.\d+ ps at 2.1 µm"):
        search(linear_inverter(0.30), 0.42, 2.10)
    with pytest.raises(SizingError, match="holds no crossing"):
        search(linear_inverter(2.50), 0.42, 2.10)


def test_a_crossing_between_grid_points_that_misses_the_tolerance_fails():
    def jump(width):
        return Delays(70e-12, 60e-12) if width < 1.195 else Delays(60e-12, 70e-12)
    with pytest.raises(SizingError, match=r"no PMOS width on the 0.01 µm grid brings rise and fall within 2%"):
        search(jump, 0.42, 2.10)


def test_the_search_stops_at_its_simulation_count():
    with pytest.raises(SizingError, match="used its 3 simulations"):
        search(linear_inverter(1.187), 0.42, 2.10, step_limit=3)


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


def test_committed_netlists_follow_the_sizing_rule(kit, entries):
    netlists = {name: load_netlist(entry, kit, ROOT / "cells" / "sky130") for name, entry in entries.items()}
    width = next(device.width for device in netlists["fl_inv"].transistors if device.polarity == "pmos")
    assert sizing.netlist_problems(kit, netlists, width) == []
    problems = sizing.netlist_problems(kit, netlists, width + 0.01)
    assert {problem.split(":")[0] for problem in problems} == {"fl_inv", "fl_buf", "fl_nand3_sized", "fl_nor3_sized"}
    assert f"the sizing rule gives W {3 * (width + 0.01):g}" in " ".join(problems)


def test_each_input_switches_in_every_side_state_that_lets_it_move_the_output(entries):
    assert sizing.side_states(entries["fl_o21ai_parfoot"], "B1") == [
        {"A1": False, "A2": True}, {"A1": True, "A2": False}, {"A1": True, "A2": True}]
    assert sizing.side_states(entries["fl_o21ai_parfoot"], "A1") == [{"A2": False, "B1": True}]
    assert sizing.side_states(entries["fl_nor3"], "C") == [{"A": False, "B": False}]
    assert sizing.side_states(entries["fl_inv"], "A") == [{}]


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
