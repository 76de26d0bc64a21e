import shutil

import pytest

from conftest import CASES, ROOT
from fixedleak import study
from fixedleak.cells import CellEntry, load_netlist
from fixedleak.decks import states_deck
from fixedleak.jobs import Job, run_jobs
from fixedleak.kits import get_kit
from fixedleak.leakage.direct import (Reading, StateFailure, analyse, channel_groups, gate_current_out_of, gate_model_problems,
                              largest_residuals, operating_points, rail_bounds, state_checks, state_tables, state_terms)
from fixedleak.netlist import Transistor, read_cell
from fixedleak.rawfile import RawFileError, read_raw

RAW = CASES / "fl_nand2_atop.states.raw"
LOG = CASES / "fl_nand2_atop.ngspice.log"


@pytest.fixture
def nand2(kit, entries):
    return load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130")


def terms(level=1.8, power=1e-13, second_power=1e-13, kcl=(0.0, 1e-11), device=0.0, split=0.0, delivered=1e-13):
    def one(p_total):
        return {"voltages": {"Y": level}, "kcl": {"VNB": kcl}, "device_sums": {"XMNA": device}, "p_total": p_total,
                "split_residual": split, "i_delivered": delivered}
    return {1e-18: one(power), 1e-20: one(second_power)}


def test_state_00_split_against_its_probe_currents(kit, corner, entries, nand2):
    # probe currents of state 00 at gmin 1e-18, read off the committed raw file, each from the solve in which its
    # net lies nearest 0 V (Y, VPWR and VPB with the reference at the power rail, stack, VGND and VNB at ground):
    # XMNA d 2.915525e-15 g 0 s -2.296720e-15 b -6.187909e-16
    # XMNB d 2.296720e-15 g 0 s -2.146162e-15 b -1.505261e-16
    # XMPA and XMPB d -1.457762e-15 s 1.457762e-15 b 5.359336e-26 each; VPWR delivers 2.915525e-15, VPB 1.071867e-25
    # Y is high, so the off network meets its rail at the source of XMNB (off):
    # i_sub = 2.146162e-15. BSIM4 reports isub 1.217332e-18 for XMNA and no GIDL in any device, so
    # i_impact = 1.217332e-18 and i_junction = 6.175736e-16 + 1.505261e-16 + 2 * 5.359336e-26 = 7.680997e-16
    # i_supply = 2.915525e-15 + 1.071867e-25 = 2.915525e-15, p_total = 1.8 * i_supply = 5.247945e-15
    states, _ = analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, LOG)
    row = states.iloc[0]
    assert row.state == "00" and row.when == "!A&!B"
    assert row.i_gate == 0.0
    assert row.i_sub == pytest.approx(2.146162e-15, rel=0.01, abs=0)
    assert row.i_gidl == 0.0
    assert row.i_impact == pytest.approx(1.217332e-18, rel=0.01, abs=0)
    assert row.i_junction == pytest.approx(7.680997e-16, rel=0.01, abs=0)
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


def model_values(cell, kit, currents=()):
    currents = dict(currents)
    values = {}
    for device in cell.transistors:
        model = kit.devices[device.model]
        path = model.model_path.format(instance=device.name.lower())
        values.update({f"i(@{path}[{term}])": currents.get((device.name, term), 0.0) for term in model.saved_terms})
    return values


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
    values.update(model_values(nand2, kit, {("XMNB", "igcs"): g}))
    result = state_terms(FakePlot(values), nand2, kit, corner, channel_groups(nand2, kit))
    assert result["i_sub"] == pytest.approx(s, rel=1e-9, abs=0), "i_sub holds the gate current of an on device at the rail"
    assert result["i_gate"] == pytest.approx(g, rel=1e-9, abs=0)
    assert result["split_residual"] == pytest.approx(0.0, abs=1e-25)
    assert max(residual for residual, _ in result["kcl"].values()) == pytest.approx(0.0, abs=1e-25)


@pytest.fixture
def nor3(kit):
    return read_cell(CASES / "netlists" / "case_nor3_atop.spice", kit, ("A", "B", "C"), ("Y",))


