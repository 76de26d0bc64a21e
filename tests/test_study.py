import shutil

import pytest

import fixedleak.study as study

CELL = "fl_nand2_atop"


class Fit:
    def __init__(self, defined):
        self.defined = defined


@pytest.mark.parametrize("shipped, tunnelling, chosen", [(False, True, "tunnelling"), (True, True, "shipped"),
                                                         (True, False, "shipped")])


def test_the_estimate_takes_the_first_variant_with_gate_current(shipped, tunnelling, chosen):
    fits = {"shipped": Fit(shipped), "tunnelling": Fit(tunnelling)}
    assert study.estimate_variant(fits, ("shipped", "tunnelling")) == chosen


def test_no_variant_with_gate_current_gives_no_estimate():
    with pytest.raises(study.devices.DeviceError, match="no variant has gate current"):
        study.estimate_variant({"shipped": Fit(False), "tunnelling": Fit(False)}, ("shipped", "tunnelling"))


def test_a_cell_that_misses_in_the_shipped_run_is_left_out_of_the_library(entries):
    record = {"misses": {"states:fl_nand2_btop:shipped": "a miss", "states:fl_inv:tunnelling": "another"}}
    kept = study.passing_cells(entries, record, "shipped")
    assert "fl_nand2_btop" not in kept and "fl_inv" in kept and len(kept) == len(entries) - 1
    assert "fl_inv" not in study.passing_cells(entries, record, "tunnelling")


def test_no_library_is_written_when_every_cell_misses(study_run, tmp_path, capsys):
    kit, corner, folder, _ = study_run
    shutil.copytree(folder / "build", tmp_path / "build")
    record = tmp_path / "build" / "results" / "sky130" / "tt_025C_1v80" / "run.toml"
    record.write_text(record.read_text() + '"states:fl_nand2_atop:shipped" = "a miss written by this test"\n')
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "BUILD", tmp_path / "build")
        with pytest.raises(study.RunError, match="no cell passes in the shipped run, so no library is written"):
            study.build_library(kit, corner, "fixedleak study --cells fl_nand2_atop", [CELL])
    assert "fl_nand2_atop is left out of the library: a miss written by this test" in capsys.readouterr().out
    assert not (tmp_path / "build" / "lib").exists()
