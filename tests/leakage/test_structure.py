import re

import pytest

from conftest import CASES, ROOT
from fixedleak.cells import CellEntry, load_netlist, read_library
from fixedleak.kits import get_kit
from fixedleak.leakage.structure import StructureError, area_weight, cell_estimates, estimate

K_P = 0.1
NETLISTS = CASES / "netlists"

NAND3_UNITS = [0.3, 1.2, 1.2, 2.1, 0.2, 1.1, 0.1, 3.0]
NOR3_UNITS = [0.3, 1.0, 1.1, 2.0, 1.2, 2.1, 2.1, 3.0]


def case(kit, name, inputs, function):
    entry = CellEntry(name, tuple(inputs), "Y", function, name, (), None)
    return load_netlist(entry, kit, NETLISTS)


def units(netlist, kit):
    states, _ = cell_estimates(netlist, kit, K_P)
    return dict(zip(states.state, states.units))


def records(netlist, kit, state, sizes=None):
    return {record.name: record for record in estimate(netlist, kit, state, K_P, sizes).devices}


@pytest.fixture
def nand2(kit, entries):
    return load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130")


@pytest.fixture
def nand3(kit):
    return case(kit, "case_nand3_atop", "ABC", "!(A&B&C)")


@pytest.fixture
def nor3(kit):
    return case(kit, "case_nor3_atop", "ABC", "!(A|B|C)")


def test_nand2_with_a_on_top_ranks_11_01_00_10(kit, nand2):
    counts = units(nand2, kit)
    assert sorted(counts, key=counts.get, reverse=True) == ["11", "01", "00", "10"]
    assert counts == pytest.approx({"00": 0.2, "01": 1.1, "10": 0.1, "11": 2.0}, abs=1e-12)


@pytest.mark.parametrize("name, function, expected", [
    ("case_nand3_atop", "!(A&B&C)", NAND3_UNITS),
    ("case_nor3_atop", "!(A|B|C)", NOR3_UNITS),
])
def test_each_state_counts_its_strongly_inverted_devices(kit, name, function, expected):
    counts = units(case(kit, name, "ABC", function), kit)
    assert list(counts.values()) == pytest.approx(expected, abs=1e-12)


def test_nand3_is_below_nor3_in_states_100_101_110(kit, nand3, nor3):
    # Table 2 of the paper has C on top, where the same states read 001, 011 and 101.
    nand, nor = units(nand3, kit), units(nor3, kit)
    assert [state for state in nand if nand[state] < nor[state] - 1e-12] == ["100", "101", "110"]


def test_an_on_nmos_between_floating_stack_nodes_is_strongly_inverted(kit, nand3):
    device = records(nand3, kit, 0b010)["XMNB"]
    assert (device.on, device.group) == (True, "floating")
    assert device.channel == "strong", "the on NMOS between floating stack nodes is not counted as strongly inverted"
    assert device.weight == pytest.approx(1.0, abs=1e-12)


def test_the_second_stage_takes_its_gate_level_from_the_first(kit):
    buffer = case(kit, "two_stage_buffer", "A", "A")
    low = {name: device.channel for name, device in records(buffer, kit, 0).items()}
    high = {name: device.channel for name, device in records(buffer, kit, 1).items()}
    assert low == {"XMP1": "strong", "XMN1": "off", "XMP2": "off", "XMN2": "strong"}
    assert high == {"XMP1": "off", "XMN1": "strong", "XMP2": "strong", "XMN2": "off"}
    assert list(units(buffer, kit).values()) == pytest.approx([1.1, 1.1], abs=1e-12)


def test_a_strong_pmos_counts_k_p_times_its_gate_area(kit):
    inverter = case(kit, "case_wide_inverter", "A", "!A")
    device = records(inverter, kit, 0)["XMP"]
    assert device.channel == "strong"
    assert device.weight == pytest.approx(K_P * 4, abs=1e-12)
    assert area_weight(inverter.transistors[0], kit, K_P) == pytest.approx(0.4, abs=1e-12)
    assert units(inverter, kit)["0"] == pytest.approx(0.4, abs=1e-12)


