import pytest

from fixedleak.pending import PendingError, listing_problems, miss_key, read_pending

CHECKS = ("states", "pair")


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_as_key_and_reason(tmp_path):
    rows = read_pending(write(tmp_path, "# comment\n\nstates:fl_buf:tunnelling   gate probe 4.6% off\nplan:x  later\n"))
    assert rows == {"states:fl_buf:tunnelling": "gate probe 4.6% off", "plan:x": "later"}


@pytest.mark.parametrize("text, message", [
    ("states:fl_buf:tunnelling\n", "row states:fl_buf:tunnelling has no reason"),
    ("plan:x  later\nplan:x  again\n", "row plan:x appears twice"),
])
def test_a_garbled_pending_list_is_refused(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        read_pending(write(tmp_path, text))


def test_a_missing_pending_list_is_refused(tmp_path):
    with pytest.raises(PendingError, match="cannot read the pending list"):
        read_pending(tmp_path / "absent")


def test_a_miss_without_its_row_fails_and_a_listed_miss_passes():
    key = miss_key("states", "fl_buf", "tunnelling")
    misses = {key: "gate probe 4.6% off"}
    assert listing_problems(misses, {key}, {key: "listed"}, CHECKS) == []
    problems = listing_problems(misses, {key}, {}, CHECKS)
    assert problems == ["states:fl_buf:tunnelling misses and has no row in the pending list: gate probe 4.6% off"]


def test_a_row_whose_cell_passes_now_must_be_removed():
    key = miss_key("states", "fl_inv", "shipped")
    problems = listing_problems({}, {key}, {key: "old"}, CHECKS)
    assert problems == ["states:fl_inv:shipped stands in the pending list, but nothing under it misses any more"]


def test_rows_of_cells_outside_the_run_and_of_other_checks_are_left_alone():
    rows = {"states:fl_nor3:shipped": "not run here", "devices:k_p_check:pmos": "17.7%", "plan:ranking": "later"}
    assert listing_problems({}, {miss_key("states", "fl_inv", "shipped")}, rows, CHECKS) == []
