import shutil

import pytest

from conftest import CASES, ROOT
from fixedleak.cells import CellEntry, load_netlist
from fixedleak.decks import states_deck
from fixedleak.jobs import Job, run_jobs
from fixedleak.kits import get_kit
from fixedleak.direct import (Reading, StateFailure, analyse, channel_groups, gate_model_problems, largest_residuals,
                              operating_points, state_checks, state_terms)
from fixedleak.netlist import read_cell
from fixedleak.rawfile import RawFileError, read_raw

RAW = CASES / "fl_nand2_atop.states.raw"
LOG = CASES / "fl_nand2_atop.ngspice.log"


@pytest.fixture
def nand2(kit, entries):
    return load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130")


def terms(level=1.8, power=1e-13, second_power=1e-13, kcl=(0.0, 1e-11), device=0.0):
    def one(p_total):
        return {"voltages": {"Y": level}, "kcl": {"VNB": kcl}, "device_sums": {"XMNA": device}, "p_total": p_total}
    return {1e-18: one(power), 1e-20: one(second_power)}


def test_state_00_split_against_its_probe_currents(kit, corner, entries, nand2):
    # probe currents of state 00 at gmin 1e-18, read off the committed raw file, each from the solve in which its
    # net lies nearest 0 V (Y, VPWR and VPB with the reference at the power rail, stack, VGND and VNB at ground):
    # XMNA d 2.915525e-15 g 0 s -2.296720e-15 b -6.187909e-16
    # XMNB d 2.296720e-15 g 0 s -2.146162e-15 b -1.505261e-16
    # XMPA and XMPB d -1.457762e-15 s 1.457762e-15 b 5.359336e-26 each; VPWR delivers 2.915525e-15, VPB 1.071867e-25
    # Y is high, so the off network meets its rail at the source of XMNB (off):
    # i_sub = 2.146162e-15, i_junction = 6.187909e-16 + 1.505261e-16 + 2 * 5.359336e-26 = 7.693170e-16
    # i_supply = 2.915525e-15 + 1.071867e-25 = 2.915525e-15, p_total = 1.8 * i_supply = 5.247945e-15
    states, _ = analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, LOG)
    row = states.iloc[0]
    assert row.state == "00" and row.when == "!A&!B"
    assert row.i_gate == 0.0
    assert row.i_sub == pytest.approx(2.146162e-15, rel=0.01, abs=0)
    assert row.i_junction == pytest.approx(7.693170e-16, rel=0.01, abs=0)
    assert row.i_supply == pytest.approx(2.915525e-15, rel=0.01, abs=0)
    assert row.p_total == pytest.approx(5.247945e-15, rel=0.01, abs=0)
    assert abs(row.split_residual) < 0.01 * row.i_supply


def test_every_state_of_the_case_passes(kit, corner, entries, nand2):
    states, devices = analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, LOG)
    assert list(states.state) == ["00", "01", "10", "11"]
    assert list(states.output) == [1, 1, 1, 0]
    assert states.kcl_own_ok.all() and states.kcl_specification_ok.all()
    assert (states.resolution >= 1e-4 * states.p_total).all()
    assert len(devices) == 16


class FakePlot:
    def __init__(self, values):
        self.values = values

    def scalar(self, name):
        return self.values[name.lower()]


def levels_of(reference, stack=0.07):
    return {"v(y)": 1.8 - reference, "v(stack)": stack - reference, "v(a)": -reference, "v(b)": -reference,
            "v(vpwr)": 1.8 - reference, "v(vpb)": 1.8 - reference, "v(vgnd)": -reference, "v(vnb)": -reference}


def probe_plot(reference, current, stack=0.07):
    values = {name.lower(): current for name in ("i(vsrc_vpwr)", "i(vsrc_vgnd)", "i(vsrc_vpb)", "i(vsrc_vnb)")}
    values.update({f"i(vprobe_{device}_{terminal})": current for device in ("xmna", "xmnb", "xmpa", "xmpb")
                   for terminal in "dgsb"})
    values.update(levels_of(reference, stack))
    return FakePlot(values)


@pytest.mark.parametrize("order", [1, -1])
def test_each_current_is_read_from_the_solve_where_its_net_lies_nearest_0_v(kit, corner, nand2, order):
    plots = dict([(0.0, probe_plot(0.0, 1e-15)), (1.8, probe_plot(1.8, 2e-15))][::order])
    reading = Reading(plots, nand2, kit, corner)
    assert reading.scalar("i(vprobe_xmna_d)") == 2e-15
    assert reading.scalar("i(vsrc_vpwr)") == 2e-15 and reading.scalar("i(vsrc_vpb)") == 2e-15
    assert reading.scalar("i(vprobe_xmnb_s)") == 1e-15 and reading.scalar("i(vsrc_vnb)") == 1e-15
    assert reading.scalar("i(vprobe_xmna_s)") == 1e-15
    assert reading.scalar("v(y)") == 1.8 and reading.scalar("v(vgnd)") == 0.0