def test_size_exact_weighting_sums_the_given_ratios(kit, nand2):
    sizes = {("nmos", 0.42, 0.15): 1.0, ("pmos", 0.42, 0.15): 0.08}
    states, devices = cell_estimates(nand2, kit, K_P, sizes)
    assert list(states.exact_units) == pytest.approx([0.16, 1.08, 0.08, 2.0], abs=1e-12)
    assert list(states.units) == pytest.approx([0.2, 1.1, 0.1, 2.0], abs=1e-12)
    assert devices.groupby("state").exact_weight.sum().tolist() == pytest.approx(list(states.exact_units), abs=1e-12)


def test_the_tables_hold_every_state_and_device(kit, nand3):
    states, devices = cell_estimates(nand3, kit, K_P)
    assert list(states.columns) == ["cell", "state", "units"]
    assert list(devices.columns) == ["cell", "state", "device", "polarity", "on", "group", "channel", "weight"]
    assert list(states.state) == [format(state, "03b") for state in range(8)]
    assert len(devices) == 8 * 6
    assert devices.groupby("state").weight.sum().tolist() == pytest.approx(NAND3_UNITS, abs=1e-12)


def test_contention_is_refused_with_cell_and_state(kit):
    cell = case(kit, "case_contention", "A", "0")
    assert estimate(cell, kit, 0, K_P).units == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(StructureError, match="^case_contention: state 1: contention, group VGND, VPWR, Y holds power and ground$"):
        estimate(cell, kit, 1, K_P)


def test_an_input_on_a_channel_terminal_is_refused(kit):
    cell = case(kit, "case_pass_gate", "AB", "A")
    with pytest.raises(StructureError, match="^case_pass_gate: state 00: input A is on a channel terminal"):
        estimate(cell, kit, 0, K_P)


def test_a_floating_output_is_refused_with_cell_and_state(kit):
    cell = case(kit, "case_missing_pullup", "AB", "!(A&B)")
    with pytest.raises(StructureError, match="^case_missing_pullup: state 10: floating output Y$"):
        estimate(cell, kit, 0b10, K_P)


def test_a_gate_net_that_is_never_driven_is_refused(kit):
    cell = case(kit, "case_undriven_gate", "A", "!A")
    with pytest.raises(StructureError, match="^case_undriven_gate: state 0: gate net An of XMN is never driven$"):
        estimate(cell, kit, 0, K_P)


def test_a_gate_net_in_a_floating_group_is_refused(kit):
    cell = case(kit, "case_floating_gate", "AB", "A&B")
    with pytest.raises(StructureError, match="^case_floating_gate: state 10: gate net mid of XMP2 floats$"):
        estimate(cell, kit, 0b10, K_P)


def test_a_strong_device_of_a_size_without_a_ratio_is_refused(kit):
    inverter = case(kit, "case_wide_inverter", "A", "!A")
    sizes = {("nmos", 0.42, 0.15): 1.0}
    assert estimate(inverter, kit, 1, K_P, sizes).exact_units == pytest.approx(1.0, abs=1e-12)
    message = "case_wide_inverter: state 0: no strong-inversion ratio for pmos 0.84 x 0.3 (XMP)"
    with pytest.raises(StructureError, match=f"^{re.escape(message)}$"):
        estimate(inverter, kit, 0, K_P, sizes)


def test_ihp_nand2_with_a_on_top_counts_and_ranks_as_on_sky130():
    ihp = get_kit("ihp-sg13g2")
    entry = read_library(ROOT / "cells" / "ihp-sg13g2" / "cells.toml")["fl_nand2_atop"]
    counts = units(load_netlist(entry, ihp, ROOT / "cells" / "ihp-sg13g2"), ihp)
    assert counts == pytest.approx({"00": 0.2, "01": 1.1, "10": 0.1, "11": 2.0}, rel=1e-12, abs=0)
    assert sorted(counts, key=counts.get, reverse=True) == ["11", "01", "00", "10"]
