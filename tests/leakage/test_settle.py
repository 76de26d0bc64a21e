import numpy as np
import pytest

from conftest import ROOT
from fixedleak.cells import load_netlist
from fixedleak.decks import SETTLE_STOP, settle_reference, source_name, states_deck
from fixedleak.leakage.direct import analyse
from fixedleak.jobs import Job, run_job
from fixedleak.rawfile import RawFileError
from fixedleak.leakage.settle import DRIFT_BOUND, SettleError, last_decade, read_settling, settle

OPERATING_POINT_BOUND = 0.01
TIME = np.array([0.0, 1e-9, 1.1e-9, 1e-6, 1e-3, SETTLE_STOP / 10, SETTLE_STOP / 2, SETTLE_STOP])
FINAL = 9.4e-14


@pytest.fixture
def nand2(kit, entries):
    return load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130")


def trace(drift):
    return np.array([4.5e-11, 4.5e-11, 1e-8, 1e-11, 2e-13, FINAL * (1 - drift), FINAL, FINAL])


def write_transient(path, cell, kit, corner, time, power, leave_out=None):
    nets = sorted(cell.nets)
    sources = list(kit.supplies(corner)) + list(cell.inputs)
    columns = {"time": time}
    # the deck solves with 0 V at the power rail
    level = {net: (corner.voltage if net in kit.power else 0.0) - settle_reference(corner) for net in nets}
    columns.update({f"v({net.lower()})": np.full_like(time, level[net]) for net in nets})
    columns.update({f"i({source_name(net)})": np.zeros_like(time) for net in sources})
    columns[f"i({source_name(kit.power_rail)})"] = -power / corner.voltage
    columns.pop(leave_out, None)
    names = list(columns)
    header = ["Title: made-up settling", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'notype'}" for index, name in enumerate(names)]
    header.append("Binary:")
    values = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + values.tobytes())


def test_state_10_from_11_settles_to_its_operating_point(kit, corner, entries, nand2, tmp_path):
    states = Job("states_fl_nand2_atop", tmp_path / "states", states_deck(nand2, kit, corner))
    run_job(states)
    table, _ = analyse(nand2, entries["fl_nand2_atop"], kit, corner, states.raw, states.log)
    operating_point = table.set_index("state").loc["10", "p_total"]
    settling = settle(nand2, kit, corner, 0b11, 0b10, tmp_path / "settle")
    assert settling.drift < DRIFT_BOUND
    assert abs(settling.final - operating_point) < OPERATING_POINT_BOUND * operating_point


def test_drift_just_under_the_bound_passes():
    settling = last_decade(TIME, trace(0.999 * DRIFT_BOUND), "made-up.raw")
    assert settling.final == FINAL
    assert settling.decade_start == pytest.approx(FINAL * (1 - 0.999 * DRIFT_BOUND), rel=1e-12, abs=0)
    assert settling.drift == pytest.approx(0.999 * DRIFT_BOUND, rel=1e-9, abs=0)


def test_drift_just_over_the_bound_fails():
    with pytest.raises(SettleError, match=r"made-up.raw: p_total drifts 0.1001% over the last decade"):
        last_decade(TIME, trace(1.001 * DRIFT_BOUND), "made-up.raw")


def test_missing_vector_names_the_file(kit, corner, nand2, tmp_path):
    (tmp_path / "ngspice.log").write_text("ngspice-45 done\n")
    write_transient(tmp_path / "short.raw", nand2, kit, corner, TIME, trace(0.0), leave_out="i(vsrc_b)")
    with pytest.raises(RawFileError, match=r"short.raw: plot 'Transient Analysis' has no vector i\(vsrc_b\)"):
        read_settling(nand2, kit, corner, tmp_path / "short.raw", tmp_path / "ngspice.log")


def test_made_up_transient_reads_back(kit, corner, nand2, tmp_path):
    (tmp_path / "ngspice.log").write_text("ngspice-45 done\n")
    write_transient(tmp_path / "settle.raw", nand2, kit, corner, TIME, trace(0.5 * DRIFT_BOUND))
    settling = read_settling(nand2, kit, corner, tmp_path / "settle.raw", tmp_path / "ngspice.log")
    assert settling.final == pytest.approx(FINAL, rel=1e-12, abs=0)
    assert settling.points == len(TIME)


def test_aborted_transient_fails(kit, corner, nand2, tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 0.000135617\nrun simulation(s) aborted\n')
    short = TIME[TIME <= 1e-3]
    write_transient(tmp_path / "settle.raw", nand2, kit, corner, short, trace(0.0)[:len(short)])
    with pytest.raises(SettleError, match=r"fl_nand2_atop: ngspice reported 'doAnalyses: TRAN:  Timestep too small.*ngspice.log"):
        read_settling(nand2, kit, corner, tmp_path / "settle.raw", log)
    log.write_text("ngspice-45 done\n")
    with pytest.raises(SettleError, match=rf"settle.raw: the transient ends at 0.001 s, not {SETTLE_STOP:g} s"):
        read_settling(nand2, kit, corner, tmp_path / "settle.raw", log)


def test_ihp_state_10_from_11_settles_to_its_operating_point(tmp_path, ihp_kit, ihp_corner, ihp_nand2,
                                                             ihp_nand2_entry):
    kit, corner, cell, entry = ihp_kit, ihp_corner, ihp_nand2, ihp_nand2_entry
    states = Job("states_fl_nand2_atop", tmp_path / "states", states_deck(cell, kit, corner), kit)
    run_job(states)
    table, _ = analyse(cell, entry, kit, corner, states.raw, states.log)
    operating_point = table.set_index("state").loc["10", "p_total"]
    settling = settle(cell, kit, corner, 0b11, 0b10, tmp_path / "settle")
    assert settling.drift < DRIFT_BOUND
    assert abs(settling.final - operating_point) < OPERATING_POINT_BOUND * operating_point