def nor3_plot(kit, nor3, probes, sources, levels, gates=()):
    values = {f"i(vprobe_{device}_{terminal})": 0.0 for device in ("xmpa", "xmpb", "xmpc", "xmna", "xmnb", "xmnc")
              for terminal in "dgsb"}
    values.update({f"i(vprobe_{device.lower()}_{terminal})": current for (device, terminal), current in probes.items()})
    values.update({f"i(vsrc_{net})": 0.0 for net in ("vpwr", "vpb", "vgnd", "vnb", "a", "b", "c")})
    values.update({f"i(vsrc_{net})": current for net, current in sources.items()})
    values.update({f"v({net})": level for net, level in levels.items()})
    values.update(model_values(nor3, kit, gates))
    return FakePlot(values)


def test_gate_current_of_an_on_device_higher_in_the_stack_stays_out_of_i_sub(kit, corner, nor3):
    # state 100 with A nearest Y: the off XMPA leaks a from the stack into Y, and the on XMPB and XMPC draw their
    # gate currents from VPWR through XMPC into inputs B and C at 0 V
    a, gate_b, gate_c = 2.0e-14, 1.0e-13, 3.0e-13
    probes = {("XMPA", "s"): a, ("XMPA", "d"): -a,
              ("XMPB", "s"): a + gate_b, ("XMPB", "d"): -a, ("XMPB", "g"): -gate_b,
              ("XMPC", "s"): a + gate_b + gate_c, ("XMPC", "d"): -(a + gate_b), ("XMPC", "g"): -gate_c,
              ("XMNA", "d"): a, ("XMNA", "s"): -a}
    sources = {"vpwr": -(a + gate_b + gate_c), "vgnd": a, "b": gate_b, "c": gate_c}
    levels = {"y": 0.0, "upper": 1.8, "lower": 1.8, "a": 1.8, "b": 0.0, "c": 0.0,
              "vpwr": 1.8, "vpb": 1.8, "vgnd": 0.0, "vnb": 0.0}
    plot = nor3_plot(kit, nor3, probes, sources, levels, {("XMPB", "igcs"): gate_b, ("XMPC", "igcs"): gate_c})
    result = state_terms(plot, nor3, kit, corner, channel_groups(nor3, kit))
    assert result["i_sub"] == pytest.approx(a, rel=1e-9, abs=0), \
        "i_sub holds the gate current of an on device higher in the stack"
    assert result["i_gate"] == pytest.approx(gate_b + gate_c, rel=1e-9, abs=0)
    # inputs B and C take back what VPWR delivered, so they deliver nothing
    assert result["i_delivered"] == pytest.approx(a + gate_b + gate_c, rel=1e-9, abs=0)
    assert result["split_residual"] == pytest.approx(0.0, abs=1e-25)


def test_gate_current_of_an_on_device_between_off_devices_stays_out_of_i_sub(kit, corner, nor3):
    # state 101: XMPC leaks c from VPWR into the floating stack, the on XMPB draws gate_b of it into input B, and
    # the off XMPA passes the rest into Y
    c, gate_b = 5.0e-14, 3.0e-14
    probes = {("XMPC", "s"): c, ("XMPC", "d"): -c,
              ("XMPB", "s"): c, ("XMPB", "d"): -(c - gate_b), ("XMPB", "g"): -gate_b,
              ("XMPA", "s"): c - gate_b, ("XMPA", "d"): -(c - gate_b),
              ("XMNA", "d"): c - gate_b, ("XMNA", "s"): -(c - gate_b)}
    sources = {"vpwr": -c, "vgnd": c - gate_b, "b": gate_b}
    levels = {"y": 0.0, "upper": 1.6, "lower": 1.7, "a": 1.8, "b": 0.0, "c": 1.8,
              "vpwr": 1.8, "vpb": 1.8, "vgnd": 0.0, "vnb": 0.0}
    plot = nor3_plot(kit, nor3, probes, sources, levels, {("XMPB", "igcs"): gate_b})
    result = state_terms(plot, nor3, kit, corner, channel_groups(nor3, kit))
    assert result["i_sub"] == pytest.approx(c - gate_b, rel=1e-9, abs=0)
    assert result["i_gate"] == pytest.approx(gate_b, rel=1e-9, abs=0)
    assert result["split_residual"] == pytest.approx(0.0, abs=1e-25)


