from pathlib import Path

import pandas as pd
import pytest

import fixedleak.report as report
import fixedleak.study as study
from fixedleak.cells import CellEntry, read_library
from fixedleak.kits import get_kit
from fixedleak.leakage import study_report, tunnelling_report
from fixedleak.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "fl_nand2_atop"


@pytest.fixture
def kit():
    return get_kit("sky130")


@pytest.fixture
def corner(kit):
    return kit.corner("tt_025C_1v80")


@pytest.fixture
def entries(kit):
    return read_library(ROOT / "cells" / kit.name / "cells.toml")


@pytest.fixture
def ihp_kit():
    return get_kit("ihp-sg13g2")


@pytest.fixture
def ihp_corner(ihp_kit):
    return ihp_kit.corner("tt_025C_1v20")


@pytest.fixture
def ihp_nand2(ihp_kit):
    return read_cell(CASES / "ihp" / "fl_nand2_atop.spice", ihp_kit, ("A", "B"), ("Y",))


@pytest.fixture
def ihp_nand2_entry():
    return CellEntry("fl_nand2_atop", ("A", "B"), "Y", "!(A&B)", "nand2", (), None)


@pytest.fixture(scope="session")
def study_run(tmp_path_factory):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = tmp_path_factory.mktemp("study")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        patch.setattr(report, "REPORTS", folder / "reports")
        study.characterise(kit, corner, [CELL], command="fixedleak study --cells fl_nand2_atop", timing=False)
        path = tunnelling_report.write_tunnelling(kit, corner, [CELL])
    return kit, corner, folder, path


def results(folder, name):
    return pd.read_csv(folder / "build" / "results" / "sky130" / "tt_025C_1v80" / name, dtype={"state": str})


STUDY_FILES = ("states.csv", "agreement.md", "assignment.md", "error_gate.png", "error_total.png")


@pytest.fixture(scope="session")
def study_reports(study_run):
    kit, corner, folder, _ = study_run
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        patch.setattr(report, "REPORTS", folder / "reports")
        paths = study_report.write_study(kit, corner, [CELL])
    return {path.name: path for path in paths}


@pytest.fixture(scope="session")
def ihp_run(tmp_path_factory):
    kit = get_kit("ihp-sg13g2")
    corner = kit.corner("tt_025C_1v20")
    folder = tmp_path_factory.mktemp("ihp")
    probabilities = folder / "probabilities.toml"
    probabilities.write_text("[uneven]\nfl_nand2_atop = { A = 0.9, B = 0.2 }\n")
    # two cells of the test cases keep the run short
    cells = study.load_cells(kit, folder=CASES / "ihp")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        patch.setattr(report, "REPORTS", folder / "reports")
        patch.setattr(study_report, "PROBABILITIES", probabilities)
        study.characterise(kit, corner, command="fixedleak study", timing=False, cells=cells)
        path = tunnelling_report.write_tunnelling(kit, corner, cells=cells)
        written = study_report.write_study(kit, corner, cells=cells)
    return kit, corner, folder, path, {item.name: item for item in written}


def ihp_results(folder, name):
    return pd.read_csv(folder / "build" / "results" / "ihp-sg13g2" / "tt_025C_1v20" / name, dtype={"state": str})
