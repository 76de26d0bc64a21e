import os
import subprocess
import sys

from conftest import ROOT


def test_the_pool_takes_the_cores_this_process_may_use():
    # run under taskset so that the affinity differs from the machine's core count where it has more than one
    code = "from fixedleak.jobs import usable_cores; print(usable_cores())"
    result = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), check=True)
    assert result.stdout.strip() == "1"