def state_levels_of(cell, bits, output, voltage):
    levels = {net: 0.5 * voltage for net in cell.nets}
    levels.update({pin: voltage * int(bit) for pin, bit in zip(cell.inputs, bits)})
    levels.update({"VDD": voltage, "VSS": 0.0, "Y": voltage * output})
    return levels


@pytest.mark.parametrize("name, bits, output, bounds, beyond", [
    ("fl_nand2_atop", "00", 1, [("XMNB", "s")], []),
    ("fl_nand2_atop", "01", 1, [("XMNA", "s")], []),
    ("fl_nand2_atop", "10", 1, [("XMNB", "s")], ["XMNA"]),
    ("fl_nand2_atop", "11", 0, [("XMPA", "s"), ("XMPB", "s")], []),
    ("fl_nor3", "100", 0, [("XMPA", "s")], []),
    ("fl_nor3", "101", 0, [("XMPC", "s")], ["XMPB"]),
    ("fl_nor3", "001", 0, [("XMPC", "s")], ["XMPA", "XMPB"]),
    ("fl_nor3", "110", 0, [("XMPB", "s")], []),
    ("fl_nor3", "000", 1, [("XMNA", "s"), ("XMNB", "s"), ("XMNC", "s")], []),
])
def test_i_sub_is_taken_at_the_off_devices_that_bound_the_rails_group(name, bits, output, bounds, beyond):
    kit = get_kit("ihp-sg13g2")
    corner = kit.corner("tt_025C_1v20")
    cell = read_cell(CASES / "ihp" / f"{name}.spice", kit, tuple("ABC"[:len(bits)]), ("Y",))
    voltages = state_levels_of(cell, bits, output, corner.voltage)
    found, passed = rail_bounds(cell, kit, corner, voltages, channel_groups(cell, kit))
    assert [(device.name, terminal) for device, terminal, _ in found] == bounds
    assert all(sense == (-1.0 if output else 1.0) for _, _, sense in found)
    assert [device.name for device in passed] == beyond


@pytest.mark.parametrize("kit_name, drain, source, expected_source, expected_drain", [
    ("sky130", 1.8, 0.0, 1e-18 + 2e-18, 4e-18 + 8e-18),
    ("sky130", 0.0, 1.8, 1e-18 + 8e-18, 4e-18 + 2e-18),
    ("ihp-sg13g2", 1.2, 0.0, 1e-18, 4e-18),
    ("ihp-sg13g2", 0.0, 1.2, 4e-18, 1e-18),
])
def test_gate_current_at_a_terminal_follows_the_models_source_and_drain(kit_name, drain, source, expected_source,
                                                                         expected_drain):
    # BSIM4 ties igs and igd to their terminals and names igcs and igcd for its own source and drain, while PSP
    # names the whole of igs and igd for its own source and drain
    kit = get_kit(kit_name)
    terms = {"igs": 1e-18, "igcs": 2e-18, "igd": 4e-18, "igcd": 8e-18, "igb": 16e-18, "ige": 0.0}
    for polarity, sign in (("nmos", 1.0), ("pmos", -1.0)):
        model = next(name for name, record in kit.own_devices.items() if record.polarity == polarity)
        device = Transistor("XM1", polarity, model, "d", "g", "s", "b", 1.0, 1.0, 1)
        path = kit.devices[model].model_path.format(instance="xm1")
        plot = FakePlot({f"i(@{path}[{term}])": value for term, value in terms.items()})
        # a PMOS runs forward with its drain below its source, and its terms carry the sign of the device type
        voltages = {"d": drain, "s": source} if polarity == "nmos" else {"d": source, "s": drain}
        assert gate_current_out_of(plot, device, kit, "s", voltages) == pytest.approx(sign * expected_source, rel=1e-12)
        assert gate_current_out_of(plot, device, kit, "d", voltages) == pytest.approx(sign * expected_drain, rel=1e-12)
        assert gate_current_out_of(plot, device, kit, "b", voltages) == pytest.approx(sign * 16e-18, rel=1e-12)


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


