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
