import re

import pytest

from conftest import CASES
from fixedleak.timing.sta_report import PathEntry, PathError, parse_report

FOLDER = CASES / "paths"
TWO_STAGE = [PathEntry(1, "two_stage", "a", "rise", "y"), PathEntry(2, "two_stage", "b", "fall", "y")]


def test_an_opensta_report_is_read_cell_by_cell():
    found = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")
    first = found[1]
    assert [(stage.instance, stage.pin, stage.input_edge, stage.output_edge) for stage in first.stages] == [
        ("u_inv", "A", "rise", "fall"), ("u_nand", "A", "fall", "rise")]
    assert first.stages[1].slew == 0.027632 and first.stages[1].load == 0.005 and first.stages[1].delay == 0.092897
    assert first.arrival == 0.13411 and first.end_edge == "rise"
    assert found[2].stages[0].pin == "B" and found[2].arrival == 0.133386


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("0.092897    0.134110", "0.0928x7    0.134110"), "unparsed line"),
    (lambda text: text.replace("Path Type: max", "Path Type: max\nsomething else"), "unparsed line 'something else'"),
    (lambda text: text[:text.index("path 2 begins") + 200], "the report ends inside path 2"),
    (lambda text: text[:text.index("path 2 begins")], "path 2 .* is missing from the report"),
    (lambda text: re.sub(r"(path 2 begins\n).*?(path 2 ends)", r"\1No paths found.\n\2", text, flags=re.S),
     "OpenSTA found no such path"),
    (lambda text: text.replace("0.134110   data arrival time", ""), "the report is truncated"),
    (lambda text: text.replace("Endpoint: y (output port)", "Endpoint: z (output port)", 1), "the report names"),
    (lambda text: text + "path 3 begins\npath 3 ends\n", "path 3 is not on the list"),
])
def test_a_garbled_truncated_or_short_report_fails(change, words):
    text = change((FOLDER / "two_stage.paths.log").read_text())
    with pytest.raises(PathError, match=words):
        parse_report(text, TWO_STAGE, "log")


def test_the_annotation_report_is_read_and_must_add_up():
    text = (FOLDER / "two_stage.readback.log").read_text()
    _, totals = parse_report(text, TWO_STAGE, "log", read_back=True)
    assert totals == [7, 7, 0]
    with pytest.raises(PathError, match="does not add up"):
        parse_report(text.replace("cell arcs                             3           3           0",
                                  "cell arcs                             3           2           0"),
                     TWO_STAGE, "log", read_back=True)
    with pytest.raises(PathError, match="no annotation report"):
        parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log", read_back=True)
