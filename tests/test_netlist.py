import pytest

from conftest import CASES
from fixedleak.netlist import NetlistError, read_cell

NETLISTS = CASES / "netlists"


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


def test_missing_file(kit):
    with pytest.raises(NetlistError, match="cell file not found"):
        read(kit, "absent")


def test_input_missing_from_ports(kit):
    with pytest.raises(NetlistError, match="missing port C"):
        read(kit, "fl_nand2_good", inputs=("A", "B", "C"))
