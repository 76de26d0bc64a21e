import pytest

from conftest import ROOT
from fixedleak.cells import CellEntry
from fixedleak.decks import states_deck
from fixedleak.jobs import Job, run_job
from fixedleak.kits import get_kit
from fixedleak.leakage.devices import Size, device_deck, device_name, terminal_net
from fixedleak.leakage.direct import bulk_split, state_tables
from fixedleak.netlist import Transistor, read_cell
from fixedleak.rawfile import read_raw

NOR3 = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__nor3_1.spice"


@pytest.fixture(scope="module")
def sky130():
    kit = get_kit("sky130")
    return kit, kit.corner("tt_025C_1v80")


@pytest.fixture(scope="module")
def nor3_state_111(sky130, tmp_path_factory):
    kit, corner = sky130
    cell = read_cell(NOR3, kit, ("A", "B", "C"), ("Y",))
    job = Job("states", tmp_path_factory.mktemp("nor3_1"), states_deck(cell, kit, corner), kit)
    run_job(job)
    entry = CellEntry(cell.name, ("A", "B", "C"), "Y", "!(A|B|C)", "nor3", (), None)
    states, devices, failures = state_tables(cell, entry, kit, corner, job.raw, job.log)
    assert failures == []
    row = states[states.state == "111"].iloc[0]
    return row, {device.device: device for device in devices[devices.state == "111"].itertuples()}


def test_the_kit_nor3_with_every_input_high_is_gidl_of_the_pmos_whose_source_is_y(nor3_state_111):
    # X4, gated by C, has its source at Y (0 V) under a gate at 1.8 V. From the device table at gmin 1e-18:
    # X4 i_b 1.499841e-12 and igisl 1.499078e-12, so its junction current is 7.63e-16; X0 and X1 draw 3.86e-17
    # and 1.379e-16 of junction current, and the three off channels 1.95e-16 at VPWR. VPWR and VPB deliver
    # 1.500213e-12 A, and p_total is 2.7004 pW.
    row, devices = nor3_state_111
    gated_by_c = devices["X4"]
    assert gated_by_c.i_gisl_model == pytest.approx(1.4991e-12, rel=0.01, abs=0)
    gidl = sum(abs(device.i_gidl_model) + abs(device.i_gisl_model) for device in devices.values())
    impact = sum(abs(device.i_impact_model) for device in devices.values())
    # BSIM4 reports a PMOS's GIDL in the NMOS frame, so the bulk probe less it is the PMOS's own igisl with its sign
    junction = sum(abs(device.i_b + (1 if device.polarity == "nmos" else -1)
                       * (device.i_gidl_model + device.i_gisl_model + device.i_impact_model))
                   for device in devices.values())
    assert row.i_gidl == pytest.approx(gidl, rel=0.01, abs=0)
    assert row.i_gidl == pytest.approx(1.4991e-12, rel=0.01, abs=0)
    assert row.i_impact == pytest.approx(impact, rel=0.01, abs=0)
    assert row.i_junction == pytest.approx(junction, rel=0.01, abs=0)
    assert row.i_junction == pytest.approx(sum(abs(device.i_junction_model) for device in devices.values()),
                                           rel=0.01, abs=0)
    assert abs(gated_by_c.i_b - gated_by_c.i_gisl_model) == pytest.approx(7.63e-16, rel=0.01, abs=0)
    assert row.i_gidl * 1.8 / row.p_total > 0.999
    assert row.i_gate + row.i_sub + row.i_gidl + row.i_impact + row.i_junction == pytest.approx(
        row.i_delivered, rel=0.01, abs=0)


def test_no_part_of_the_kit_nor3_bulk_current_is_left_in_i_junction_as_gidl(nor3_state_111):
    row, devices = nor3_state_111
    bulk = sum(abs(device.i_b) for device in devices.values())
    assert row.i_junction < 1e-3 * bulk
    assert row.i_junction == pytest.approx(9.39e-16, rel=0.01, abs=0)


@pytest.fixture(scope="module")
def off_pfet(sky130, tmp_path_factory):
    kit, corner = sky130
    size = Size("pmos", 1.0, 0.15)
    job = Job("devices", tmp_path_factory.mktemp("off_pfet"), device_deck(kit, corner, "shipped",
                                                                           kit.model_lines(corner), [size]), kit)
    run_job(job)
    plot = next(plot for plot in read_raw(job.raw) if plot.scalar("gmin_value") == pytest.approx(1e-18))
    nets = {terminal: terminal_net("off", size, terminal) for terminal in "dgsb"}
    device = Transistor(device_name("off", size), "pmos", "sky130_fd_pr__pfet_01v8", nets["d"], nets["g"], nets["s"],
                        nets["b"], size.width, size.length, 0)
    return kit, plot, device


def test_an_off_pfet_with_its_drain_at_ground_splits_into_gidl_impact_and_diode_current(off_pfet):
    # pfet_01v8 W 1 µm L 0.15 µm, gate, source and bulk at 1.8 V, drain at 0 V: its bulk probe read 1.3515e-12 A,
    # and BSIM4 reported igidl 1.3464e-12 A, isub 4.43e-15 A and ibd -6.58e-16 A, each in the NMOS frame
    kit, plot, device = off_pfet
    path = f"@m.{device.name.lower()}.msky130_fd_pr__pfet_01v8"
    probe = plot.scalar(f"i(vprobe_{device.name.lower()}_b)")
    voltages = {net: plot.scalar(f"v({net})") for net in (device.drain, device.source)}
    gidl, impact, junction = bulk_split(plot, device, kit, voltages, probe)
    diode = abs(plot.scalar(f"i({path}[ibd])") + plot.scalar(f"i({path}[ibs])"))
    assert probe == pytest.approx(1.3515e-12, rel=0.01, abs=0)
    assert gidl == pytest.approx(plot.scalar(f"i({path}[igidl])"), rel=0.01, abs=0)
    assert gidl == pytest.approx(1.3464e-12, rel=0.01, abs=0)
    assert impact == pytest.approx(plot.scalar(f"i({path}[isub])"), rel=0.01, abs=0)
    assert impact == pytest.approx(4.43e-15, rel=0.01, abs=0)
    # the body resistors of the card leave 5.6e-18 A of the probe outside the model's own terms
    assert junction == pytest.approx(diode, rel=0.01, abs=0)
    assert junction == pytest.approx(6.6e-16, rel=0.01, abs=0)


def test_the_pfet_split_accounts_for_its_whole_bulk_current(off_pfet):
    kit, plot, device = off_pfet
    probe = plot.scalar(f"i(vprobe_{device.name.lower()}_b)")
    voltages = {net: plot.scalar(f"v({net})") for net in (device.drain, device.source)}
    assert sum(bulk_split(plot, device, kit, voltages, probe)) == pytest.approx(abs(probe), rel=1e-3, abs=0)
