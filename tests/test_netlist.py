import pytest

from conftest import CASES, ROOT
from fixedleak.decks import states_deck, subcircuit_lines
from fixedleak.kits import get_kit
from fixedleak.netlist import NetlistError, read_cell, spice_number

NETLISTS = CASES / "netlists"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"


def read(kit, name, inputs=("A", "B")):
    return read_cell(NETLISTS / f"{name}.spice", kit, inputs, ("Y",))


def test_good_file(kit):
    cell = read(kit, "fl_nand2_good")
    assert cell.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.name for device in cell.transistors] == ["XMPA", "XMPB", "XMNA", "XMNB"]
    top = cell.transistors[2]
    assert (top.polarity, top.drain, top.gate, top.source, top.bulk) == ("nmos", "Y", "A", "stack", "VNB")
    assert (top.width, top.length, top.line) == (0.42, 0.15, 6)
    assert cell.transistors[1].width == 0.42


@pytest.mark.parametrize("name, message", [
    ("no_subckt", r"no_subckt.spice:2: no .subckt before this line"),
    ("unknown_device", r"unknown_device.spice:5: unknown device model 'nokit_nmos'"),
    ("resistor", r"resistor.spice:4: unknown device 'R1'"),
    ("missing_port", r"missing_port.spice:2: .subckt missing_port is missing port VNB"),
    ("duplicate_device", r"duplicate_device.spice:6: duplicate device name xmna \(first at line 5\)"),
    ("garbled_width", r"garbled_width.spice:3: value of w is not a number: '0.4x'"),
    ("no_ends", r"no_ends.spice:2: .subckt no_ends has no .ends"),
    ("no_geometry", r"no_geometry.spice:4: transistor XMPB needs ps; without ad, as, pd and ps"),
])
def test_refused(kit, name, message):
    with pytest.raises(NetlistError, match=message):
        read(kit, name)


@pytest.mark.parametrize("name, message", [
    ("garbled_capacitor", r"garbled_capacitor.spice:12: value of capacitor Cw5 is not a number in farads: '8.548e-17x'"),
    ("capacitor_without_value", r"capacitor_without_value.spice:12: a capacitor needs name, two nets and a value"),
    ("loose_capacitor", r"loose_capacitor.spice:29: capacitor Cw22 joins a_113_48, which no transistor or port reaches"),
    ("negative_capacitor", r"negative_capacitor.spice:12: capacitor Cw5 has value -8.548e-17, not a positive"),
    ("duplicate_capacitor", r"duplicate_capacitor.spice:13: duplicate device name Cw5 \(first at line 12\)"),
])
def test_garbled_extracted_netlist_is_refused(kit, name, message):
    with pytest.raises(NetlistError, match=message):
        read(kit, name)


