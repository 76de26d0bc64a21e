import pytest

from conftest import ROOT
from fixedleak.cells import load_netlist
from fixedleak.decks import states_deck
from fixedleak.leakage.direct import analyse
from fixedleak.jobs import Job, run_job
from fixedleak.leakage.tunnelling import variant_models


def tunnelling_analysis(factory, name):
    from fixedleak.cells import read_library
    from fixedleak.kits import get_kit

    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    entry = read_library(ROOT / "cells" / "sky130" / "cells.toml")[name]
    cell = load_netlist(entry, kit, ROOT / "cells" / "sky130")
    models = variant_models(kit, corner, "tunnelling", factory.mktemp("models"))
    job = Job(name, factory.mktemp(name), states_deck(cell, kit, corner, "tunnelling", models))
    run_job(job)
    return job, analyse(cell, entry, kit, corner, job.raw, job.log)


@pytest.fixture(scope="module")
def tunnelling_run(tmp_path_factory):
    return tunnelling_analysis(tmp_path_factory, "fl_nand2_atop")[1]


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


@pytest.fixture(scope="module")
def buffer_run(tmp_path_factory):
    return tunnelling_analysis(tmp_path_factory, "fl_buf")


def test_second_stage_gate_probe_on_the_internal_net_agrees_with_the_model(buffer_run):
    _, (_, devices) = buffer_run
    second = devices[(devices.state == "0") & (devices.device == "XMN2")].iloc[0]
    assert second.on and second.i_g > 1e-18
    assert second.i_g == pytest.approx(second.i_g_model, rel=0.01, abs=0)


def test_with_0_v_at_ground_the_internal_net_at_1_8_v_reads_whole_steps_of_2_to_the_minus_60(buffer_run):
    from fixedleak.rawfile import read_raw

    (job, (_, devices)) = buffer_run
    second = devices[(devices.state == "0") & (devices.device == "XMN2")].iloc[0]
    plain = next(plot for plot in read_raw(job.raw) if plot.scalar("state_index") == 0
                 and plot.scalar("gmin_value") == 1e-18 and plot.scalar("reference_level") == 0.0)
    assert plain.scalar("v(mid)") == pytest.approx(1.8, abs=1e-6)
    steps = plain.scalar("i(vprobe_xmn2_g)") / 2.0 ** -60
    assert steps == round(steps)
    assert abs(plain.scalar("i(vprobe_xmn2_g)") - second.i_g_model) > 0.01 * second.i_g_model