@pytest.mark.parametrize("split, delivered, passes", [
    (0.99e-14, 1e-12, True), (1.01e-14, 1e-12, False), (-0.99e-14, 1e-12, True), (-1.01e-14, 1e-12, False),
    (0.99e-16, 1e-15, True), (1.01e-16, 1e-15, False), (-0.99e-16, 1e-15, True), (-1.01e-16, 1e-15, False),
    (float("nan"), 1e-12, False),
])
def test_split_residual_bound(corner, entries, split, delivered, passes):
    problems = state_checks(entries["fl_nand2_atop"], corner, 0, terms(split=split, delivered=delivered))
    assert (not problems) == passes
    assert all(problem.startswith("split residual") and "outside 1% or 1e-16 A" in problem for problem in problems)


def test_a_state_without_power_fails_naming_the_cell_and_the_state(kit, corner, entries, nand2, monkeypatch):
    import fixedleak.leakage.direct as direct

    monkeypatch.setattr(direct, "delivered_power", lambda read, nets: 0.0)
    with pytest.raises(StateFailure) as failure:
        analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, LOG)
    for bits in ("00", "01", "10", "11"):
        assert f"fl_nand2_atop: state {bits}: p_total is 0.000e+00 W, not a positive power (gmin 1e-18)" in str(
            failure.value)


@pytest.mark.parametrize("power, passes", [(1e-30, True), (0.0, False), (-1e-30, False)])
def test_p_total_must_be_a_positive_power(corner, entries, power, passes):
    problems = state_checks(entries["fl_nand2_atop"], corner, 0, terms(power=power, second_power=power))
    assert any("not a positive power" in problem for problem in problems) is not passes


def test_a_split_that_does_not_close_fails_the_cell_with_its_state_and_values(kit, corner, entries, nand2, monkeypatch):
    import fixedleak.leakage.direct as direct

    exact = direct.state_terms

    def off_by_two_percent(*arguments):
        result = exact(*arguments)
        result["split_residual"] += 0.02 * result["i_delivered"] + 1e-16
        return result

    monkeypatch.setattr(direct, "state_terms", off_by_two_percent)
    with pytest.raises(StateFailure) as failure:
        analyse(nand2, entries["fl_nand2_atop"], kit, corner, RAW, LOG)
    message = str(failure.value)
    for bits in ("00", "01", "10", "11"):
        assert f"fl_nand2_atop: state {bits}: split residual " in message
    assert "A delivered, outside 1% or 1e-16 A (gmin 1e-18); log " in message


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


@pytest.mark.parametrize("probe, passes", [(3.08e-22, True), (3.10e-22, False)])
def test_a_gate_on_a_busy_net_is_judged_to_the_rounding_of_that_net(kit, probe, passes):
    from fixedleak.leakage.direct import gate_floor

    # fl_buf state 1 at tt_125C_1v80: the first stage carries 31.611 nA through its net mid, where XMN2's gate sits,
    # and 44 unknowns times 2^-53 times 63.222 nA is 3.0885e-22 A
    buffer = study.load_cells(kit, ["fl_buf"])[1]["fl_buf"]
    probes = {(device.name, terminal): 0.0 for device in buffer.transistors for terminal in "dgsb"}
    probes["XMP1", "d"], probes["XMN1", "d"] = -3.1611e-8, 3.1611e-8
    floor = gate_floor(probes, buffer, next(device for device in buffer.transistors if device.name == "XMN2"), 44)
    assert floor == pytest.approx(3.0885e-22, rel=1e-4)
    problems = gate_model_problems({"XMN2": ("nmos", probe, 0.0)}, 1e-20, {"XMN2": floor})
    assert (not problems) == passes
    if not passes:
        assert "outside 1% or 3.09e-22 A (gmin 1e-20)" in problems[0]