def test_extracted_kit_netlist_keeps_its_hvt_pmos_geometry_and_wiring_capacitors(kit):
    cell = read_cell(EXTRACTED / "sky130_fd_sc_hd__nand2_1.spice", kit, ("A", "B"), ("Y",))
    assert [device.model for device in cell.transistors] == ["sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8",
                                                             "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert [device.polarity for device in cell.transistors] == ["pmos", "nmos", "nmos", "pmos"]
    assert cell.transistors[0].geometry == (0.26, 0.135, 2.52, 1.27)
    assert len(cell.capacitors) == 23
    assert (cell.capacitors[0].first, cell.capacitors[0].second, cell.capacitors[0].value) == ("A", "B", 5.096e-17)
    assert sum(capacitor.value for capacitor in cell.capacitors) == pytest.approx(1.97431e-15, rel=1e-6, abs=0)


def test_every_deck_keeps_the_wiring_capacitors(kit, corner):
    cell = read_cell(EXTRACTED / "sky130_fd_sc_hd__nand2_1.spice", kit, ("A", "B"), ("Y",))
    for text in ("\n".join(subcircuit_lines(cell)), states_deck(cell, kit, corner)):
        lines = text.splitlines()
        assert "Cw0 A B 5.096e-17" in lines
        assert "Cw22 Y a_113_47 9.37e-18" in lines
        assert sum(line.startswith("Cw") for line in lines) == 23


def test_ports_keep_the_order_of_the_subckt_line(kit):
    cell = read(kit, "port_order")
    assert cell.ports == ("A", "B", "VPWR", "VPB", "VNB", "VGND", "Y")
    assert subcircuit_lines(cell)[0] == ".subckt port_order A B VPWR VPB VNB VGND Y"


def test_the_sky130_order_of_inputs_then_supplies_then_output_still_reads(kit):
    cell = read_cell(EXTRACTED / "sky130_fd_sc_hd__nand2_1.spice", kit, ("A", "B"), ("Y",))
    assert cell.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_every_own_sky130_cell_has_the_inputs_then_the_supplies_then_the_output_as_ports(kit, entries):
    for name, entry in entries.items():
        cell = read_cell(ROOT / "cells" / "sky130" / f"{name}.spice", kit, entry.inputs, (entry.output,))
        assert cell.ports == entry.inputs + ("VGND", "VNB", "VPB", "VPWR", entry.output), name


@pytest.mark.parametrize("name, message", [
    ("sg13g2_no_output", r"sg13g2_no_output.spice:2: .subckt sg13g2_no_output is missing port Y$"),
    ("sg13g2_repeated_port", r"sg13g2_repeated_port.spice:2: .subckt sg13g2_repeated_port has port A more than once"),
    ("sg13g2_extra_port", r"sg13g2_extra_port.spice:2: .subckt sg13g2_extra_port has port VNB, which is none of the "
                          r"inputs, supplies and output A B VDD VSS Y"),
    ("sg13g2_garbled_layout", r"sg13g2_garbled_layout.spice:4: transistor X1 has pre_layout=2, which the kit's "
                              r"subcircuits take as 0 or 1 only"),
    ("sg13g2_rf_device", r"sg13g2_rf_device.spice:5: transistor X2 has parameters rfmode, which are not read"),
    ("sg13g2_garbled_width", r"sg13g2_garbled_width.spice:6: value of w is not a number: '1.12uu'"),
])
def test_a_garbled_copy_of_an_extracted_sg13g2_cell_is_refused_naming_file_and_line(ihp_kit, name, message):
    with pytest.raises(NetlistError, match=message):
        read(ihp_kit, name)


def test_a_port_that_the_cell_record_names_twice_is_refused(ihp_kit):
    with pytest.raises(NetlistError, match=r"sg13g2_nand2_1.spice:2: .subckt sg13g2_nand2_1 cannot be read, because "
                                           r"the cell record names A more than once"):
        read_cell(EXTRACTED / "sg13g2_nand2_1.spice", ihp_kit, ("A", "B"), ("A",))


def test_pre_layout_is_refused_on_a_sky130_device(kit, tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__nand2_1.spice"
    path.write_text((EXTRACTED / path.name).read_text().replace("w=0.65 l=0.15", "w=0.65 l=0.15 pre_layout=0", 1))
    with pytest.raises(NetlistError, match=r"sky130_fd_sc_hd__nand2_1.spice:4: transistor X1 has parameters "
                                           r"pre_layout, which are not read"):
        read_cell(path, kit, ("A", "B"), ("Y",))


def test_missing_file(kit):
    with pytest.raises(NetlistError, match="cell file not found"):
        read(kit, "absent")


def test_input_missing_from_ports(kit):
    with pytest.raises(NetlistError, match="missing port C"):
        read(kit, "fl_nand2_good", inputs=("A", "B", "C"))


@pytest.mark.parametrize("text, value", [("0.15u", 1.5e-7), ("130.00n", 1.3e-7), ("3.808e-13", 3.808e-13),
                                         ("2.92e-06", 2.92e-6), ("1meg", 1e6), ("2.5", 2.5), ("5f", 5e-15)])
def test_spice_numbers_take_their_suffix(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["0.15x", "u", "1.2.3", ""])
def test_a_garbled_spice_number_is_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_an_ihp_cell_is_read_in_metres_held_in_micrometres_and_written_in_metres(ihp_nand2):
    cell = ihp_nand2
    assert cell.ports == ("A", "B", "VDD", "VSS", "Y")
    top = cell.transistors[2]
    assert (top.width, top.length) == (pytest.approx(0.15, rel=1e-12, abs=0), pytest.approx(0.13, rel=1e-12, abs=0))
    assert top.geometry == pytest.approx((0.051, 0.051, 0.98, 0.98), rel=1e-12, abs=0)
    assert top.parameters() == "w=1.5e-07 l=1.3e-07 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07"
    assert cell.transistors[0].model == "sg13_lv_pmos" and cell.transistors[0].bulk == "VDD"


def test_an_ihp_width_in_metres_is_held_as_the_micrometres_it_names():
    # 0.45e-6 times 1e6 is 0.44999999999999996, which would match no size of the single-device table
    kit = get_kit("ihp-sg13g2")
    cell = read_cell(CASES / "ihp" / "fl_inv.spice", kit, ("A",), ("Y",))
    pmos = cell.transistors[0]
    assert (pmos.width, pmos.length, pmos.drain_area, pmos.drain_perimeter) == (0.45, 0.13, 0.153, 1.58)
    assert pmos.parameters() == "w=4.5e-07 l=1.3e-07 ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06"
