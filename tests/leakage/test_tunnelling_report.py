import shutil

import pandas as pd
import pytest

import fixedleak.report as report
import fixedleak.study as study
from conftest import CASES, ihp_results, results
from fixedleak.kits import get_kit
from fixedleak.leakage import tunnelling_report

CELL = "fl_nand2_atop"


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
    assert "| aigc | 0.43 | 0.43 |" in text
    assert "The NMOS and PMOS cards that the cells bind carry the same aigc, bigc, cigc," in text
    assert "It is a study result with no bound." in text
    assert "within 5%" not in text


def test_a_missing_result_fails_the_report_naming_the_file(study_run, tmp_path):
    kit, corner, folder, _ = study_run
    shutil.copytree(folder / "build", tmp_path / "build")
    (tmp_path / "build" / "results" / "sky130" / "tt_025C_1v80" / f"{CELL}.channels.csv").unlink()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", tmp_path / "build")
        patch.setattr(report, "REPORTS", tmp_path / "reports")
        with pytest.raises(report.ReportError, match=f"no channels of {CELL}: .*{CELL}.channels.csv"):
            tunnelling_report.write_tunnelling(kit, corner, [CELL])
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("change, words", [
    ("single_devices = true", "runs no single devices and no estimate"),
    ('fl_nand2_atop = "', "the cell file of fl_nand2_atop changed after"),
])


def test_results_that_are_not_the_last_study_fail_the_report(study_run, tmp_path, change, words):
    kit, corner, folder, _ = study_run
    shutil.copytree(folder / "build", tmp_path / "build")
    record = tmp_path / "build" / "results" / "sky130" / "tt_025C_1v80" / "run.toml"
    replacement = "single_devices = false" if change.startswith("single") else change + "0"
    record.write_text(record.read_text().replace(change, replacement))
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", tmp_path / "build")
        patch.setattr(report, "REPORTS", tmp_path / "reports")
        with pytest.raises(report.ReportError, match=words):
            tunnelling_report.write_tunnelling(kit, corner, [CELL])


def test_the_ihp_report_lists_the_psp_cards_and_states_that_no_overlay_is_used(ihp_run):
    _, _, _, path, _ = ihp_run
    text = path.read_text()
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Summary", "## Model cards and their gate-current parameters",
                        "## Single devices, k_p and I_unit", "## Weights of every size", "## Gate term of every state",
                        "## Estimate of every state", "## Channel state and bias of every device"]
    assert "variants shipped. The file is generated" in text
    assert "No overlay is used on ihp-sg13g2, because the shipped cards carry gate current" in text
    assert "overlay" not in text.replace("No overlay is used", "")
    assert "| sg13_lv_pmos | 0.45 | 0.13 | sg13g2_lv_pmos_psp | fl_inv |" in text
    assert "| igovw | gate overlap current pre-factor for 1 µm of width (A) | 0 | 3026.8 | 1327.0 |" in text
    assert "`121290.0 *(1+2.4761e-07 /l)*(1+-2.1167e-08 /w)`" in text
    assert "the agreement of the sweeps is not informative and is not counted as a check" in text


def test_ihp_k_p_and_i_unit_are_the_hand_slopes_over_the_kits_fit_grid(ihp_run):
    kit, corner, folder, path, _ = ihp_run
    single = ihp_results(folder, "shipped/single_devices.csv")
    strong = single[single.region == "strong"]
    slopes = {}
    for polarity in ("nmos", "pmos"):
        grid = strong[(strong.polarity == polarity) & strong.width.isin([0.15, 0.30, 0.60])
                      & strong.length.isin([0.13, 0.26])]
        assert len(grid) == 6
        area = grid.width * grid.length
        # least squares through the origin by hand: slope = sum(x y) / sum(x x)
        slopes[polarity] = (area * grid.i_gate).sum() / (area * area).sum()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", folder / "build")
        fits, source = study.estimate_fit(kit, corner)
    fit = fits["shipped"]
    assert source == "shipped"
    assert fit.k_p == pytest.approx(slopes["pmos"] / slopes["nmos"], rel=0.01, abs=0)
    assert fit.i_unit == pytest.approx(slopes["nmos"] * 0.15 * 0.13, rel=0.01, abs=0)
    outside = strong[(strong.polarity == "pmos") & (strong.width == 1.20) & (strong.length == 0.13)].i_gate.item()
    line = slopes["pmos"] * 1.20 * 0.13
    assert fit.weighting_errors["pmos"] == pytest.approx((outside - line) / line, rel=0.01, abs=0)
    assert f"| shipped | {fit.k_p:.4g} | {fit.i_unit:.4g} |" in path.read_text()