def test_a_net_at_mid_rail_is_read_from_the_solve_at_ground(kit, corner, nand2):
    plots = {1.8: probe_plot(1.8, 2e-15, stack=0.9), 0.0: probe_plot(0.0, 1e-15, stack=0.9)}
    reading = Reading(plots, nand2, kit, corner)
    assert reading.scalar("i(vprobe_xmnb_d)") == 1e-15


def test_a_raw_file_without_the_solve_at_the_power_rail_fails(corner):
    plots = [plot for plot in read_raw(RAW) if not (plot.scalar("state_index") == 2 and plot.scalar("reference_level") > 0)]
    with pytest.raises(RawFileError, match=r"no operating point for state 2 at gmin 1e-18 and reference 1.8 V"):
        operating_points(plots, 4, RAW, (0.0, 1.8))


def test_a_solve_at_an_unknown_reference_fails():
    with pytest.raises(RawFileError, match=r"plot at reference 1.8 V is not one of the deck's references"):
        operating_points(read_raw(RAW), 4, RAW, (0.0, 1.2))


def test_on_device_gate_current_stays_out_of_i_sub(kit, corner, nand2):
    # state 01: XMNA (top, off) leaks s into the stack node; XMNB (foot, on) adds its own
    # gate current g, which leaves through its source on VGND beside s
    s, g, junction = 3.0e-14, 1.0e-13, 1.0e-14
    probes = {
        "xmna": {"d": s + junction, "g": 0.0, "s": -s, "b": -junction},
        "xmnb": {"d": s, "g": g, "s": -(s + g), "b": 0.0},
        "xmpa": {"d": -(s + junction), "g": 0.0, "s": s + junction, "b": 0.0},
        "xmpb": {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0},
    }
    values = {f"i(vprobe_{device}_{terminal})": current
              for device, terminals in probes.items() for terminal, current in terminals.items()}
    values.update({"v(a)": 0.0, "v(b)": 1.8, "v(y)": 1.8, "v(stack)": 1e-10,
                   "v(vpwr)": 1.8, "v(vpb)": 1.8, "v(vgnd)": 0.0, "v(vnb)": 0.0})
    values.update({"i(vsrc_vpwr)": -(s + junction), "i(vsrc_vpb)": 0.0, "i(vsrc_vgnd)": s + g,
                   "i(vsrc_vnb)": junction, "i(vsrc_a)": 0.0, "i(vsrc_b)": -g})
    result = state_terms(FakePlot(values), nand2, kit, corner, channel_groups(nand2, kit))
    assert result["i_sub"] == pytest.approx(s, rel=1e-9, abs=0), "i_sub holds the gate current of an on device at the rail"
    assert result["i_gate"] == pytest.approx(g, rel=1e-9, abs=0)
    assert result["split_residual"] == pytest.approx(0.0, abs=1e-25)
    assert max(residual for residual, _ in result["kcl"].values()) == pytest.approx(0.0, abs=1e-25)


@pytest.mark.parametrize("level, expected, passes", [
    (1.63, 1, True), (1.61, 1, False), (0.17, 0, True), (0.19, 0, False),
])
def test_output_level_bound(corner, entries, level, expected, passes):
    state = 0 if expected else 3
    problems = state_checks(entries["fl_nand2_atop"], corner, state, terms(level=level))
    assert (not problems) == passes


@pytest.mark.parametrize("second, passes", [(1.0099e-13, True), (1.0101e-13, False), (0.9901e-13, True), (0.9899e-13, False)])
def test_gmin_bound(corner, entries, second, passes):
    problems = state_checks(entries["fl_nand2_atop"], corner, 0, terms(second_power=second))
    assert (not problems) == passes


@pytest.mark.parametrize("residual, reference, passes, words", [
    (0.99e-12, 1e-11, False, "own KCL bound"),
    (1.01e-12, 1e-11, False, "specification's 1% or 1 pA"),
    (0.99e-16, 1e-15, True, None),
    (1.01e-16, 1e-15, False, "own KCL bound"),
    (0.99e-14, 1e-12, True, None),
    (1.01e-14, 1e-12, False, "own KCL bound"),
    (0.99e-10, 1e-8, True, None),
    (1.01e-10, 1e-8, False, "specification's 1% or 1 pA"),
])
def test_kcl_bounds(corner, entries, residual, reference, passes, words):
    problems = state_checks(entries["fl_nand2_atop"], corner, 0, terms(kcl=(residual, reference)))
    assert (not problems) == passes
    if words:
        assert all(words in problem for problem in problems)


