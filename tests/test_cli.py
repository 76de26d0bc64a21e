import os
import subprocess
import sys

import pytest

from conftest import ROOT


def run(arguments, **environment):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **environment)
    return subprocess.run([sys.executable, "-m", "fixedleak", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_unknown_kit_exits_2():
    result = run(["study", "--kit", "nokit"])
    assert result.returncode == 2
    assert "unknown kit 'nokit'; known kits: ihp-sg13g2, sky130" in result.stderr


def test_missing_pdk_root_exits_2():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "fixedleak", "states"], cwd=ROOT,
                            env=dict(env, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_ngspice_exits_2(tmp_path):
    result = run(["states"], PATH=str(tmp_path))
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr


@pytest.mark.parametrize("step", ["states", "study"])
def test_unknown_cell_exits_2_with_one_plain_line(step):
    result = run([step, "--cells", "fl_nor9"])
    assert result.returncode == 2
    assert result.stderr == ("fixedleak: unknown cell fl_nor9; known cells: fl_inv, fl_buf, fl_nand2_atop, "
                             "fl_nand2_btop, fl_nand3, fl_nand3_sized, fl_nor3, fl_nor3_sized, fl_o21ai_parfoot, "
                             "fl_o21ai_serfoot\n")


def test_report_without_a_study_exits_2_naming_the_run_record(tmp_path, monkeypatch, capsys):
    import fixedleak.study as study
    from fixedleak.cli import main

    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    assert main(["report"]) == 2
    assert capsys.readouterr().err.startswith(f"fixedleak: no run record: {tmp_path}/build/results/sky130/tt_025C_1v80/run.toml")


@pytest.mark.parametrize("step", ["lib", "study"])
def test_the_liberty_names_the_command_that_wrote_it(step, monkeypatch):
    import fixedleak.cli as cli

    written = []
    monkeypatch.setattr(cli, "characterise", lambda *arguments, **keywords: None)
    monkeypatch.setattr(cli, "write_tunnelling", lambda *arguments: None)
    monkeypatch.setattr(cli, "write_study", lambda *arguments: None)
    monkeypatch.setattr(cli, "write_timing", lambda *arguments: None)
    monkeypatch.setattr(cli, "build_library", lambda kit, corner, command, names: written.append(command))
    assert cli.main([step]) == 0
    assert written == [f"fixedleak {step} --kit sky130 --corner tt_025C_1v80"]


def test_the_verilog_views_are_written_from_the_first_corner_only(capsys):
    from fixedleak.cli import main

    assert main(["verilog", "--kit", "sky130", "--corner", "tt_125C_1v80"]) == 2
    assert "with the delays of tt_025C_1v80, the first corner of sky130" in capsys.readouterr().err


def test_a_study_at_a_further_corner_leaves_the_verilog_views_alone(tmp_path, monkeypatch):
    from fixedleak import study
    from fixedleak.kits import get_kit

    kit = get_kit("sky130")
    written = []
    monkeypatch.setattr(study, "write_views", lambda *arguments: written.append(arguments))
    monkeypatch.setattr(study, "write_library", lambda *arguments: tmp_path / "written.lib")
    monkeypatch.setattr(study, "read_run_record", lambda kit, corner: {"misses": {}})
    monkeypatch.setattr(study, "read_states", lambda kit, corner, entries: None)
    monkeypatch.setattr(study, "read_record", lambda folder, name: {})
    study.build_library(kit, kit.corner("tt_125C_1v80"), "fixedleak study --kit sky130 --corner tt_125C_1v80")
    assert written == []
    study.build_library(kit, kit.corner("tt_025C_1v80"), "fixedleak study --kit sky130")
    assert len(written) == 1
