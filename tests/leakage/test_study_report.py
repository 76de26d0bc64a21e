import shutil

import pandas as pd
import pytest

import fixedleak.report as report
import fixedleak.study as study
from conftest import STUDY_FILES
from fixedleak.leakage import study_report

CELL = "fl_nand2_atop"


def test_every_study_report_names_the_run_that_made_it(study_reports):
    assert sorted(study_reports) == sorted(STUDY_FILES)
    run = "Made by `fixedleak study --cells fl_nand2_atop` at commit "
    assert study_reports["states.csv"].read_text().startswith("# " + run)
    for name in ("agreement.md", "assignment.md"):
        assert run in study_reports[name].read_text()
    for name in ("error_gate.png", "error_total.png"):
        assert run.encode() in study_reports[name].read_bytes()


def test_the_state_table_ranks_nand2_states_from_the_lowest(study_reports):
    states = pd.read_csv(study_reports["states.csv"], comment="#", dtype={"state": str})
    tunnelling = states[states.variant == "tunnelling"].set_index("state")
    assert list(tunnelling.loc[["00", "01", "10", "11"], "rank_p_total"]) == [1.0, 3.0, 2.0, 4.0]
    assert list(tunnelling.loc[["00", "01", "10", "11"], "rank_units"]) == [2.0, 3.0, 1.0, 4.0]
    assert states[states.variant == "shipped"].rank_gate.isna().all()


def test_agreement_gives_the_reason_where_the_gate_term_is_zero(study_reports):
    text = study_reports["agreement.md"].read_text()
    assert ("| fl_nand2_atop | shipped | not computed: the gate term is at most 1e-22 A, the floor of the gate-probe "
            "check, in every state |") in text
    assert "| fl_nand2_atop | tunnelling | 1.000 | 1.000 | 1.000 | 1.000 | none | none |" in text
    assert "In the shipped run the direct gate term is at most 1e-22 A in 4 states" in text


def test_assignment_lists_both_pin_orders_of_nand2_for_every_set(study_reports):
    text = study_reports["assignment.md"].read_text()
    sets = read_sets()
    assert [line[len("## Set "):] for line in text.splitlines() if line.startswith("## Set ")] == list(sets)
    assert text.count("| fl_nand2_atop | a b") == len(sets) and text.count("| fl_nand2_atop | b a") == len(sets)


def read_sets():
    import tomllib
    return tomllib.loads(study_report.PROBABILITIES.read_text())


def copied_results(study_run, tmp_path):
    kit, corner, folder, _ = study_run
    shutil.copytree(folder / "build", tmp_path / "build")
    return kit, corner, tmp_path / "build" / "results" / "sky130" / "tt_025C_1v80"


def write_study_from(tmp_path, kit, corner):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", tmp_path / "build")
        patch.setattr(report, "REPORTS", tmp_path / "reports")
        study_report.write_study(kit, corner, [CELL])


def test_a_state_table_without_its_gate_resolution_fails_the_study_report(study_run, tmp_path):
    kit, corner, results = copied_results(study_run, tmp_path)
    path = results / "tunnelling" / f"{CELL}.states.csv"
    pd.read_csv(path, dtype={"state": str}).drop(columns="gate_resolution").to_csv(path, index=False)
    with pytest.raises(report.ReportError, match="the tunnelling state table has no column gate_resolution"):
        write_study_from(tmp_path, kit, corner)
    assert not (tmp_path / "reports").exists()


def test_an_estimate_without_a_state_fails_the_study_report(study_run, tmp_path):
    kit, corner, results = copied_results(study_run, tmp_path)
    path = results / f"{CELL}.estimate.csv"
    table = pd.read_csv(path, dtype={"state": str})
    table[table.state != "10"].to_csv(path, index=False)
    with pytest.raises(report.ReportError, match="no estimate for fl_nand2_atop state 10"):
        write_study_from(tmp_path, kit, corner)
    assert not (tmp_path / "reports").exists()


def test_an_empty_value_fails_the_study_report(study_run, tmp_path):
    kit, corner, results = copied_results(study_run, tmp_path)
    path = results / "shipped" / f"{CELL}.states.csv"
    table = pd.read_csv(path, dtype={"state": str})
    table.loc[1, "p_total"] = float("nan")
    table.to_csv(path, index=False)
    with pytest.raises(report.ReportError, match="the shipped state table has an empty value in p_total"):
        write_study_from(tmp_path, kit, corner)


def test_a_missing_probability_file_fails_the_study_report(study_run, tmp_path):
    kit, corner, _ = copied_results(study_run, tmp_path)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study_report, "PROBABILITIES", tmp_path / "probabilities.toml")
        with pytest.raises(study_report.assignment.AssignmentError, match="probabilities.toml"):
            write_study_from(tmp_path, kit, corner)
    assert not (tmp_path / "reports").exists()


def test_relative_error_of_one_state_by_hand():
    frame = pd.DataFrame({"cell": ["fl_inv", "fl_inv"], "state": ["0", "1"], "variant": ["tunnelling", "shipped"],
                          "i_gate": [1.0e-17, 0.0], "p_total": [3.6e-17, 7.2e-17],
                          "estimate": [1.5e-17, 1.0e-17], "exact_estimate": [0.5e-17, 1.0e-17]})
    errors = study_report.relative_errors(frame, 1.8, ("shipped", "tunnelling"))
    values, zero = errors["tunnelling", "gate term", "paper"]
    assert list(values) == [pytest.approx(0.5)] and zero == []
    assert list(errors["tunnelling", "gate term", "size-exact"][0]) == [pytest.approx(-0.5)]
    # against p_total the estimate is a current from the 1.8 V supply: 1.5e-17 A * 1.8 V = 2.7e-17 W
    assert list(errors["tunnelling", "p_total", "paper"][0]) == [pytest.approx(2.7e-17 / 3.6e-17 - 1)]
    values, zero = errors["shipped", "gate term", "paper"]
    assert values.empty and zero == [("fl_inv", "1")]
    assert list(errors["shipped", "p_total", "paper"][0]) == [pytest.approx(1.8e-17 / 7.2e-17 - 1)]


def test_the_ihp_study_reports_run_the_shipped_variant_alone(ihp_run):
    _, _, _, _, written = ihp_run
    states = pd.read_csv(written["states.csv"], comment="#", dtype={"state": str})
    assert set(states.variant) == {"shipped"}
    agreement = written["agreement.md"].read_text()
    assert "variants shipped. The file" in agreement and "both variants" not in agreement
    assert "| fl_nand2_atop | shipped |" in agreement


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_the_parts_of_p_total_pick_the_lowest_and_highest_share_in_either_order(order):
    # at 1.8 V: i_gidl 1e-12 A of 3.6e-12 W is 50%, 2e-13 A of 1.8e-12 W is 20% and 0 A is 0%
    frame = pd.DataFrame({"cell": ["fl_nor3", "fl_nor3", "fl_inv"], "state": ["111", "000", "1"],
                          "variant": "shipped", "p_total": [3.6e-12, 1.8e-12, 1.8e-12],
                          "i_gate": 0.0, "i_sub": 0.0, "i_gidl": [1e-12, 2e-13, 0.0], "i_impact": 0.0,
                          "i_junction": 0.0})
    frame = frame.iloc[::order].reset_index(drop=True)
    rows = {row[1]: row for row in study_report.share_rows(frame, 1.8)}
    assert rows["i_gidl"] == ("shipped", "i_gidl", "0% (fl_inv 1)", "20%", "50% (fl_nor3 111)")
