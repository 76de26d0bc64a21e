import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / ".ci" / "accuracy_rows"


def run(tmp_path, text):
    pending = tmp_path / "pending"
    pending.write_text(text)
    return subprocess.run(["bash", str(SCRIPT), str(pending)], capture_output=True, text=True)


@pytest.mark.parametrize("row", [
    "plan:playback                 not built yet",
    "sky130:liberty:fl_nand3/tt_025C_1v80/present   left out, 7% slow",
    "sky130:logic:fl_nand3   tool: something",
])
def test_rows_that_may_stand(tmp_path, row):
    assert run(tmp_path, row + "\n").returncode == 0


@pytest.mark.parametrize("row", [
    "sky130:arcs:fl_nand2_atop/tt_025C_1v80/leakage/A&B   off by 40%",
    "sky130:reference   median 12%",
    "own:playback   worst 6%",
    "sky130-tunnelling:report_power   1e-5",
])
def test_accuracy_rows_fail(tmp_path, row):
    result = run(tmp_path, "plan:timing   not built yet\n" + row + "\n")
    assert result.returncode == 1
    assert row.split()[0] in result.stdout


def test_missing_list_fails(tmp_path):
    result = subprocess.run(["bash", str(SCRIPT), str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode == 2
