import re
import shutil
import subprocess

import pytest

from fixedleak import study
from fixedleak.timing import paths
from fixedleak.jobs import Job, run_jobs
from fixedleak.kits import get_kit
from fixedleak.library.reader import read_liberty_cells, read_liberty_timing
from fixedleak.timing.paths import (BOUND, READBACK_AGREEMENT, STAGE_AGREEMENT, TIE, Measured, NoVectorError,
                                    PathResult, check_readback, check_stage_delays, check_vector, derive_vector,
                                    read_settings, record_choices, report_paths, side_choice, worst_path)
from fixedleak.timing.sta_report import PathEntry, PathError, Stage, TimedPath, parse_report
from fixedleak.verilog import read_verilog
from fixedleak.timing.arcs import read_record

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
FOLDER = CASES / "paths"
RECORDS = FOLDER / "records"
TWO_STAGE = [PathEntry(1, "two_stage", "a", "rise", "y"), PathEntry(2, "two_stage", "b", "fall", "y")]


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


def records(folder, *names):
    return {name: read_record(RECORDS / folder, name) for name in names}


def choices(found, path):
    return record_choices([path], found)


def b1_path(design, slew=0.1, load=0.005, edge="rise"):
    entry = PathEntry(1, design, "b1", edge, "y")
    stage = Stage("u_o21ai", "fl_o21ai_parfoot", "B1", "Y", edge, "fall" if edge == "rise" else "rise", slew, load,
                  0.1)
    return TimedPath(entry, (stage,), 0.1, stage.output_edge, 0.05)


def o21ai():
    return read_verilog(FOLDER / "o21ai.v", "o21ai")


def test_tied_side_states_are_all_legal_and_the_first_vector_in_order_wins(cells):
    # B1 at 01, 10 and 11 takes 90, 100 and 100.05 ps: 10 and 11 tie, and 10 comes first in the order 00, 01, 10, 11
    found = records("tied", "fl_o21ai_parfoot")
    path = b1_path("o21ai")
    assert side_choice(found["fl_o21ai_parfoot"], path.stages[0])[0] == ("10", "11")
    assert derive_vector(o21ai(), cells, choices(found, path), path) == {"a1": True, "a2": False}
    for vector in ({"a1": True, "a2": False}, {"a1": True, "a2": True}):
        assert check_vector(o21ai(), cells, choices(found, path), path, vector)[0].label in ("10", "11")


def test_a_side_state_just_past_the_tie_is_not_legal(cells):
    # 11 lies 0.11 ps above 10, so only 11 sets the table value
    found = records("apart", "fl_o21ai_parfoot")
    path = b1_path("o21ai")
    assert side_choice(found["fl_o21ai_parfoot"], path.stages[0])[0] == ("11",)
    assert derive_vector(o21ai(), cells, choices(found, path), path) == {"a1": True, "a2": True}
    assert TIE == 1e-4


def test_a_vector_that_leaves_a_cell_in_another_side_state_is_refused(cells):
    found = records("tied", "fl_o21ai_parfoot")
    words = (r"path 1 \(o21ai b1 rise to y\): the vector a1=0 a2=1 b1=rise is refused: u_o21ai \(fl_o21ai_parfoot\) "
             r"pin B1 sits in side state 01 of A1 A2 before the edge, another side state than 10 or 11")
    with pytest.raises(PathError, match=words):
        check_vector(o21ai(), cells, choices(found, b1_path("o21ai")), b1_path("o21ai"), {"a1": False, "a2": True})


def test_a_vector_that_does_not_switch_the_path_is_refused(cells):
    found = records("tied", "fl_o21ai_parfoot")
    with pytest.raises(PathError, match="net y does not fall with the launching edge"):
        check_vector(o21ai(), cells, choices(found, b1_path("o21ai")), b1_path("o21ai"), {"a1": False, "a2": False})