@pytest.mark.parametrize("carried, floor", [(1e-8, 1e-22), (1e-7, 4.884981e-22)])
def test_the_gate_floor_is_the_larger_of_1e_22_a_and_the_rounding_in_either_order(kit, carried, floor):
    from fixedleak.leakage.direct import gate_floor

    buffer = study.load_cells(kit, ["fl_buf"])[1]["fl_buf"]
    probes = {(device.name, terminal): 0.0 for device in buffer.transistors for terminal in "dgsb"}
    probes["XMP1", "d"], probes["XMN1", "d"] = -carried / 2, carried / 2
    # 44 times 2^-53 times 1e-8 A is 4.88e-23 A, below the floor, and at 1e-7 A it is 4.88e-22 A, above it
    assert gate_floor(probes, buffer, next(device for device in buffer.transistors if device.name == "XMN2"),
                      44) == pytest.approx(floor, rel=1e-6)


def test_the_solve_of_fl_buf_has_44_unknowns(kit):
    from fixedleak.leakage.direct import solve_unknowns

    # seven nets, sixteen probe nodes, and the branches of five sources and sixteen probes
    buffer = study.load_cells(kit, ["fl_buf"])[1]["fl_buf"]
    assert solve_unknowns(buffer, kit, kit.corner("tt_125C_1v80")) == 7 + 16 + 5 + 16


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


def test_ihp_nand2_states_pass_every_check_with_the_psp_gate_current(tmp_path, ihp_kit, ihp_corner, ihp_nand2,
                                                                      ihp_nand2_entry):
    # a trial of a minimum NAND2 with A on top gave 3.51, 6.08, 4.48 and 7.38 pW
    kit, corner, cell, entry = ihp_kit, ihp_corner, ihp_nand2, ihp_nand2_entry
    job = Job("states", tmp_path / "states", states_deck(cell, kit, corner), kit)
    run_jobs([job], 1)
    states, devices = analyse(cell, entry, kit, corner, job.raw, job.log)
    assert list(states.p_total * 1e12) == pytest.approx([3.51, 6.08, 4.48, 7.38], rel=0.01, abs=0)
    assert (devices.i_g != 0).all()
    assert list(devices.i_g_model) == pytest.approx(list(devices.i_g.where(devices.polarity == "nmos", -devices.i_g)),
                                                    rel=0.01, abs=0)


NOT_AT_THE_BOUNDS = "i_sub is not the channel current of the off devices that bound the rail's group"
IHP_CASES = {"fl_nand2_atop": (("A", "B"), "!(A&B)"), "fl_nor3": (("A", "B", "C"), "!(A|B|C)")}


def ihp_case(name):
    kit = get_kit("ihp-sg13g2")
    inputs, function = IHP_CASES[name]
    cell = read_cell(CASES / "ihp" / f"{name}.spice", kit, inputs, ("Y",))
    return kit, kit.corner("tt_025C_1v20"), cell, CellEntry(name, inputs, "Y", function, name, (), None)


@pytest.fixture(scope="module")
def ihp_tables(tmp_path_factory):
    jobs = {}
    for name in IHP_CASES:
        kit, corner, cell, _ = ihp_case(name)
        jobs[name] = Job("states", tmp_path_factory.mktemp(name), states_deck(cell, kit, corner), kit)
    run_jobs(list(jobs.values()), 2)
    tables = {}
    for name, job in jobs.items():
        kit, corner, cell, entry = ihp_case(name)
        tables[name] = state_tables(cell, entry, kit, corner, job.raw, job.log)
    return tables


def state_of(tables, name, bits):
    states, devices, _ = tables[name]
    row = states[states.state == bits].iloc[0]
    return row, {device.device: device for device in devices[devices.state == bits].itertuples()}


def delivered_by_hand(row, devices, name):
    # each input delivers the gate probes on its net, and one that takes current back delivers none
    _, _, cell, _ = ihp_case(name)
    gates = {pin: sum(devices[device.name].i_g for device in cell.transistors if device.gate == pin)
             for pin in cell.inputs}
    return row.i_supply + sum(max(current, 0.0) for current in gates.values())


