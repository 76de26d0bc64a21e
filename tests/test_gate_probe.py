import pytest

from conftest import ROOT
from fixedleak.cells import load_netlist
from fixedleak.decks import states_deck
from fixedleak.direct import analyse
from fixedleak.jobs import Job, run_job
from fixedleak.tunnelling import variant_models


@pytest.fixture(scope="module")
def tunnelling_run(tmp_path_factory):
    from fixedleak.cells import read_library
    from fixedleak.kits import get_kit

    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    entry = read_library(ROOT / "cells" / "sky130" / "cells.toml")["fl_nand2_atop"]
    cell = load_netlist(entry, kit, ROOT / "cells" / "sky130")
    models = variant_models(kit, corner, "tunnelling", tmp_path_factory.mktemp("models"))
    job = Job("gate_test", tmp_path_factory.mktemp("gate"), states_deck(cell, kit, corner, "tunnelling", models))
    run_job(job)
    return analyse(cell, entry, kit, corner, job.raw, job.log)


def test_gate_probe_against_the_model_gate_current(tunnelling_run):
    _, devices = tunnelling_run
    foot = devices[(devices.state == "11") & (devices.device == "XMNB")].iloc[0]
    assert foot.i_g > 1e-18
    assert foot.i_g == pytest.approx(foot.i_g_model, rel=0.01, abs=0)
    top = devices[(devices.state == "11") & (devices.device == "XMNA")].iloc[0]
    assert top.i_g == pytest.approx(top.i_g_model, rel=0.01, abs=0)


def test_pmos_gate_probe_against_the_model_gate_current(tunnelling_run):
    _, devices = tunnelling_run
    # ngspice gives the PMOS gate terms with the sign of the device type, opposite to the probe
    pull_up = devices[(devices.state == "00") & (devices.device == "XMPA")].iloc[0]
    assert abs(pull_up.i_g) > 1e-18
    assert -pull_up.i_g == pytest.approx(pull_up.i_g_model, rel=0.01, abs=0)


def test_state_01_split_keeps_the_foot_gate_current_out_of_i_sub(tunnelling_run):
    states, devices = tunnelling_run
    row = states[states.state == "01"].iloc[0]
    foot = devices[(devices.state == "01") & (devices.device == "XMNB")].iloc[0]
    # the foot device is on: its source passes the stack's channel current plus its own gate
    # current, and only the channel current, which enters at its drain, is subthreshold leakage
    assert foot.on
    assert foot.i_g > 1e-18
    assert row.i_sub == pytest.approx(foot.i_d, rel=1e-6, abs=0)
    assert abs(row.i_sub - (-foot.i_s)) == pytest.approx(foot.i_g + foot.i_b, rel=0.01, abs=1e-21)
    assert row.i_gate >= foot.i_g
