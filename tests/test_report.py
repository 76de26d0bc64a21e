import pandas as pd
import pytest

import fixedleak.report as report


@pytest.mark.parametrize("values, state", [([1.0e-17, 2.0e-17], "11"), ([2.0e-17, 1.0e-17], "00")])
def test_the_summary_picks_the_largest_value_in_either_order(values, state):
    frame = pd.DataFrame({"state": ["00", "11"], "value": values})
    assert report.largest_row(frame, frame.value).state == state


def test_the_summary_refuses_an_empty_column():
    frame = pd.DataFrame({"state": [], "value": []})
    with pytest.raises(report.ReportError, match="no largest value"):
        report.largest_row(frame, frame.value)


def test_each_committed_report_stays_under_100_kB_and_a_further_corners_reports_under_300_kB():
    from fixedleak.kits import KITS

    folders = {folder.name: folder for folder in report.REPORTS.iterdir() if folder.is_dir()}
    further = [f"{kit.name}_{name}" for kit in KITS.values() for name in list(kit.corners)[1:]]
    assert set(further) <= set(folders), f"no reports of {sorted(set(further) - set(folders))}"
    for folder in folders.values():
        for path in folder.iterdir():
            assert path.stat().st_size <= 100_000, path
    for name in further:
        assert sum(path.stat().st_size for path in folders[name].iterdir()) <= 300_000, name


def test_each_committed_report_across_corners_stays_under_100_kB():
    for path in report.REPORTS.glob("*_corners.md"):
        assert path.stat().st_size <= 100_000, path