def split_by_hand(row, devices, i_sub, name):
    i_gate = sum(abs(device.i_g) for device in devices.values())
    # PSP gives GIDL, GISL and avalanche in the NMOS frame, flowing from the diffusion into the bulk
    i_gidl = sum(abs(device.i_gidl_model) + abs(device.i_gisl_model) for device in devices.values())
    i_impact = sum(abs(device.i_impact_model) for device in devices.values())
    i_junction = sum(abs(device.i_b + (1 if device.polarity == "nmos" else -1)
                         * (device.i_gidl_model + device.i_gisl_model + device.i_impact_model))
                     for device in devices.values())
    assert row.i_gate == pytest.approx(i_gate, rel=0.01, abs=0)
    assert row.i_gidl == pytest.approx(i_gidl, rel=0.01, abs=0)
    assert row.i_impact == pytest.approx(i_impact, rel=0.01, abs=0)
    assert row.i_junction == pytest.approx(i_junction, rel=0.01, abs=0)
    assert i_gate + i_sub + i_gidl + i_impact + i_junction == pytest.approx(delivered_by_hand(row, devices, name),
                                                                            rel=0.01, abs=0)


def test_ihp_nand2_state_01_splits_by_hand_with_i_sub_at_the_source_of_the_off_top_device(ihp_tables):
    # A=0, B=1: Y is high and the on foot XMNB joins the stack node to VSS, so the off top XMNA bounds the
    # rail's group at its source. From the device table at gmin 1e-18:
    # XMNA i_s -2.921121e-12, gate current out of its source -1.70e-22; XMNB i_g 1.035042e-12 leaves at VSS
    # i_sub = -(-2.921121e-12 - 1.70e-22) = 2.921121e-12
    # i_gate 2.142909e-12; VDD delivers 4.029769e-12 and B 1.035042e-12, 5.064811e-12 in all
    # XMNA, with its gate at 0 V under a drain at 1.2 V, draws i_b -7.804631e-16, of which PSP reports igidl
    # 5.674457e-16 and iavl 9.961485e-18, so i_gidl 5.674e-16, i_impact 9.96e-18 and i_junction 2.031e-16
    row, devices = state_of(ihp_tables, "fl_nand2_atop", "01")
    top = devices["XMNA"]
    i_sub = -(top.i_s + top.i_g_source_model)
    assert row.i_sub == pytest.approx(i_sub, rel=0.01, abs=0), NOT_AT_THE_BOUNDS
    assert i_sub == pytest.approx(2.921121e-12, rel=0.01, abs=0)
    assert (row.i_gidl, row.i_impact, row.i_junction) == pytest.approx((5.674457e-16, 9.961485e-18, 2.030561e-16),
                                                                        rel=0.01, abs=0)
    split_by_hand(row, devices, i_sub, "fl_nand2_atop")


def test_ihp_nand2_state_10_splits_by_hand_with_i_sub_at_the_off_foot_less_the_top_gate_current(ihp_tables):
    # A=1, B=0: Y is high and the off foot XMNB bounds VSS alone. The on top XMNA puts its gate current into the
    # stack node, and it leaves through XMNB. From the device table at gmin 1e-18:
    # XMNB i_s -2.712108e-12, gate current out of its source -1.57e-22; XMNA i_g 3.582221e-16
    # i_sub = -(-2.712108e-12 - 1.57e-22) - 3.582221e-16 = 2.711750e-12
    # i_gate 1.025146e-12, bulk currents 5.734658e-16 in all; VDD delivers 3.737111e-12 and A 3.582e-16, 3.737470e-12 in all
    row, devices = state_of(ihp_tables, "fl_nand2_atop", "10")
    foot, top = devices["XMNB"], devices["XMNA"]
    i_sub = -(foot.i_s + foot.i_g_source_model) - abs(top.i_g)
    assert row.i_sub == pytest.approx(i_sub, rel=0.01, abs=0), NOT_AT_THE_BOUNDS
    assert i_sub == pytest.approx(2.711750e-12, rel=0.01, abs=0)
    split_by_hand(row, devices, i_sub, "fl_nand2_atop")


