import tomllib

import pandas as pd
import pytest

from fixedleak import study
from fixedleak.cells import load_netlist, read_library, when_string
from fixedleak.checks import power
from fixedleak.checks.mapping import design_files, map_design
from fixedleak.checks.power import (AGREEMENT, Comparison, PowerError, activity_lines, compare, parse_report,
                                    power_designs, propagate, read_probability_sets, run_sta)
from fixedleak.kits import get_kit
from fixedleak.library.liberty import write_library
from fixedleak.library.reader import read_liberty_cells
from fixedleak.verilog import read_verilog

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
NETLISTS = CASES / "power"
# leakage_power values of fl_nand2_atop in the committed sample, in pW
NAND2 = {"00": 0.00524794, "01": 0.0552223, "10": 0.0422003, "11": 45.4424}
INVERTER = {"0": 0.0552223, "1": 532.654}


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


def test_propagation_through_an_inverter_and_a_nand2_by_hand(cells):
    design = read_verilog(NETLISTS / "chain.v", "chain")
    nets, leakage = propagate(design, cells, {"a": 0.3, "b": 0.6})
    assert nets["inverted"] == pytest.approx(0.7, abs=1e-15)
    assert nets["y"] == pytest.approx(1 - 0.7 * 0.6, abs=1e-15)
    assert leakage["u_inv"] == pytest.approx((0.7 * INVERTER["0"] + 0.3 * INVERTER["1"]) * 1e-12, rel=1e-12, abs=0)
    nand = 0.3 * 0.4 * NAND2["00"] + 0.3 * 0.6 * NAND2["01"] + 0.7 * 0.4 * NAND2["10"] + 0.7 * 0.6 * NAND2["11"]
    assert leakage["u_nand"] == pytest.approx(nand * 1e-12, rel=1e-12, abs=0)


def test_report_power_of_one_nand2_against_the_hand_sum(cells, tmp_path):
    # P(A) 0.3 and P(B) 0.6: !A&!B 0.28, !A&B 0.42, A&!B 0.12, A&B 0.18
    hand = (0.28 * NAND2["00"] + 0.42 * NAND2["01"] + 0.12 * NAND2["10"] + 0.18 * NAND2["11"]) * 1e-12
    design = read_verilog(NETLISTS / "nand2.v", "nand2")
    comparison = compare(design, cells, LIBERTY, "hand", {"a": 0.3, "b": 0.6}, tmp_path)
    assert comparison.python_total == pytest.approx(hand, rel=1e-12, abs=0)
    assert comparison.sta_total == pytest.approx(hand, rel=AGREEMENT, abs=0)
    assert comparison.instances["u_nand"][0] == pytest.approx(hand, rel=AGREEMENT, abs=0)


def test_report_power_of_the_chain_agrees_per_instance(cells, tmp_path):
    design = read_verilog(NETLISTS / "chain.v", "chain")
    comparison = compare(design, cells, LIBERTY, "hand", {"a": 0.3, "b": 0.6}, tmp_path)
    # OpenSTA carries the duty of a through the inverter's arc to u_nand/A
    assert comparison.passes and set(comparison.instances) == {"u_inv", "u_nand"}
    assert "get_pins" not in (tmp_path / "activity.tcl").read_text()


def test_opensta_fails_on_a_design_with_a_cell_missing_from_the_liberty(tmp_path):
    design = read_verilog(NETLISTS / "missing_cell.v", "missing_cell")
    with pytest.raises(PowerError, match="OpenSTA: .*(Warning|Error)"):
        run_sta(design, LIBERTY, [], tmp_path)


def test_an_opensta_warning_fails_the_check(cells, tmp_path):
    design = read_verilog(NETLISTS / "nand2.v", "nand2")
    nets, _ = propagate(design, cells, {"a": 0.5, "b": 0.5})
    lines = activity_lines(design, cells, nets) + ["set_power_activity -pins [get_pins {u_nand/Q}] -density 0 -duty 0.5"]
    with pytest.raises(PowerError, match="nand2: OpenSTA: .*Warning"):
        run_sta(design, LIBERTY, lines, tmp_path)


def test_only_the_primary_inputs_take_a_duty(cells):
    design = read_verilog(NETLISTS / "chain.v", "chain")
    nets, _ = propagate(design, cells, {"a": 0.25, "b": 0.5})
    assert activity_lines(design, cells, nets) == [
        "set_power_activity -input_ports [get_ports {a}] -density 0 -duty 0.25",
        "set_power_activity -input_ports [get_ports {b}] -density 0 -duty 0.5",
    ]


def test_bus_bits_are_nets_of_their_own(cells):
    design = read_verilog(NETLISTS / "bus.v", "bus")
    assert design.inputs == ("a[1]", "a[0]")
    nets, _ = propagate(design, cells, {"a[1]": 0.9, "a[0]": 0.2})
    assert (nets["y[1]"], nets["y[0]"]) == (pytest.approx(0.1), pytest.approx(0.8))