def test_a_path_with_no_legal_vector_fails_naming_the_path(cells):
    # A1 and A2 share a net, so B1 sees 11 only; at 0.07 ns and 1.3 fF the corners record sets 10 alone
    design = read_verilog(FOLDER / "o21ai_shared.v", "o21ai_shared")
    path = b1_path("o21ai_shared")
    assert derive_vector(design, cells, choices(records("tied", "fl_o21ai_parfoot"), path), path) == {"a": True}
    words = (r"path 1 \(o21ai_shared b1 rise to y\) has no legal vector: of the 2 vectors of the other inputs, 1 "
             r"switches the path, none of them with every cell in the side state that sets its table value. In the "
             r"first, u_o21ai \(fl_o21ai_parfoot\) pin B1 sits in side state 11 of A1 A2 before the edge, another "
             r"side state than 10")
    with pytest.raises(NoVectorError, match=words):
        path = b1_path("o21ai_shared", 0.07, 0.0013)
        derive_vector(design, cells, choices(records("corners", "fl_o21ai_parfoot"), path), path)


def test_a_path_that_no_vector_switches_fails_naming_the_path(cells):
    # a reaches both inputs of the NAND2, once through the inverter, so its output stays high
    design = read_verilog(FOLDER / "blocked.v", "blocked")
    entry = PathEntry(1, "blocked", "a", "rise", "y")
    path = TimedPath(entry, (Stage("u_inv", "fl_inv", "A", "Y", "rise", "fall", 0.1, 0.001, 0.04),
                             Stage("u_nand", "fl_nand2_atop", "A", "Y", "fall", "rise", 0.03, 0.005, 0.09)),
                     0.13, "rise", 0.1)
    with pytest.raises(NoVectorError, match=r"path 1 \(blocked a rise to y\) has no legal vector: of the 1 vectors "
                                            r"of the other inputs, none switches the path"):
        derive_vector(design, cells, choices(records("plain", "fl_inv", "fl_nand2_atop"), path), path)


def test_the_side_state_choice_off_the_grid_in_both_axes_by_hand():
    record = read_record(RECORDS / "corners", "fl_o21ai_parfoot")
    # slew 0.07 ns is 0.4 of the way from 0.05 to 0.1, and load 1.3 fF 0.3 of the way from 1 to 2 fF
    # 01: (0.030 * 0.7 + 0.040 * 0.3) * 0.6 + (0.036 * 0.7 + 0.047 * 0.3) * 0.4 = 0.03552
    # 10: (0.032 * 0.7 + 0.041 * 0.3) * 0.6 + (0.035 * 0.7 + 0.046 * 0.3) * 0.4 = 0.03614
    legal, values = side_choice(record, b1_path("o21ai", 0.07, 0.0013).stages[0])
    assert values["01"] == pytest.approx(0.03552, abs=1e-12)
    assert values["10"] == pytest.approx(0.03614, abs=1e-12)
    assert legal == ("10",)


def test_the_side_state_choice_in_the_last_interval_by_hand():
    record = read_record(RECORDS / "corners", "fl_o21ai_parfoot")
    # the middle of the last interval of both axes, 0.15 ns and 3 fF
    # 01: ((0.047 + 0.069) / 2 + (0.062 + 0.088) / 2) / 2 = 0.0665
    # 10: ((0.046 + 0.070) / 2 + (0.063 + 0.085) / 2) / 2 = 0.0660
    legal, values = side_choice(record, b1_path("o21ai", 0.15, 0.003).stages[0])
    assert values["01"] == pytest.approx(0.0665, abs=1e-12)
    assert values["10"] == pytest.approx(0.0660, abs=1e-12)
    assert legal == ("01",)


def test_a_stage_outside_the_table_fails_naming_cell_and_pin():
    record = read_record(RECORDS / "corners", "fl_o21ai_parfoot")
    with pytest.raises(PathError, match=r"u_o21ai \(fl_o21ai_parfoot\) pin B1: slew 0.3 and load 0.003 lie outside"):
        side_choice(record, b1_path("o21ai", 0.3, 0.003).stages[0])


