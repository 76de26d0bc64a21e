import os
import subprocess
import sys

import pytest

from conftest import ROOT
from fixedleak.decks import states_deck
from fixedleak.jobs import Job, JobError, run_job


def test_the_pool_takes_the_cores_this_process_may_use():
    # run under taskset so that the affinity differs from the machine's core count where it has more than one
    code = "from fixedleak.jobs import usable_cores; print(usable_cores())"
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), check=True)
    assert result.stdout.strip() == "1"


def test_an_ihp_job_loads_the_psp_models_whatever_pdk_the_caller_names(tmp_path, monkeypatch, ihp_kit, ihp_corner,
                                                                        ihp_nand2):
    monkeypatch.setenv("PDK", "sky130A")
    kit, corner, cell = ihp_kit, ihp_corner, ihp_nand2
    job = Job("states", tmp_path / "states", states_deck(cell, kit, corner), kit)
    run_job(job)
    assert (job.folder / ".spiceinit").read_text() == kit.resolve(kit.init_file).read_text()
    assert not [line for line in job.log.read_text().splitlines() if "error" in line.lower()]


def test_an_ihp_job_without_the_kit_record_fails_to_load_the_models(tmp_path, monkeypatch, ihp_kit, ihp_corner,
                                                                     ihp_nand2):
    monkeypatch.setenv("PDK", "sky130A")
    kit, corner, cell = ihp_kit, ihp_corner, ihp_nand2
    with pytest.raises(JobError):
        run_job(Job("states", tmp_path / "states", states_deck(cell, kit, corner)))
