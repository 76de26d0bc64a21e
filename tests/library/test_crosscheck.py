import pandas as pd
import pytest

from conftest import CASES, ROOT
from fixedleak.library import crosscheck
from fixedleak.cells import CellEntry, CellError, read_library
from fixedleak.library.crosscheck import (CrossCheckError, kit_cell_text, kit_conditions, kit_states, leakage_ratio, lef_areas,
                                  load_kit_cells)
from fixedleak.decks import states_deck, subcircuit_lines
from fixedleak.library.crosscheck_report import kit_leakage_lines, largest_term, unshipped_lines
from fixedleak.library.liberty import LibertyError
from fixedleak.report import ReportError
from fixedleak.study import CellError as StudyCellError, load_cells

FOLDER = CASES / "crosscheck"
KIT_LIBERTY = FOLDER / "kit.lib"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
RECORD = {"command": "fixedleak kit --kit sky130 --corner tt_025C_1v80", "commit": "0000000", "date": "2026-01-01"}


def nand2(name):
    return CellEntry(name, ("A", "B"), "Y", "!(A&B)", "nand2", (), None)


def states(name, values):
    whens = ["!A&!B", "!A&B", "A&!B", "A&B"]
    return pd.DataFrame({"cell": name, "when": whens, "p_total": values, "gmin_change": [1e-5, 2e-5, 3e-5, 4e-5],
                         "i_gate": 0.0, "i_sub": [value / 1.8 * 0.75 for value in values],
                         "i_gidl": [value / 1.8 * 0.15 for value in values], "i_impact": 0.0,
                         "i_junction": [value / 1.8 * 0.10 for value in values]})


def test_area_is_the_lef_size():
    areas = lef_areas(FOLDER / "cells.lef", ["case_inv", "case_inv_wide"])
    assert areas == {"case_inv": pytest.approx(1.38 * 2.72, rel=1e-12, abs=0),
                     "case_inv_wide": pytest.approx(2.3 * 2.72, rel=1e-12, abs=0)}


def test_a_macro_without_size_or_missing_fails():
    with pytest.raises(CrossCheckError, match="MACRO case_nosize has no SIZE"):
        lef_areas(FOLDER / "cells.lef", ["case_nosize"])
    with pytest.raises(CrossCheckError, match="no MACRO case_absent"):
        lef_areas(FOLDER / "cells.lef", ["case_absent"])


def test_kit_states_are_read_in_watts_by_pin_name_whatever_the_pin_order():
    found = kit_states(KIT_LIBERTY, {name: nand2(name) for name in ("case_nand2", "case_nand2_swapped")})
    for name in ("case_nand2", "case_nand2_swapped"):
        assert found[name, "!A&B"] == pytest.approx(0.4e-12, rel=1e-12, abs=0)
        assert found[name, "A&!B"] == pytest.approx(0.25e-12, rel=1e-12, abs=0)
        assert found[name, "!A&!B"] == pytest.approx(0.025e-12, rel=1e-12, abs=0)


def test_only_the_named_cells_reach_the_parser():
    text = kit_cell_text(KIT_LIBERTY, ["case_nand2_swapped"])
    assert 'cell ("case_nand2_swapped")' in text and "case_nand2\"" not in text
    assert "leakage_power_unit : \"1nW\";" in text


def test_a_state_that_the_kit_lacks_fails():
    with pytest.raises(LibertyError, match=r"cell case_nand2_short: state 10 of A B is covered by none"):
        kit_states(KIT_LIBERTY, {"case_nand2_short": nand2("case_nand2_short")})


def test_a_cell_that_the_kit_lacks_or_a_group_that_never_closes_fails(tmp_path):
    with pytest.raises(CrossCheckError, match="no cell case_absent"):
        kit_states(KIT_LIBERTY, {"case_absent": nand2("case_absent")})
    cut = tmp_path / "cut.lib"
    cut.write_text(KIT_LIBERTY.read_text()[:600])
    with pytest.raises(CrossCheckError, match="cell case_nand2: the group does not close"):
        kit_states(cut, {"case_nand2": nand2("case_nand2")})
    unitless = tmp_path / "unitless.lib"
    unitless.write_text(KIT_LIBERTY.read_text().replace('leakage_power_unit : "1nW";', ""))
    with pytest.raises(CrossCheckError, match="no leakage_power_unit"):
        kit_states(unitless, {"case_nand2": nand2("case_nand2")})


def test_kit_conditions_are_read_and_their_absence_fails(tmp_path):
    assert kit_conditions(KIT_LIBERTY) == {"nom_temperature": 25.0, "nom_voltage": 1.8}
    bare = tmp_path / "bare.lib"
    bare.write_text(KIT_LIBERTY.read_text().replace("nom_voltage : 1.8000000000;", ""))
    with pytest.raises(CrossCheckError, match="no nom_voltage"):
        kit_conditions(bare)


