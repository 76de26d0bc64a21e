import dataclasses
import math
import re

import pandas as pd
import pytest

import fixedleak.report as report
from fixedleak.cli import main
from fixedleak.kits import get_kit
from fixedleak.leakage import corners_report, study_report

CELL = "fl_nand2_atop"
STATES = ["00", "01", "10", "11"]
FIRST, SECOND = "tt_025C_1v80", "tt_100C_1v80"
RECORD = {"commit": "0000000", "date": "2026-01-01"}
# at 1.8 V the gate share of the tunnelling states is 10%, 18%, 2.5% and 80% at the first corner, and 2%, 1%,
# 0.5% and 8% at the second, where states 00 and 11 lie 1e-20 W apart, inside their resolutions of 9e-20 W
I_GATE = [1e-17, 2e-17, 5e-18, 4e-17]
P_TOTAL = {(FIRST, "tunnelling"): [1.8e-16, 2.0e-16, 3.6e-16, 0.9e-16],
           (FIRST, "shipped"): [1.8e-16, 2.0e-16, 3.6e-16, 0.9e-16],
           (SECOND, "tunnelling"): [9.0e-16, 3.6e-15, 1.8e-15, 9.0001e-16],
           (SECOND, "shipped"): [9.0e-16, 1.0e-15, 2.0e-15, 5.0e-16]}
UNITS = [1.0, 3.0, 2.0, 4.0]
EXACT_UNITS = [2.0, 3.0, 1.0, 4.0]


@pytest.fixture
def two_corners():
    kit = get_kit("sky130")
    return dataclasses.replace(kit, corners={name: kit.corners[name] for name in (FIRST, SECOND)})


def hand_frame(corner, order=1):
    frames = []
    for variant in ("shipped", "tunnelling"):
        i_gate = I_GATE if variant == "tunnelling" else [0.0] * 4
        p_total = P_TOTAL[corner, variant]
        frames.append(pd.DataFrame({"cell": CELL, "state": STATES, "when": ["!A&!B", "!A&B", "A&!B", "A&B"],
                                    "variant": variant, "i_gate": i_gate, "p_total": p_total,
                                    "resolution": [1e-4 * value for value in p_total],
                                    "gate_resolution": [1e-4 * value for value in i_gate],
                                    "units": UNITS, "exact_units": EXACT_UNITS}))
    return pd.concat(frames, ignore_index=True).iloc[::order].reset_index(drop=True)


def write_states(kit, corner_name, frame, folder):
    corner = kit.corner(corner_name)
    record = dict(RECORD, command=f"fixedleak study --kit {kit.name} --corner {corner_name}")
    path = folder / f"{kit.name}_{corner_name}" / "states.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as output:
        output.write(f"# {report.run_line(kit, corner, record, kit.variants, study_report.__name__)}\n")
        frame.to_csv(output, index=False, float_format="%.6e")
    return path


@pytest.fixture
def hand_reports(two_corners, tmp_path, monkeypatch):
    monkeypatch.setattr(report, "REPORTS", tmp_path / "reports")

    def written(order=1):
        for corner in (FIRST, SECOND):
            write_states(two_corners, corner, hand_frame(corner, order), tmp_path / "reports")
        return [corners_report.read_corner(two_corners, corner) for corner in two_corners.corners.values()]
    return written


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_the_gate_share_takes_each_corner_apart_and_names_the_lowest_and_highest(two_corners, hand_reports, order):
    rows = corners_report.gate_share_rows(two_corners, hand_reports(order))
    assert rows[1] == (FIRST, "tunnelling", "2.5% (fl_nand2_atop 10)", "14%", "80% (fl_nand2_atop 11)")
    assert rows[3] == (SECOND, "tunnelling", "0.5% (fl_nand2_atop 10)", "1.5%", "8% (fl_nand2_atop 11)")
    assert [row[:2] for row in rows] == [(FIRST, "shipped"), (FIRST, "tunnelling"), (SECOND, "shipped"),
                                         (SECOND, "tunnelling")]


def test_tau_b_of_the_hand_case_is_given_per_corner_and_weighting(two_corners, hand_reports):
    corners = hand_reports()
    # at the second corner p_total ranks 00 and 11 tied at 1.5, 10 at 3 and 01 at 4: against the paper's ranks
    # 1 3 2 4 that is 3 concordant and 2 discordant pairs with one tie in p_total, so tau-b is 1 / sqrt(30)
    found = study_report.agreements(corners[1].frame)
    assert found[CELL, "tunnelling", "p_total", "paper"].tau_b == pytest.approx(1 / math.sqrt(30), abs=1e-12)
    assert found[CELL, "tunnelling", "p_total", "size-exact"].tau_b == pytest.approx(-1 / math.sqrt(30), abs=1e-12)
    text = "\n".join(corners_report.corners_lines(two_corners, corners))
    gate, total = text.split("### Tau-b against p_total")
    assert "| fl_nand2_atop | tunnelling | paper | 0.667 | 0.667 |" in gate
    assert "| fl_nand2_atop | tunnelling | size-exact | 1.000 | 1.000 |" in gate
    assert ("Tau-b of fl_nand2_atop in the shipped variant is not computed at any corner in either weighting, because "
            "the gate term is at most 1e-22 A, the floor of the gate-probe check, in every state.") in gate
    assert "| fl_nand2_atop | tunnelling | paper | -0.333 | 0.183 |" in total
    assert "| fl_nand2_atop | tunnelling | size-exact | -0.667 | -0.183 |" in total
    assert "| fl_nand2_atop | shipped | paper | -0.333 | -0.333 |" in total
    assert "| fl_nand2_atop | shipped | size-exact | -0.667 | -0.667 |" in total