def test_every_size_that_the_ihp_cells_use_is_simulated_and_weighted(ihp_run):
    _, _, folder, path, _ = ihp_run
    single = ihp_results(folder, "shipped/single_devices.csv")
    assert ((single.polarity == "pmos") & (single.width == 0.45) & (single.length == 0.13)).sum() == 3
    estimate = ihp_results(folder, "fl_inv.estimate.csv").set_index("state")
    assert (estimate.variant == "shipped").all()
    pmos = single[(single.region == "strong") & (single.polarity == "pmos") & (single.width == 0.45)].i_gate.item()
    nmos = single[(single.region == "strong") & (single.polarity == "nmos") & (single.width == 0.15)
                  & (single.length == 0.13)].i_gate.item()
    assert estimate.loc["0", "exact_units"] == pytest.approx(pmos / nmos, rel=1e-6, abs=0)
    assert "| pmos | 0.45 | 0.13 |" in path.read_text()


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_the_psp_summary_picks_the_largest_gate_term_and_the_extreme_shares_in_either_order(order):
    frame = pd.DataFrame({"cell": ["fl_inv", "fl_inv", "fl_nand2_atop"], "state": ["0", "1", "00"],
                          "i_gate": [6.0e-12, 1.5e-12, 2.0e-12], "p_total": [1.2e-11, 3.0e-11, 3.0e-12]})
    frame = frame.iloc[::order].reset_index(drop=True)
    frame["share"] = frame.i_gate * 1.2 / frame.p_total
    text = "\n".join(tunnelling_report.psp_summary_section(get_kit("ihp-sg13g2"), psp_rows(1.0), fits_of_a_line(), "shipped",
                                                frame))
    assert "The largest gate term is 6e-12 A, in fl_inv state 0" in text
    assert "between 6.00% (fl_inv state 1) and 80.00% (fl_nand2_atop state 00) of p_total" in text


def test_a_card_without_gate_current_fails_the_psp_report():
    frame = pd.DataFrame({"cell": ["fl_inv"], "state": ["0"], "i_gate": [1e-12], "p_total": [1e-11], "share": [0.12]})
    with pytest.raises(report.ReportError, match="card made_up_psp carries no gate current as shipped"):
        tunnelling_report.psp_summary_section(get_kit("ihp-sg13g2"), psp_rows(0.0), fits_of_a_line(), "shipped", frame)


def psp_rows(swigate):
    from fixedleak.leakage.tunnelling import PspCard

    card = PspCard("made_up_psp", "psp103va", CASES / "models" / "made_up_psp_parm.lib", 2, {})
    return [{"cell": "fl_inv", "card": card, "values": {"swigate": swigate, "iginvlw": 3.0e5, "igovw": 3026.8}}]


def fits_of_a_line():
    kit = get_kit("ihp-sg13g2")
    rows = [{"polarity": polarity, "width": width, "length": length, "region": "strong", "i_gate": slope * width * length,
             "gate_gmin_change": 0.0}
            for polarity, slope in (("nmos", 4e-10), ("pmos", 9e-11))
            for width, length in study.devices.fit_grid(kit) + [kit.fit_grid.outside]]
    return {"shipped": study.devices.fit_devices(pd.DataFrame(rows), kit)}