@pytest.mark.parametrize("residual, passes", [(0.99e-16, True), (1.01e-16, False)])
def test_device_probe_sum_bound(corner, entries, residual, passes):
    problems = state_checks(entries["fl_nand2_atop"], corner, 0, terms(device=residual))
    assert (not problems) == passes


@pytest.mark.parametrize("polarity, probe, model, passes", [
    ("nmos", 8.289e-18 * 1.0099, 8.289e-18, True),
    ("nmos", 8.289e-18 * 1.0101, 8.289e-18, False),
    ("nmos", 8.289e-18 * 0.9899, 8.289e-18, False),
    ("pmos", -7.631e-18 * 1.0099, 7.631e-18, True),
    ("pmos", 7.631e-18, 7.631e-18, False),
    ("nmos", 0.99e-22, 0.0, True),
    ("nmos", 1.01e-22, 0.0, False),
])
def test_gate_probe_against_the_model_gate_current_bound(polarity, probe, model, passes):
    problems = gate_model_problems({"XMNA": (polarity, probe, model)}, 1e-18)
    assert (not problems) == passes
    if not passes:
        assert problems[0].startswith("device XMNA: gate probe")


def test_failed_operating_point_fails_the_cell(kit, corner, entries, nand2, tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(LOG.read_text() + "\nop simulation(s) aborted\n")
    with pytest.raises(StateFailure, match=r"fl_nand2_atop: ngspice reported 'op simulation\(s\) aborted'; log .*ngspice.log"):
        analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, log)


def test_missing_state_fails_the_cell(kit, corner, entries, nand2, tmp_path):
    data = RAW.read_bytes()
    last = data.rindex(b"Title:")
    raw = tmp_path / "short.raw"
    raw.write_bytes(data[:last])
    with pytest.raises(RawFileError, match="short.raw: no operating point for state 3 at gmin 1e-20"):
        analyse(nand2, entries["fl_nand2_atop"], kit, corner, raw, LOG)


def test_state_failure_names_cell_state_and_log(kit, corner, entries, nand2, tmp_path):
    shutil.copy(LOG, tmp_path / "ngspice.log")
    wrong = entries["fl_nand2_atop"].__class__(**{**entries["fl_nand2_atop"].__dict__, "function": "(A&B)"})
    with pytest.raises(StateFailure) as failure:
        analyse(nand2, wrong, kit, corner, RAW, tmp_path / "ngspice.log")
    message = str(failure.value)
    assert "fl_nand2_atop: state 00: output Y at 1.8 V, not within 10% of 0 V" in message
    assert str(tmp_path / "ngspice.log") in message


def test_each_stage_is_taken_with_its_own_output(kit, nand2):
    buffer = read_cell(CASES / "netlists" / "two_stage_buffer.spice", kit, ("A",), ("Y",))
    assert channel_groups(buffer, kit) == {"XMP1": "mid", "XMN1": "mid", "XMP2": "Y", "XMN2": "Y"}
    assert set(channel_groups(nand2, kit).values()) == {"Y"}


@pytest.mark.parametrize("order", [1, -1])
def test_reported_residuals_are_the_largest_over_sources_and_devices(order):
    kcl = list({"VPWR": (3e-17, 1e-14), "VNB": (8e-17, 2e-15), "A": (1e-17, 1e-13)}.items())[::order]
    sums = list({"XMNA": 2e-17, "XMNB": 9e-17, "XMPA": 4e-17}.items())[::order]
    assert largest_residuals({"kcl": dict(kcl), "device_sums": dict(sums)}) == (8e-17, 9e-17)


def test_residuals_of_an_empty_state_fail():
    with pytest.raises(StateFailure, match="no residual to report"):
        largest_residuals({"kcl": {}, "device_sums": {"XMNA": 1e-17}})


def test_ihp_nand2_states_pass_every_check_with_the_psp_gate_current(tmp_path):
    # the plan's trial of a minimum NAND2 with A on top gave 3.51, 6.08, 4.48 and 7.38 pW
    kit = get_kit("ihp-sg13g2")
    corner = kit.corner("tt_025C_1v20")
    cell = read_cell(CASES / "ihp" / "fl_nand2_atop.spice", kit, ("A", "B"), ("Y",))
    entry = CellEntry("fl_nand2_atop", ("A", "B"), "Y", "!(A&B)", "nand2", (), None)
    job = Job("states", tmp_path / "states", states_deck(cell, kit, corner), kit)
    run_jobs([job], 1)
    states, devices = analyse(cell, entry, kit, corner, job.raw, job.log)
    assert list(states.p_total * 1e12) == pytest.approx([3.51, 6.08, 4.48, 7.38], rel=0.01, abs=0)
    assert (devices.i_g != 0).all()
    assert list(devices.i_g_model) == pytest.approx(list(devices.i_g.where(devices.polarity == "nmos", -devices.i_g)),
                                                    rel=0.01, abs=0)