def result(number, error):
    entry = PathEntry(number, "design", "a", "rise", "y")
    return PathResult(TimedPath(entry, (), 0.5 * (1 + error), "rise", 0.1), None, {}, (), Measured(0.5, 0.1, 0.0))


@pytest.mark.parametrize("error, passes", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_the_path_bound(error, passes):
    assert result(1, error).passes is passes
    assert BOUND == 0.10


@pytest.mark.parametrize("errors, worst", [((0.02, -0.05), 2), ((-0.05, 0.02), 1)])
def test_the_worst_path_in_either_order(errors, worst):
    assert worst_path([result(number, error) for number, error in enumerate(errors, start=1)]).path.entry.number == worst


def test_a_report_that_does_not_follow_the_netlist_fails(cells):
    text = (FOLDER / "two_stage.paths.log").read_text().replace("v u_nand/A (fl_nand2_atop)", "v u_nand/B (fl_nand2_atop)")
    found = parse_report(text, TWO_STAGE, "log")
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    with pytest.raises(PathError, match=r"path 1 \(two_stage a rise to y\): u_nand/B is on b, not on inverted"):
        paths.path_nets(design, cells, found[1])


def test_opensta_times_and_reads_back_the_two_stage_design(tmp_path):
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    found, readback = report_paths(design, LIBERTY, TWO_STAGE, 0.1, 0.005, tmp_path)
    assert found[1].arrival == pytest.approx(0.134054, abs=1e-6)
    assert (readback.annotated, readback.total) == (7, 7) and readback.difference <= 1e-5


def test_a_warning_while_reading_the_sdf_back_fails(tmp_path):
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    sdf = tmp_path / "two_stage.sdf"
    shutil.copy(FOLDER / "unknown_instance.sdf", sdf)
    script = paths.script_text(design, LIBERTY, TWO_STAGE, 0.1, 0.005, sdf, True)
    with pytest.raises(PathError, match="two_stage: OpenSTA: Warning .*instance u_gone not found"):
        paths.run_sta(design, script, tmp_path, "readback")


def readback(change=None):
    text = (FOLDER / "two_stage.readback.log").read_text()
    changed = change(text) if change else text
    assert change is None or changed != text
    first = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    return check_readback(design, FOLDER / "two_stage.sdf", first, TWO_STAGE, changed, "readback.log")


def shifted(first, second):
    # each path's arrival stands in its output point, its last point and its arrival line
    def change(text):
        for arrival, shift in (("0.134110", first), ("0.133386", second)):
            text = text.replace(arrival, f"{float(arrival) + shift:.6f}")
        return text
    return change


def one_delay_not_annotated(text):
    return (text.replace("cell arcs                             3           3           0",
                         "cell arcs                             3           2           1")
                .replace("                                      7           7           0",
                         "                                      7           6           1"))


def test_a_read_back_with_every_delay_annotated_and_the_same_arrivals_passes():
    found = readback()
    assert (found.annotated, found.total, found.difference) == (7, 7, 0.0)


def test_a_read_back_with_one_delay_not_annotated_fails():
    # the rows still add up, so the annotation report itself is read
    with pytest.raises(PathError, match=r"two_stage: read_sdf annotated 6 of 7 delays; log readback.log"):
        readback(one_delay_not_annotated)


@pytest.mark.parametrize("first, second", [(0.000009, 0.0), (0.0, -0.000009), (0.000005, -0.000009),
                                           (-0.000009, 0.000005)])
def test_arrivals_read_back_within_0_01_ps_pass_and_the_largest_difference_is_kept(first, second):
    assert readback(shifted(first, second)).difference == pytest.approx(0.000009, abs=1e-12)
    assert READBACK_AGREEMENT == 1e-5


@pytest.mark.parametrize("first, second", [(0.000011, 0.0), (0.0, -0.000011), (0.000011, 0.000005),
                                           (0.000005, -0.000011)])
def test_an_arrival_read_back_0_011_ps_off_fails_on_either_path(first, second):
    with pytest.raises(PathError, match=r"two_stage: the arrivals after read_sdf differ by up to 0.0110 ps from the "
                                        r"Liberty's; log readback.log"):
        readback(shifted(first, second))


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    with pytest.raises(PathError, match="sta is not on PATH"):
        report_paths(design, LIBERTY, TWO_STAGE, 0.1, 0.005, tmp_path)


def test_a_record_from_another_run_than_the_liberty_fails():
    found = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")
    with pytest.raises(PathError, match=r"u_inv \(fl_inv\) A to Y: OpenSTA's delay 41.213 ps is not the record's "
                                        r"40.000 ps, so the Liberty and the timing record come from different runs"):
        check_stage_delays(found[1], choices(records("plain", "fl_inv", "fl_nand2_atop"), found[1]))


def flat_records(inverter, nand):
    found = records("plain", "fl_inv", "fl_nand2_atop")
    found["fl_inv"]["pins"]["A"]["tables"]["cell_fall"][""] = [[inverter, inverter], [inverter, inverter]]
    found["fl_nand2_atop"]["pins"]["A"]["tables"]["cell_rise"]["1"] = [[nand, nand], [nand, nand]]
    return found


@pytest.mark.parametrize("inverter, nand", [(0.041213 + 0.000009, 0.092897), (0.041213, 0.092897 - 0.000009)])
def test_a_record_within_0_01_ps_of_the_stage_delays_passes(inverter, nand):
    # path 1 takes 41.213 ps in u_inv and 92.897 ps in u_nand
    found = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")
    check_stage_delays(found[1], choices(flat_records(inverter, nand), found[1]))
    assert STAGE_AGREEMENT == 1e-5


@pytest.mark.parametrize("inverter, nand, words", [
    (0.041213 + 0.000011, 0.092897,
     r"u_inv \(fl_inv\) A to Y: OpenSTA's delay 41.213 ps is not the record's 41.224 ps"),
    (0.041213, 0.092897 - 0.000011,
     r"u_nand \(fl_nand2_atop\) A to Y: OpenSTA's delay 92.897 ps is not the record's 92.886 ps"),
])
def test_a_record_0_011_ps_off_a_stage_delay_fails_naming_the_stage(inverter, nand, words):
    found = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")
    with pytest.raises(PathError, match=rf"path 1 \(two_stage a rise to y\): {words}"):
        check_stage_delays(found[1], choices(flat_records(inverter, nand), found[1]))


def test_a_path_listed_as_having_no_vector_that_has_one_fails(cells):
    found = records("tied", "fl_o21ai_parfoot")
    with pytest.raises(PathError, match=r"stands under \[\[no_vector\]\], but the vector a1=1 a2=0 b1=rise is legal"):
        paths.no_vector_reason(o21ai(), cells, choices(found, b1_path("o21ai")), b1_path("o21ai"))


def test_the_two_stage_path_against_a_hand_built_deck(tmp_path, kit, corner, cells):
    design = read_verilog(FOLDER / "two_stage.v", "two_stage")
    path = parse_report((FOLDER / "two_stage.paths.log").read_text(), TWO_STAGE, "log")[1]
    _, netlists = study.load_cells(kit, ["fl_inv", "fl_nand2_atop"])
    text, stop, expected = paths.path_deck(design, netlists, kit, corner, path, {"b": True}, 0.1, 0.005,
                                           choices(records("plain", "fl_inv", "fl_nand2_atop"), path), cells)
    job = Job("path_1", tmp_path / "path_1", text)
    run_jobs([job], 1)
    measured = paths.read_path_log(job.log, path, stop, expected, corner.voltage)
    # the same two cells by hand: a ramps over its whole swing in 0.1 ns / 0.6 from 100 ps, b high, 5 fF on y
    hand = "\n".join(["* fl_inv into pin A of fl_nand2_atop, a rising into 5 fF with b high", kit.model_lines(corner),
                      ".temp 25", ".option gmin=1e-18", f".include {netlists['fl_inv'].path.resolve()}",
                      f".include {netlists['fl_nand2_atop'].path.resolve()}",
                      "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
                      "va a 0 pwl(0 0 100p 0 266.667p 1.8)", "vb b 0 1.8",
                      "xinv a VGND VNB VPB VPWR n fl_inv", "xnand n b VGND VNB VPB VPWR y fl_nand2_atop", "cy y 0 5f",
                      ".tran 1p 1.5n 0 1p",
                      ".meas tran hand_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1", ".end"])
    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / "hand.sp").write_text(hand)
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = re.findall(r"^hand_delay\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(found) == 1
    assert measured.delay == pytest.approx(float(found[0]) * 1e9, rel=0.01)
    assert measured.side_excursion < 0.05


def settings(tmp_path, text):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    return path


ONE = '[[path]]\ndesign = "comparator"\nfrom = "a[0]"\nedge = "rise"\nto = "equal"\n'


@pytest.mark.parametrize("text, words", [
    ("load = 0.005\n" + ONE, "missing slew"),
    ("slew = 0.1\nload = 0.005\nloads = 1\n" + ONE, "unknown keys loads"),
    ("slew = 0\nload = 0.005\n" + ONE, "slew 0 is not a positive number"),
    ("slew = 0.1\nload = 0.005\n" + ONE.replace('"rise"', '"up"'), "edge 'up', not rise or fall"),
    ("slew = 0.1\nload = 0.005\n" + ONE.replace('to = "equal"\n', ''), "not design, from, edge and to"),
    ("slew = 0.1\nload = 0.005\n" + ONE + ONE, r"path 2 \(comparator a\[0\] rise to equal\) is listed twice"),
    ("slew = 0.1\nload = 0.005\npath = []\n", r"no \[\[path\]\] entry"),
    ('slew = 0.1\nload = "5f"\n' + ONE, "load '5f' is not a positive number"),
])
def test_bad_path_settings_are_refused(tmp_path, text, words):
    with pytest.raises(PathError, match=words):
        read_settings(settings(tmp_path, text))


def test_the_committed_list_holds_eight_to_twelve_timed_paths():
    slew, load, entries = read_settings()
    timed = [entry for entry in entries if entry.timed]
    assert 8 <= len(timed) <= 12
    assert (slew, load) == (0.1, 0.005)
    assert {entry.design for entry in timed} == {path.stem for path in (ROOT / "designs").glob("*.v")}


# the stop time and watched nets of the deck that path_deck writes for b1_path("o21ai") with a1=1 and a2=0
O21AI_STOP = 1.5166666666666668e-09
O21AI_NETS = [("b1", False, True, False), ("y", True, False, False), ("a1", True, True, True),
              ("a2", False, False, True)]


def read_case(name):
    return paths.read_path_log(FOLDER / f"o21ai.{name}.log", b1_path("o21ai"), O21AI_STOP, O21AI_NETS, 1.8)


def test_the_path_log_cases_follow_the_deck_of_their_path(kit, corner, cells):
    _, netlists = study.load_cells(kit, ["fl_o21ai_parfoot"])
    path = b1_path("o21ai")
    _, stop, expected = paths.path_deck(o21ai(), netlists, kit, corner, path, {"a1": True, "a2": False}, 0.1, 0.005,
                                        choices(records("tied", "fl_o21ai_parfoot"), path), cells)
    assert stop == pytest.approx(O21AI_STOP, rel=1e-12)
    assert expected == O21AI_NETS


def test_a_measured_path_log_reads_delay_slew_and_side_excursion():
    assert read_case("measured") == Measured(pytest.approx(0.0889575), pytest.approx(0.0715193), 0.0)


def test_net_levels_within_1_percent_of_their_rails_pass():
    # y lies 0.0179 V off 1.8 V before the edge and 0.0179 V off 0 V at the end
    assert read_case("level_within").delay == pytest.approx(0.0889575)
    assert paths.LEVEL_BOUND == 0.01


@pytest.mark.parametrize("name", ["side_a1_within", "side_a2_within"])
def test_a_side_input_that_stays_short_of_half_the_supply_passes_and_the_largest_excursion_is_kept(name):
    # one side input moves 0.499 of the supply and the other 0.3, a1 down from 1.8 V and a2 up from 0 V
    assert read_case(name).side_excursion == pytest.approx(0.499, abs=1e-9)


def test_a_path_log_within_six_digits_of_the_end_of_the_transient_passes():
    # reached 1.52666 ns of 1.526667 ns is 0.44e-5 short, within the 1e-5 that six printed digits allow
    assert read_case("reached_within").delay == pytest.approx(0.0889575)


@pytest.mark.parametrize("name, words", [
    ("level_past_low", "net y lies at 0.0181 V at the end, not within 1% of 0 V"),
    ("level_past_high", "net y lies at 1.782 V before the edge, not within 1% of 1.8 V"),
    ("side_a1_past", r"side input a1 crosses half the supply during the run, so a cell leaves its side state "
                     r"\(0.9 V to 1.8 V\)"),
    ("side_a2_past", r"side input a2 crosses half the supply during the run, so a cell leaves its side state "
                     r"\(0 V to 0.9 V\)"),
    ("delay_sentinel", r"the delay was not measured \(its sentinel survived\)"),
    ("slew_sentinel", r"the output slew was not measured \(its sentinel survived\)"),
    ("delay_garbled", "no single delay line with two numbers"),
    ("level_missing", "3 level lines for 4 nets"),
    ("no_reached", "the transient did not reach 1.52667e-09 s"),
    ("stopped_early", "the transient did not reach 1.52667e-09 s"),
    ("reached_short", "the transient did not reach 1.52667e-09 s"),
    ("retried_stopped_early", "the transient did not reach 1.52667e-09 s"),
    ("measure_failed", r"ngspice reported 'Error: measure  path_delay  trig\(TARG\) : out of interval'"),
    ("aborted", r"ngspice reported 'tran simulation\(s\) aborted'"),
    ("absent", "cannot be read"),
])
def test_a_bad_path_log_fails_naming_the_path_and_the_log(name, words):
    with pytest.raises(PathError, match=rf"path 1 \(o21ai b1 rise to y\): ngspice log .*o21ai\.{name}\.log: {words}"):
        read_case(name)


def test_a_run_made_again_after_timestep_too_small_passes():
    assert read_case("retried").delay == pytest.approx(0.0889575)


B1_PATHS = [PathEntry(1, "o21ai", "b1", "rise", "y"), PathEntry(2, "o21ai", "b1", "fall", "y")]


def without_group(text, *marks):
    # removes the group that opens on the line of the last mark, each mark found after the one before
    start = 0
    for mark in marks:
        start = text.index(mark, start)
    start = text.rindex("\n", 0, start) + 1
    end, depth = text.index("{", start), 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
        if depth == 0:
            return text[:start] + text[end + 1:]


@pytest.fixture(scope="module")
def liberty_timing(cells):
    timing, entries = paths.liberty_timing(get_kit("sky130"), LIBERTY, cells, {"o21ai": o21ai()})
    return timing, entries


@pytest.fixture(scope="module")
def b1_sides(tmp_path_factory, liberty_timing):
    # OpenSTA times b1 rising and falling through the committed Liberty, and ngspice runs B1's three side states
    kit = get_kit("sky130")
    folder = tmp_path_factory.mktemp("b1_sides")
    found, _ = report_paths(o21ai(), LIBERTY, B1_PATHS, 0.1, 0.005, folder / "sta")
    timed = [found[entry.number] for entry in B1_PATHS]
    _, netlists = study.load_cells(kit, ["fl_o21ai_parfoot"])
    timing, entries = liberty_timing
    choices = paths.liberty_choices(kit, kit.corner("tt_025C_1v80"), timing, entries, netlists, timed,
                                    folder / "sides", 3)
    return timed, choices, netlists, folder / "sides"


def test_the_simulated_side_states_of_b1_leave_the_slowest_alone_legal(b1_sides):
    timed, choices, _, folder = b1_sides
    for path in timed:
        choice = choices[path.stages[0]]
        assert (choice.source, choice.side_pins, choice.sides) == ("Liberty", ("A1", "A2"), ("01", "10", "11"))
        ranked = sorted(choice.values, key=choice.values.get, reverse=True)
        assert ranked == ["01", "10", "11"]
        assert choice.values["01"] - choice.values["10"] > TIE
        assert choice.legal == ("01",)
    # both paths meet B1 at the same slew and load, so one point runs at a 1 ps maximum step
    deck = (folder / "fl_o21ai_parfoot" / "fl_o21ai_parfoot_B1_01_paths" / "deck.sp").read_text()
    assert "compose slews values 0.1 0" in deck and "compose loads values 0.005 0" in deck
    assert "compose steps values 1 0" in deck


def test_the_liberty_and_the_record_give_the_same_sides_vector_and_deck_at_the_first_corner(b1_sides, cells, kit,
                                                                                             corner):
    timed, by_liberty, netlists, _ = b1_sides
    by_record = record_choices(timed, records("committed", "fl_o21ai_parfoot"))
    for path in timed:
        check_stage_delays(path, by_record)
        check_stage_delays(path, by_liberty)
        for stage in path.stages:
            first, second = by_record[stage], by_liberty[stage]
            assert (first.side_pins, first.sides, first.legal) == (second.side_pins, second.sides, second.legal)
            assert first.table_value == pytest.approx(second.table_value, abs=STAGE_AGREEMENT)
        vector = derive_vector(o21ai(), cells, by_record, path)
        assert derive_vector(o21ai(), cells, by_liberty, path) == vector
        assert ([side.label for side in check_vector(o21ai(), cells, by_record, path, vector)]
                == [side.label for side in check_vector(o21ai(), cells, by_liberty, path, vector)])
        decks = [paths.path_deck(o21ai(), netlists, kit, corner, path, vector, 0.1, 0.005, choices, cells)
                 for choices in (by_record, by_liberty)]
        assert decks[0] == decks[1]


@pytest.mark.parametrize("simulated, legal", [
    ({"01": 0.0606, "10": 0.0542, "11": 0.0470}, ("01",)),
    ({"01": 0.0470, "10": 0.0542, "11": 0.0606}, ("11",)),
    ({"01": 0.0542, "10": 0.0606, "11": 0.0470}, ("10",)),
])
def test_the_slowest_simulated_side_state_is_legal_whatever_its_place(liberty_timing, monkeypatch, tmp_path,
                                                                      simulated, legal):
    timing, entries = liberty_timing

    def simulate(kit, corner, timing, entries, netlists, stages, folder, workers=None):
        return {stage: simulated for stage in stages}

    monkeypatch.setattr(paths, "simulated_sides", simulate)
    path = b1_path("o21ai", 0.1, 0.005)
    choice = paths.liberty_choices(None, None, timing, entries, {}, [path], tmp_path)[path.stages[0]]
    assert (choice.legal, choice.values) == (legal, simulated)


def test_an_arc_with_one_side_state_takes_the_liberty_table_off_the_grid_by_hand(liberty_timing, tmp_path):
    timing, entries = liberty_timing
    # A1 falling into cell_rise, between slews 0.0531329 and 0.122474 ns and loads 2.07429 and 4.22493 fF
    # across (0.08 - 0.0531329) / (0.122474 - 0.0531329) = 0.387463, down (0.003 - 0.00207429) / 0.00215064 = 0.430435
    # low 0.13748 * 0.569565 + 0.198332 * 0.430435 = 0.163673, high 0.162691 * 0.569565 + 0.223308 * 0.430435 = 0.188783
    # 0.163673 * 0.612537 + 0.188783 * 0.387463 = 0.173402
    entry = PathEntry(1, "o21ai", "a1", "fall", "y")
    stage = Stage("u_o21ai", "fl_o21ai_parfoot", "A1", "Y", "fall", "rise", 0.08, 0.003, 0.173402)
    path = TimedPath(entry, (stage,), 0.173402, "rise", 0.1)
    choice = paths.liberty_choices(None, None, timing, entries, {}, [path], tmp_path)[stage]
    assert choice.table_value == pytest.approx(0.173402, abs=1e-6)
    assert (choice.side_pins, choice.sides, choice.legal) == (("A2", "B1"), ("01",), ("01",))
    assert choice.values == {"01": choice.table_value}
    check_stage_delays(path, {stage: choice})
    assert not tmp_path.joinpath("fl_o21ai_parfoot").exists()


def test_a_stage_delay_off_the_liberty_table_fails_naming_the_stage(liberty_timing, tmp_path):
    timing, entries = liberty_timing
    entry = PathEntry(1, "o21ai", "a1", "fall", "y")
    stage = Stage("u_o21ai", "fl_o21ai_parfoot", "A1", "Y", "fall", "rise", 0.08, 0.003, 0.173402 + 0.000011)
    path = TimedPath(entry, (stage,), stage.delay, "rise", 0.1)
    choices = paths.liberty_choices(None, None, timing, entries, {}, [path], tmp_path)
    with pytest.raises(PathError, match=r"u_o21ai \(fl_o21ai_parfoot\) A1 to Y: OpenSTA's delay 173.413 ps is not "
                                        r"the Liberty table's 173.402 ps"):
        check_stage_delays(path, choices)


def test_a_liberty_without_a_table_of_the_arc_fails_naming_cell_pin_and_table(liberty_timing, tmp_path):
    _, entries = liberty_timing
    text = without_group(LIBERTY.read_text(), "cell (fl_o21ai_parfoot)", 'related_pin : "B1"', "cell_fall (")
    timing = read_liberty_timing(LIBERTY, text)
    assert ("B1", "cell_rise") in timing["fl_o21ai_parfoot"].tables
    with pytest.raises(PathError, match="the Liberty has no cell_fall table of fl_o21ai_parfoot from pin B1"):
        paths.liberty_choices(None, None, timing, entries, {}, [b1_path("o21ai")], tmp_path)


def test_a_liberty_without_a_cell_of_the_design_fails_naming_the_cell(tmp_path):
    liberty = tmp_path / "without_o21ai.lib"
    liberty.write_text(without_group(LIBERTY.read_text(), "cell (fl_o21ai_parfoot)"))
    with pytest.raises(PathError, match=rf"the Liberty {liberty} holds no cell fl_o21ai_parfoot"):
        paths.liberty_timing(get_kit("sky130"), liberty, read_liberty_cells(liberty), {"o21ai": o21ai()})


def test_a_liberty_function_that_differs_from_the_cell_list_fails(tmp_path):
    liberty = tmp_path / "other_function.lib"
    # the first cell with this function is fl_o21ai_parfoot
    liberty.write_text(LIBERTY.read_text().replace('function : "!((A1|A2)&B1)"', 'function : "!((A1&A2)|B1)"', 1))
    assert liberty.read_text() != LIBERTY.read_text()
    with pytest.raises(PathError, match=r"fl_o21ai_parfoot has another function in the Liberty than"):
        paths.liberty_timing(get_kit("sky130"), liberty, read_liberty_cells(liberty), {"o21ai": o21ai()})