def test_probabilities_for_unknown_or_missing_inputs_fail(cells):
    design = read_verilog(NETLISTS / "nand2.v", "nand2")
    with pytest.raises(PowerError, match="unknown inputs c and none for b"):
        propagate(design, cells, {"a": 0.5, "c": 0.5})


@pytest.fixture
def designs():
    return {"nand2": read_verilog(NETLISTS / "nand2.v", "nand2")}


def sets_file(tmp_path, text):
    path = tmp_path / "sets.toml"
    path.write_text(text)
    return path


def test_a_set_gives_its_default_and_the_named_inputs(tmp_path, designs):
    sets = read_probability_sets(sets_file(tmp_path, "[odd]\ndefault = 0\nnand2 = { b = 1 }\n"), designs)
    assert sets["odd"]["nand2"] == {"a": 0.0, "b": 1.0}


@pytest.mark.parametrize("text, words", [
    ("[odd]\ndefault = 1.01\n", r"\[odd\] default: probability 1.01 lies outside 0 to 1"),
    ("[odd]\ndefault = 0.5\nnand2 = { b = -0.01 }\n", r"\[odd\] nand2.b: probability -0.01 lies outside 0 to 1"),
    ("[odd]\ndefault = 0.5\nnand2 = { c = 0.5 }\n", r"\[odd\] nand2.c: unknown input of nand2"),
    ("[odd]\ndefault = 0.5\nnand9 = { a = 0.5 }\n", r"\[odd\] nand9: unknown design"),
    ("[odd]\nnand2 = { a = 0.5 }\n", r"\[odd\]: no default probability"),
    ("[odd]\ndefault = '0.5'\n", r"probability '0.5' is not a number"),
    ("[odd\n", r"sets.toml"),
    ("", r"no probability set"),
])
def test_a_bad_probability_set_is_refused_naming_the_entry(tmp_path, designs, text, words):
    with pytest.raises(PowerError, match=words):
        read_probability_sets(sets_file(tmp_path, text), designs)


REPORT = """Group                          Internal          Switching            Leakage              Total
                                  Power              Power              Power              Power (Watts)
------------------------------------------------------------------------------------------------
Combinational        0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 1.000000000000e-11 100.0%
------------------------------------------------------------------------------------------------
Total                0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 1.000000000000e-11 100.0%
                                   0.0%               0.0%             100.0%
           Internal          Switching            Leakage              Total
              Power              Power              Power              Power (Watts)
----------------------------------------------------------------------------
 0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 1.000000000000e-11 u_nand
"""


def test_a_report_is_read_row_by_row(designs):
    assert parse_report(REPORT, designs["nand2"], "case") == (1e-11, {"u_nand": 1e-11})


@pytest.mark.parametrize("change, words", [
    (lambda text: text + "power is fine\n", "unparsed line 'power is fine'"),
    (lambda text: text.replace("Total ", "Totals"), "unparsed line"),
    (lambda text: text.replace("Total                0.0", "Sum                  0.0"), "unparsed line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")), "no Total row"),
    (lambda text: text.replace(" u_nand", " u_other"), "instances missing from the report u_nand"),
    (lambda text: text + text.splitlines()[-1] + "\n", "instance u_nand is reported twice"),
    (lambda text: text.replace("0.000000000000e+00 0.000000000000e+00 1.0", "0.000000000000e+00 1.000000000000e-15 1.0"),
     "switching power"),
])
def test_a_garbled_report_fails(designs, change, words):
    with pytest.raises(PowerError, match=words):
        parse_report(change(REPORT), designs["nand2"], "case")


@pytest.mark.parametrize("ratio, passes", [(1 + 0.99e-6, True), (1 + 1.01e-6, False), (1 - 1.01e-6, False)])
def test_the_agreement_bound(ratio, passes):
    comparison = Comparison("nand2", "odd", 1e-11, 1e-11, {"u_nand": (1e-11 * ratio, 1e-11)})
    assert comparison.passes is passes


@pytest.mark.parametrize("ratio, passes", [(1 + 0.99e-6, True), (1 + 1.01e-6, False), (1 - 1.01e-6, False)])
def test_the_agreement_bound_on_the_total_alone(ratio, passes):
    comparison = Comparison("nand2", "odd", 1e-11 * ratio, 1e-11, {"u_nand": (1e-11, 1e-11)})
    assert comparison.worst_error == pytest.approx(abs(ratio - 1), rel=1e-6)
    assert comparison.passes is passes


