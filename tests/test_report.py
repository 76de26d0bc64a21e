import shutil

import pandas as pd
import pytest

import fixedleak.report as report
import fixedleak.study as study
from fixedleak.kits import get_kit

CELL = "fl_nand2_atop"


@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    kit = get_kit("sky130")
    corner = kit.corner("tt_025C_1v80")
    folder = tmp_path_factory.mktemp("study")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        patch.setattr(report, "REPORTS", folder / "reports")
        study.characterise(kit, corner, [CELL])
        path = report.write_tunnelling(kit, corner, "fixedleak study --cells fl_nand2_atop", [CELL])
    return kit, corner, folder, path


def results(folder, name):
    return pd.read_csv(folder / "build" / "results" / "sky130" / "tt_025C_1v80" / name, dtype={"state": str})


def test_absolute_estimate_is_units_times_the_fitted_minimum_nmos(study_run):
    kit, corner, folder, _ = study_run
    single = results(folder, "tunnelling/single_devices.csv")
    strong = single[(single.region == "strong") & (single.polarity == "nmos")]
    grid = strong[strong.width.isin([0.42, 0.84, 1.68]) & strong.length.isin([0.15, 0.30])]
    # least squares through the origin by hand: slope = sum(x y) / sum(x x)
    area = grid.width * grid.length
    slope = (area * grid.i_gate).sum() / (area * area).sum()
    estimate = results(folder, f"{CELL}.estimate.csv").set_index("state")
    assert estimate.loc["11", "units"] == pytest.approx(2.0, abs=1e-12)
    assert estimate.loc["11", "estimate"] == pytest.approx(2 * slope * 0.42 * 0.15, rel=1e-6, abs=0)
    assert (estimate.variant == "tunnelling").all()


def test_size_exact_estimate_of_state_11_is_two_minimum_nmos_as_simulated(study_run):
    _, _, folder, _ = study_run
    single = results(folder, "tunnelling/single_devices.csv")
    minimum = single[(single.region == "strong") & (single.polarity == "nmos") & (single.width == 0.42)
                     & (single.length == 0.15)].i_gate.item()
    estimate = results(folder, f"{CELL}.estimate.csv").set_index("state")
    direct = results(folder, f"tunnelling/{CELL}.states.csv").set_index("state")
    assert estimate.loc["11", "exact_estimate"] == pytest.approx(2 * minimum, rel=1e-6, abs=0)
    assert direct.loc["11", "i_gate"] == pytest.approx(2 * minimum, rel=0.01, abs=0)


def test_each_class_of_the_classifier_matches_the_bias_of_the_direct_run(study_run):
    _, _, folder, _ = study_run
    channels = results(folder, f"{CELL}.channels.csv")
    bias = results(folder, f"tunnelling/{CELL}.devices.csv")
    merged = channels.merge(bias, on=["cell", "state", "device"])
    assert len(merged) == 16
    magnitude = merged.v_gs.abs()
    assert (magnitude[merged.channel == "strong"] > 1.79).all()
    assert (magnitude[merged.channel == "threshold"].between(0.2, 0.6)).all()
    assert (magnitude[merged.channel == "off"] < 0.1).all()
    assert sorted(merged.channel.unique()) == ["off", "strong", "threshold"]


def test_the_report_names_the_run_and_holds_every_section(study_run):
    _, _, _, path = study_run
    text = path.read_text()
    assert "Made by `fixedleak study --cells fl_nand2_atop` at commit " in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Summary", "## Bins and their flags", "## The tunnelling overlay",
                        "## Single devices, k_p and I_unit", "## Gate term of every state", "## Estimate of every state",
                        "## Channel state and bias of every device"]
    assert "| shipped | not defined: every strong-inversion gate current" in text
    assert "| sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | nshort_model.48 | 0 | 0 | fl_nand2_atop |" in text


def test_a_missing_result_fails_the_report_naming_the_file(study_run, tmp_path):
    kit, corner, folder, _ = study_run
    shutil.copytree(folder / "build", tmp_path / "build")
    (tmp_path / "build" / "results" / "sky130" / "tt_025C_1v80" / f"{CELL}.channels.csv").unlink()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", tmp_path / "build")
        patch.setattr(report, "REPORTS", tmp_path / "reports")
        with pytest.raises(report.ReportError, match=f"no channels of {CELL}: .*{CELL}.channels.csv"):
            report.write_tunnelling(kit, corner, "fixedleak study", [CELL])
    assert not (tmp_path / "reports").exists()