def test_ihp_nor3_state_100_i_sub_is_the_channel_current_of_pmos_a_without_the_gate_current_of_pmos_b(ihp_tables):
    # A=1, B=0, C=0 with A nearest Y: Y is low, the on XMPC and XMPB join both stack nodes to VDD, and the off
    # XMPA bounds that group at its source. From the device table at gmin 1e-18:
    # XMPA i_s 1.916818e-12, gate current out of its source 2.4e-21; XMPB i_g -9.281502e-13, XMPC i_g -9.281503e-13
    # i_sub = 1.916818e-12, where the rule of the rail device alone gave 2.844968e-12 with XMPB's gate current
    # i_gate 2.997508e-12, and the bulk current 1.861529e-14 of XMPA is igidl 1.626992e-14, iavl 8.49e-18 and
    # junction current 2.336886e-15; VDD delivers 3.791734e-12 and A 1.141208e-12, 4.932941e-12 in all
    row, devices = state_of(ihp_tables, "fl_nor3", "100")
    top = devices["XMPA"]
    i_sub = top.i_s + top.i_g_source_model
    assert row.i_sub == pytest.approx(i_sub, rel=0.01, abs=0), NOT_AT_THE_BOUNDS
    assert i_sub == pytest.approx(1.916818e-12, rel=0.01, abs=0)
    assert row.i_sub != pytest.approx(i_sub + abs(devices["XMPB"].i_g), rel=0.01, abs=0)
    split_by_hand(row, devices, i_sub, "fl_nor3")


def test_ihp_nor3_state_101_i_sub_leaves_out_the_gate_current_of_pmos_b_between_the_off_devices(ihp_tables):
    # A=1, B=0, C=1: the off XMPC at VDD leaks into the floating stack, the on XMPB draws most of it into input B,
    # and the off XMPA passes the rest into Y. From the device table at gmin 1e-18:
    # XMPC i_s 7.064790e-13, gate current out of its source 1.9e-22; XMPB i_g -6.684886e-13
    # i_sub = 7.064790e-13 - 6.684886e-13 = 3.799041e-14
    row, devices = state_of(ihp_tables, "fl_nor3", "101")
    rail = devices["XMPC"]
    i_sub = rail.i_s + rail.i_g_source_model - abs(devices["XMPB"].i_g)
    assert row.i_sub == pytest.approx(i_sub, rel=0.01, abs=0)
    assert i_sub == pytest.approx(3.799041e-14, rel=0.01, abs=0)
    split_by_hand(row, devices, i_sub, "fl_nor3")


@pytest.mark.parametrize("name", IHP_CASES)
def test_ihp_case_passes_kcl_and_the_split_in_every_state(ihp_tables, name):
    states, devices, failures = ihp_tables[name]
    assert failures == []
    assert len(states) == 2 ** len(IHP_CASES[name][0])
    assert states.kcl_specification_ok.all() and states.kcl_own_ok.all()
    assert (states.split_residual.abs() <= (0.01 * states.i_delivered).clip(lower=1e-16)).all()
    # the model's gate current by terminal adds up to the gate probe, which PSP's igb leaves within 1e-18 A
    terminals = devices.i_g_drain_model + devices.i_g_source_model
    assert ((terminals - devices.i_g).abs() <= (0.01 * devices.i_g.abs()).clip(lower=1e-18)).all()


def test_an_ihp_run_without_the_models_gate_current_at_a_terminal_fails(tmp_path):
    kit, corner, cell, entry = ihp_case("fl_nand2_atop")
    deck = states_deck(cell, kit, corner).replace(" @n.xmna.nsg13_lv_nmos[igs]", "")
    job = Job("states", tmp_path / "states", deck, kit)
    run_jobs([job], 1)
    with pytest.raises(RawFileError, match=r"has no vector i\(@n\.xmna\.nsg13_lv_nmos\[igs\]\)"):
        analyse(cell, entry, kit, corner, job.raw, job.log)