def test_ratio_of_one_state_is_the_hand_quotient(kit, corner):
    # 0.20487 pW from the project against 0.0004 nW from the kit is 0.20487 / 0.4 = 0.512175
    entry = nand2("case_nand2")
    shipped = kit_states(KIT_LIBERTY, {"case_nand2": entry})
    netlist = load_kit_cells(kit, ["sky130_fd_sc_hd__nand2_1"], EXTRACTED)[1]["sky130_fd_sc_hd__nand2_1"]
    table = states("case_nand2", [1.758e-14, 2.0487e-13, 1.5708e-13, 5.4136e-12])
    lines = kit_leakage_lines(kit, corner, RECORD, table, shipped, {"case_nand2": netlist}, "kit.lib",
                              kit_conditions(KIT_LIBERTY))
    text = "\n".join(lines)
    # i_sub, i_gidl and i_junction are 0.75, 0.15 and 0.10 of 0.20487 pW over 1.8 V
    assert ("| case_nand2 | !A&B | 0 | 0.08536 | 0.01707 | 0 | 0.01138 | 0.2049 | 0.4 | 0.512 | i_sub 75.0% |"
            in text.splitlines())
    assert leakage_ratio(2.0487e-13, 0.4e-12) == pytest.approx(0.512175, rel=1e-6, abs=0)
    assert "p_total moves by at most 0.004% at 1e-20" in text


def test_a_state_missing_from_the_kit_fails_the_report(kit, corner):
    shipped = kit_states(KIT_LIBERTY, {"case_nand2": nand2("case_nand2")})
    del shipped["case_nand2", "A&B"]
    with pytest.raises(ReportError, match="cell case_nand2 has no leakage_power for state A&B"):
        kit_leakage_lines(kit, corner, RECORD, states("case_nand2", [1e-14, 2e-13, 1.5e-13, 5e-12]), shipped, {},
                          "kit.lib", kit_conditions(KIT_LIBERTY))


def test_a_corner_that_the_kit_does_not_ship_gives_the_states_without_a_comparison(kit):
    corner = kit.corner("tt_125C_1v80")
    assert corner.name not in kit.kit_library.liberty
    lines = unshipped_lines(kit, corner, RECORD, states("case_nand2", [1.758e-14, 2.0487e-13, 1.5708e-13, 5.4136e-12]))
    text = "\n".join(lines)
    assert "ships no Liberty of sky130_fd_sc_hd at tt_125C_1v80, so the states are not compared" in text
    assert "| case_nand2 | !A&B | 0 | 0.08536 | 0.01707 | 0 | 0.01138 | 0.2049 | i_sub 75.0% |" in text.splitlines()
    assert "ratio" not in text


@pytest.mark.parametrize("project, shipped", [(0.0, 1e-13), (1e-13, 0.0), (float("nan"), 1e-13)])
def test_a_ratio_of_no_leakage_fails(project, shipped):
    with pytest.raises(CrossCheckError, match="is not a ratio of two leakage powers"):
        leakage_ratio(project, shipped)


