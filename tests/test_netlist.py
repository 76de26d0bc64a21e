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
    ("port_order", r"port_order.spice:2: ports .* are not in the kit's order"),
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