@pytest.mark.parametrize("order", [1, -1], ids=["in order", "reversed"])
def test_a_pair_tied_within_the_resolution_is_never_a_reversed_pair(two_corners, hand_reports, order):
    changes = corners_report.order_changes(two_corners, hand_reports(order))
    assert changes == {(SECOND, CELL, "shipped"): ([], 4), (SECOND, CELL, "tunnelling"): ([("01", "10")], 4)}
    rows = corners_report.change_rows(changes)
    assert rows[1] == (CELL, "tunnelling", SECOND, "1 of 6", "01 < 10")
    assert rows[0] == (CELL, "shipped", SECOND, "0 of 6", "none")


def test_the_report_names_each_run_and_its_generator(two_corners, hand_reports, capsys):
    hand_reports()
    path = corners_report.write_corners(two_corners)
    assert path == report.REPORTS / "sky130_corners.md"
    text = path.read_text()
    assert "generated by src/fixedleak/leakage/corners_report.py" in text
    for corner, temperature in ((FIRST, 25), (SECOND, 100)):
        assert (f"| {corner} | {temperature} °C | 1.8 V | `fixedleak study --kit sky130 --corner {corner}` | 0000000 "
                "| 2026-01-01 |") in text
    assert "From tt_025C_1v80 to tt_100C_1v80, 0 of 6 pairs in the shipped variant and 1 of 6 pairs in the " in text
    assert len(text.encode()) < 100_000
    assert capsys.readouterr().out == f"wrote {path}\n"


def test_a_kit_of_one_corner_compares_no_order(two_corners, hand_reports):
    hand_reports()
    kit = dataclasses.replace(two_corners, corners={FIRST: two_corners.corners[FIRST]})
    text = corners_report.write_corners(kit).read_text()
    assert "The kit has one corner, tt_025C_1v80, so no order is compared." in text


def test_a_missing_states_csv_fails_naming_the_file(two_corners, hand_reports):
    hand_reports()
    missing = report.REPORTS / f"sky130_{SECOND}" / "states.csv"
    missing.unlink()
    with pytest.raises(report.ReportError, match=re.escape(f"no states.csv of corner {SECOND}: {missing} ")):
        corners_report.write_corners(two_corners)
    assert not corners_report.corners_path(two_corners).exists()


def garble(kit, folder, change):
    return write_states(kit, SECOND, change(hand_frame(SECOND)), folder)


def test_a_states_csv_without_p_total_fails(two_corners, hand_reports):
    hand_reports()
    path = garble(two_corners, report.REPORTS, lambda frame: frame.drop(columns="p_total"))
    with pytest.raises(report.ReportError, match=re.escape(f"{path} has no column p_total")):
        corners_report.write_corners(two_corners)
    assert not corners_report.corners_path(two_corners).exists()


def test_a_value_that_is_not_a_number_fails_naming_its_state(two_corners, hand_reports):
    hand_reports()

    def change(frame):
        frame["units"] = frame["units"].astype(object)
        frame.loc[5, "units"] = "three"
        return frame
    path = garble(two_corners, report.REPORTS, change)
    with pytest.raises(report.ReportError, match=re.escape(f"{path}: units of fl_nand2_atop state 01 (tunnelling) "
                                                           "is not a finite number: three")):
        corners_report.write_corners(two_corners)


def test_a_states_csv_of_another_corner_fails(two_corners, hand_reports):
    hand_reports()
    first = (report.REPORTS / f"sky130_{FIRST}" / "states.csv").read_text()
    path = report.REPORTS / f"sky130_{SECOND}" / "states.csv"
    path.write_text(first)
    with pytest.raises(report.ReportError, match="names kit sky130 and corner tt_025C_1v80, not kit sky130 and "
                                                 "corner tt_100C_1v80"):
        corners_report.write_corners(two_corners)


def test_the_summary_step_takes_every_corner_of_the_kit_and_exits_1_on_a_missing_one(hand_reports, capsys):
    hand_reports()
    assert main(["summary", "--kit", "sky130"]) == 1
    missing = report.REPORTS / "sky130_ss_100C_1v60" / "states.csv"
    assert capsys.readouterr().err == (f"fixedleak: no states.csv of corner ss_100C_1v60: {missing} (run fixedleak "
                                       "study --kit sky130 --corner ss_100C_1v60)\n")
    assert main(["summary", "--kit", "nokit"]) == 2


def test_the_committed_report_of_sky130_is_what_its_generator_writes_from_the_committed_states():
    from fixedleak.kits import get_kit

    kit = get_kit("sky130")
    corners = [corners_report.read_corner(kit, corner) for corner in kit.corners.values()]
    text = "\n".join(corners_report.corners_lines(kit, corners)) + "\n"
    assert text == corners_report.corners_path(kit).read_text()