@pytest.mark.parametrize("total, instance, passes", [
    (0.5e-6, 1.01e-6, False), (1.01e-6, 0.5e-6, False), (0.5e-6, 0.99e-6, True), (0.99e-6, 0.5e-6, True),
])
def test_the_larger_of_the_total_and_instance_errors_decides_in_either_order(total, instance, passes):
    comparison = Comparison("nand2", "odd", 1e-11 * (1 + total), 1e-11, {"u_nand": (1e-11 * (1 + instance), 1e-11)})
    assert comparison.worst_error == pytest.approx(max(total, instance), rel=1e-6)
    assert comparison.passes is passes


@pytest.mark.parametrize("first, second, worst", [(1.5, 1.0, "u_first"), (1.0, 1.5, "u_second")])
def test_the_worst_instance_in_either_order(first, second, worst):
    instances = {"u_first": (1e-11 * (1 + first * 1e-7), 1e-11), "u_second": (1e-11 * (1 + second * 1e-7), 1e-11)}
    comparison = Comparison("pair", "odd", 2e-11, 2e-11, instances)
    assert comparison.worst_instance == worst
    assert comparison.worst_error == pytest.approx(1.5e-7, rel=1e-6)


@pytest.fixture(scope="module")
def mapped_designs(cells, tmp_path_factory):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = tmp_path_factory.mktemp("mapped")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        for design in design_files():
            map_design(design, LIBERTY, study.run_folder(kit, corner, "mapping") / design.stem)
        return power_designs(kit, corner, cells, folder / "power")


def test_the_committed_probability_sets_read_for_every_mapped_design(mapped_designs):
    sets = read_probability_sets(power.PROBABILITY_SETS, mapped_designs)
    table = tomllib.loads(power.PROBABILITY_SETS.read_text())
    assert set(sets) == {"uniform", "mostly_high", "mostly_low", "spread"}
    assert set(mapped_designs) == {power.EVERY_CELL} | {path.stem for path in design_files()}
    for set_name, entries in table.items():
        for name, design in mapped_designs.items():
            chances = entries.get(name, {})
            assert sets[set_name][name] == {net: chances.get(net, entries["default"]) for net in design.inputs}
    assert {name for entries in table.values() for name in entries if name != "default"} <= set(mapped_designs)


@pytest.mark.parametrize("entry, bad, words", [
    ('"a[1]" = 0.1', '"a[2]" = 0.1', r"\[spread\] comparator.a\[2\]: unknown input of comparator"),
    ("choose_second = 0.9", "choose_second = 1.01", r"\[spread\] parity_select.choose_second: probability 1.01 lies "
                                                    "outside 0 to 1"),
    ('"b[0]" = 0.05', '"b[0]" = -0.01', r"\[spread\] adder_slice.b\[0\]: probability -0.01 lies outside 0 to 1"),
    ("comparator = {", "comparators = {", r"\[spread\] comparators: unknown design"),
])
def test_a_bad_design_entry_in_a_copy_of_the_committed_sets_fails(mapped_designs, tmp_path, entry, bad, words):
    text = power.PROBABILITY_SETS.read_text()
    assert text.count(entry) == 1
    with pytest.raises(PowerError, match=words):
        read_probability_sets(sets_file(tmp_path, text.replace(entry, bad)), mapped_designs)


def leakage_only_library(kit, corner, folder):
    entries = {name: entry for name, entry in read_library(ROOT / "cells" / "sky130" / "cells.toml").items()
               if name in ("fl_inv", "fl_nand2_atop")}
    netlists = {name: load_netlist(entry, kit, ROOT / "cells" / "sky130") for name, entry in entries.items()}
    rows = [{"cell": "fl_inv", "when": when, "p_total": value * 1e-12} for when, value in (("!A", INVERTER["0"]),
                                                                                           ("A", INVERTER["1"]))]
    rows += [{"cell": "fl_nand2_atop", "when": when_string(("A", "B"), state), "p_total": NAND2[bits] * 1e-12}
             for state, bits in enumerate(("00", "01", "10", "11"))]
    return write_library(kit, corner, entries, netlists, pd.DataFrame(rows), folder / "leakage_only.lib", "test")


def test_without_arcs_each_pin_on_a_net_of_an_untimed_cell_takes_its_duty(kit, corner, tmp_path):
    path = leakage_only_library(kit, corner, tmp_path)
    cells = read_liberty_cells(path)
    assert not cells["fl_inv"].carries_duty and cells["fl_inv"].timed_inputs == ()
    design = read_verilog(NETLISTS / "chain.v", "chain")
    nets, _ = propagate(design, cells, {"a": 0.3, "b": 0.6})
    assert activity_lines(design, cells, nets)[2:] == [
        "set_power_activity -pins [get_pins {u_nand/A}] -density 0 -duty 0.7"]
    comparison = compare(design, cells, path, "hand", {"a": 0.3, "b": 0.6}, tmp_path / "sta")
    assert comparison.passes


def test_with_arcs_the_committed_cells_carry_duty(cells):
    assert cells["fl_inv"].carries_duty and cells["fl_o21ai_parfoot"].timed_inputs == ("A1", "A2", "B1")