def test_kit_cells_without_their_extraction_name_the_command(kit, tmp_path):
    with pytest.raises(FileNotFoundError, match=r"run signoff extract signoff/sky130_fd_sc_hd.toml "
                                                r"sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1"):
        load_kit_cells(kit, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"], tmp_path)
    with pytest.raises(CellError, match="unknown cell nokit_inv"):
        load_kit_cells(kit, ["nokit_inv"], tmp_path)


def test_the_kit_record_lists_the_hvt_pmos_of_the_kit_cells_only(kit):
    device = kit.devices["sky130_fd_pr__pfet_01v8_hvt"]
    assert (device.polarity, device.own_cells) == ("pmos", False)
    assert "sky130_fd_pr__pfet_01v8_hvt" not in kit.own_devices
    assert crosscheck.library_name(kit, kit.corner("tt_025C_1v80")) == "fixedleak_sky130_fd_sc_hd_tt_025C_1v80"


def test_an_own_cell_on_the_hvt_pmos_is_refused(kit, tmp_path, monkeypatch):
    folder = tmp_path / "sky130"
    folder.mkdir()
    text = (ROOT / "cells" / "sky130" / "fl_inv.spice").read_text()
    (folder / "fl_inv.spice").write_text(text.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_hvt "))
    (folder / "cells.toml").write_text('[fl_inv]\ninputs = ["A"]\noutput = "Y"\nfunction = "!A"\nfootprint = "inv"\n')
    monkeypatch.setattr("fixedleak.study.cell_folder", lambda kit: folder)
    with pytest.raises(StudyCellError, match="fl_inv: device XMP is a sky130_fd_pr__pfet_01v8_hvt, which only the kit's"):
        load_cells(kit)


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_and_highest_ratio_are_picked_in_either_order(kit, corner, reverse):
    shipped = kit_states(KIT_LIBERTY, {"case_nand2": nand2("case_nand2")})
    table = states("case_nand2", [0.02e-12, 0.8e-12, 0.1e-12, 8.0e-12])
    if reverse:
        table = table.iloc[::-1].reset_index(drop=True)
    text = "\n".join(kit_leakage_lines(kit, corner, RECORD, table, shipped, {}, "kit.lib", kit_conditions(KIT_LIBERTY)))
    # ratios 0.8, 2.0, 0.4 and 1.0 for !A&!B, !A&B, A&!B and A&B
    assert "| case_nand2 | 0.400 (A&!B) | 2.000 (!A&B) | 0.900 |" in text.splitlines()
    assert "the ratio runs from 0.400 to 2.000, with a median of 0.900" in text


@pytest.mark.parametrize("gidl, sub, term, share", [(0.6, 0.4, "i_gidl", 0.6), (0.4, 0.6, "i_sub", 0.6)])
def test_the_largest_term_of_a_state_in_either_order(gidl, sub, term, share):
    row = pd.Series({"cell": "case_nand2", "when": "A&B", "i_gate": 0.0, "i_sub": sub * 1e-12, "i_gidl": gidl * 1e-12,
                     "i_impact": 0.0, "i_junction": 0.0})
    found, fraction = largest_term(row)
    assert found == term and fraction == pytest.approx(share, rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [(0.0, 0.0), (float("nan"), 1e-12), (-1e-15, 1e-12)])
def test_terms_that_are_no_split_of_a_current_fail_the_report(values):
    row = pd.Series({"cell": "case_nand2", "when": "A&B", "i_gate": 0.0, "i_sub": values[1], "i_gidl": values[0],
                     "i_impact": 0.0, "i_junction": 0.0})
    with pytest.raises(ReportError, match="case_nand2 state A&B: the terms .* are not a split of a current"):
        largest_term(row)


def test_the_extracted_sg13g2_nand2_keeps_y_first_with_the_nmos_at_y_gated_by_a(ihp_kit):
    cell = load_kit_cells(ihp_kit, ["sg13g2_nand2_1"], EXTRACTED)[1]["sg13g2_nand2_1"]
    nmos = {device.gate: (device.drain, device.source) for device in cell.transistors if device.polarity == "nmos"}
    assert nmos == {"A": ("Y", "net1"), "B": ("net1", "VSS")}, f"the NMOS of sg13g2_nand2_1 read as {nmos}"
    assert (cell.ports, cell.inputs, cell.outputs) == (("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",))
    top = cell.transistors[1]
    assert (top.width, top.length) == (0.74, 0.13)
    assert top.geometry == (0.2516, 0.1406, 2.16, 1.12)
    assert [device.switches for device in cell.transistors] == [(("pre_layout", 0.0),)] * 4
    assert len(cell.capacitors) == 12


def test_every_deck_of_an_extracted_sg13g2_cell_keeps_pre_layout_and_the_wiring_capacitors(ihp_kit, ihp_corner):
    cell = load_kit_cells(ihp_kit, ["sg13g2_nand2_1"], EXTRACTED)[1]["sg13g2_nand2_1"]
    lines = subcircuit_lines(cell)
    assert lines[0] == ".subckt sg13g2_nand2_1 Y A B VDD VSS"
    assert lines[2] == ("X1 Y A net1 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 ad=2.516e-13 as=1.406e-13 pd=2.16e-06 "
                        "ps=1.12e-06 pre_layout=0")
    deck = states_deck(cell, ihp_kit, ihp_corner).splitlines()
    assert sum("pre_layout=0" in line for line in deck) == 4
    assert "Cw11 Y net1 1.478e-17" in deck


def test_the_sg13g2_kit_states_are_read_by_whens_that_name_the_output_or_cover_two_states(ihp_kit, ihp_corner):
    # the kit's typ 1.20 V 25 °C Liberty gives inv_1 "A&!Y" 82.469 pW and nor3_1 "B&C" 87.8155 pW
    path = ihp_kit.resolve(ihp_kit.kit_library.liberty[ihp_corner.name])
    entries = read_library(ROOT / "cells" / "sg13g2_stdcell" / "cells.toml")
    found = kit_states(path, {name: entries[name] for name in ("sg13g2_inv_1", "sg13g2_nor3_1")})
    assert found["sg13g2_inv_1", "A"] == pytest.approx(82.469e-12, rel=1e-12, abs=0)
    assert found["sg13g2_nor3_1", "!A&B&C"] == found["sg13g2_nor3_1", "A&B&C"] == pytest.approx(87.8155e-12,
                                                                                               rel=1e-12, abs=0)
    assert len(found) == 10


def test_a_when_whose_output_level_is_against_the_function_covers_no_state():
    entry = CellEntry("case_inv_output_against_function", ("A",), "Y", "!A", "inv", (), None)
    with pytest.raises(LibertyError, match=r"case_inv_output_against_function: state 0 of A is covered by none"):
        kit_states(KIT_LIBERTY, {entry.name: entry})


def test_the_area_of_a_sg13g2_cell_is_its_lef_size(ihp_kit, ihp_corner):
    # SIZE 1.92 BY 3.78 in the kit's LEF
    areas = lef_areas(ihp_kit.resolve(ihp_kit.kit_library.lef), ["sg13g2_nand2_1"])
    assert areas == {"sg13g2_nand2_1": pytest.approx(1.92 * 3.78, rel=1e-12, abs=0)}
    assert crosscheck.library_name(ihp_kit, ihp_corner) == "fixedleak_sg13g2_stdcell_tt_025C_1v20"
