import pytest

from conftest import CASES, ROOT
from fixedleak.cells import load_netlist
from fixedleak.leakage.diffusion import (DiffusionError, end_diffusion, geometry_problems, rule_geometry, shared_diffusion,
                                 trails)
from fixedleak.kits import get_kit
from fixedleak.netlist import Transistor, read_cell, spice_number

EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
POLARITY = {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__pfet_01v8_hvt": "pmos"}


def extracted_devices(name):
    devices = []
    for number, line in enumerate((EXTRACTED / f"{name}.spice").read_text().splitlines(), start=1):
        if not line.startswith("X"):
            continue
        words = line.split()
        values = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
        devices.append(Transistor(words[0], POLARITY[words[5]], words[5], words[1], words[2], words[3], words[4],
                                  values["w"], values["l"], number, values["ad"], values["as"], values["pd"],
                                  values["ps"]))
    return devices


def device(name, drain, source, width=0.42, polarity="nmos"):
    return Transistor(name, polarity, "sky130_fd_pr__nfet_01v8", drain, "G", source, "VNB", width, 0.15, 0)


def test_an_end_diffusion_reaches_0_26_um_beyond_the_gate_and_a_shared_one_0_135_um(kit):
    assert end_diffusion(0.65, kit.end_diffusion) == pytest.approx((0.169, 1.82), rel=1e-12, abs=0)
    assert shared_diffusion(0.65, kit.shared_diffusion) == pytest.approx((0.08775, 0.92), rel=1e-12, abs=0)
    assert end_diffusion(1.0, kit.end_diffusion) == pytest.approx((0.26, 2.52), rel=1e-12, abs=0)


def test_the_top_nmos_of_the_kit_nand2_1_has_an_end_drain_and_a_shared_source(kit):
    top = next(device for device in extracted_devices("sky130_fd_sc_hd__nand2_1") if device.name == "X1")
    assert (top.drain, top.gate, top.source, top.width) == ("Y", "A", "a_113_47", 0.65)
    assert top.geometry == (0.169, 0.08775, 1.82, 0.92)
    assert rule_geometry([top, device("X2", "a_113_47", "VGND", 0.65)], kit)["X1"] == pytest.approx(top.geometry,
                                                                                                  rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
def test_the_rule_gives_every_diffusion_of_the_extracted_kit_cell(kit, name):
    devices = extracted_devices(name)
    geometry = rule_geometry(devices, kit)
    for found in devices:
        assert geometry[found.name] == pytest.approx(found.geometry, rel=1e-9, abs=0), found.name


def test_three_parallel_devices_make_one_row_with_two_shared_diffusions(kit):
    devices = [device(name, "Y", "VGND") for name in ("XA", "XB", "XC")]
    found = trails(devices, {"VGND"})
    assert len(found) == 1 and len(found[0]) == 7
    geometry = rule_geometry(devices, kit)
    ends = sum(value == pytest.approx(0.1092) for name in geometry for value in geometry[name][:2])
    assert ends == 2


@pytest.mark.parametrize("order", [1, -1])
def test_a_net_of_three_devices_with_four_odd_nets_takes_two_rows_in_either_order(kit, order):
    devices = [device("XP", "hub", "P"), device("XQ", "hub", "Q"), device("XR", "hub", "R")][::order]
    found = trails(devices, set())
    assert len(found) == 2
    assert sorted(item.name for trail in found for item in trail[1::2]) == ["XP", "XQ", "XR"]
    hub = sum(drain_area for drain_area, _, _, _ in rule_geometry(devices, kit).values())
    assert hub == pytest.approx(2 * 0.0567 + 0.1092, rel=1e-9, abs=0)


def test_a_device_with_its_drain_and_source_on_one_net_is_refused(kit):
    with pytest.raises(DiffusionError, match="device XL has its drain and source on one net, Y"):
        rule_geometry([device("XL", "Y", "Y")], kit)


def test_every_committed_cell_holds_the_geometry_of_the_rule(kit, entries):
    for entry in entries.values():
        assert geometry_problems(load_netlist(entry, kit, ROOT / "cells" / "sky130"), kit) == []


def test_a_netlist_whose_geometry_is_not_the_rule_is_named_with_the_rule_values(kit):
    cell = read_cell(CASES / "netlists" / "wrong_geometry.spice", kit, ("A", "B"), ("Y",))
    problems = geometry_problems(cell, kit)
    assert problems == [f"{cell.path}:6: XMNA has ad=0.1092 as=0.1092 pd=1.36 ps=1.36, "
                        "the diffusion rule gives ad=0.1092 as=0.0567 pd=1.36 ps=0.69"]


def test_every_ihp_diffusion_reaches_0_34_um_beyond_the_gate_as_in_the_kits_nand2_1():
    kit = get_kit("ihp-sg13g2")
    polarity = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    devices, given = [], {}
    for line in (ROOT / "tests" / "fixtures" / "ihp" / "sg13g2_nand2_1.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = {key: spice_number(value) for key, value in (word.split("=") for word in words[6:])}
        devices.append(Transistor(words[0], polarity[words[5]], words[5], words[1], words[2], words[3], words[4],
                                  values["w"] * 1e6, values["l"] * 1e6, 0))
        given[words[0]] = (values["ad"], values["as"], values["pd"], values["ps"])
    found = rule_geometry(devices, kit)
    # the stack node net1 is shared by XN0 and XN1, and the kit still gives each of them a whole 0.34 um
    assert given["XP0"][0] == 3.808e-13
    for name, (ad, source_area, pd, ps) in given.items():
        area_d, area_s, perimeter_d, perimeter_s = found[name]
        assert (area_d * 1e-12, area_s * 1e-12) == (pytest.approx(ad, rel=1e-9, abs=0),
                                                    pytest.approx(source_area, rel=1e-9, abs=0))
        assert (perimeter_d * 1e-6, perimeter_s * 1e-6) == (pytest.approx(pd, rel=1e-9, abs=0),
                                                           pytest.approx(ps, rel=1e-9, abs=0))
