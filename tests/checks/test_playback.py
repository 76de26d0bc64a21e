import re

import numpy as np
import pytest

from fixedleak import study
from fixedleak.checks.playback import (BOUND, Playback, PlaybackError, Result, check_vectors, draw_vectors,
                                       mapped_design, node_names, play_back, read_settings, simulate,
                                       simulated_powers)
from fixedleak.decks import source_name
from fixedleak.jobs import Job
from fixedleak.library.reader import read_liberty_cells
from fixedleak.rawfile import RawFileError
from fixedleak.verilog import read_verilog

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
NETLISTS = CASES / "power"


@pytest.fixture(scope="module")
def cells():
    return read_liberty_cells(LIBERTY)


@pytest.fixture
def chain():
    return read_verilog(NETLISTS / "chain.v", "chain")


def test_an_empty_vector_list_is_refused(chain):
    with pytest.raises(PlaybackError, match="chain: the vector list is empty"):
        check_vectors(chain, [])


@pytest.mark.parametrize("vector, words", [
    ({"a": True, "b": False, "c": True}, "vector 1 names c, which is not an input"),
    ({"a": True}, "vector 1 gives no level for b"),
    ({"a": True, "b": 2}, "vector 1 gives b the level 2"),
])
def test_a_vector_that_names_an_unknown_input_or_misses_one_is_refused(chain, vector, words):
    with pytest.raises(PlaybackError, match=words):
        check_vectors(chain, [vector])


def test_the_vectors_are_drawn_without_repeats_from_the_seed():
    inputs = ("a", "b", "c", "d", "e")
    first = draw_vectors(inputs, 16, 7)
    assert first == draw_vectors(inputs, 16, 7)
    assert len({tuple(vector.values()) for vector in first}) == 16
    assert first != draw_vectors(inputs, 16, 8)


def test_more_vectors_than_input_states_are_refused():
    with pytest.raises(PlaybackError, match="5 vectors asked of 2 inputs, which have 4"):
        draw_vectors(("a", "b"), 5, 1)


def test_the_table_sum_of_one_vector_by_hand(cells, chain):
    # a = 0 puts the inverter in state 0 and drives A of the NAND2 high; with b = 1 the NAND2 is in state 11
    levels, total = simulate(chain, cells, {"a": False, "b": True})
    assert levels["inverted"] is True and levels["y"] is False
    assert total == pytest.approx((0.0552223 + 45.4424) * 1e-12, rel=1e-12, abs=0)


def settings(tmp_path, text):
    path = tmp_path / "playback.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, words", [
    ('design = "adder_slice"\ncount = 15\nseed = 1\n', "count 15 is below the method's minimum of 16 vectors"),
    ('design = "adder_slice"\ncount = 16\n', "missing seed"),
    ('design = "adder_slice"\ncount = 16\nseed = 1\nvectors = 3\n', "unknown keys vectors"),
    ('design = "adder_slice"\ncount = 16.5\nseed = 1\n', "count 16.5 is not a whole number"),
    ('design = "adder_slice\n', "playback.toml"),
])
def test_bad_playback_settings_are_refused(tmp_path, text, words):
    with pytest.raises(PlaybackError, match=words):
        read_settings(settings(tmp_path, text))


def test_a_count_of_sixteen_vectors_is_read(tmp_path):
    assert read_settings(settings(tmp_path, 'design = "adder_slice"\ncount = 16\nseed = 1\n')) == ("adder_slice", 16, 1)


def test_sixteen_vectors_are_enough():
    assert read_settings(ROOT / "study" / "playback.toml")[1] >= 16


def result(errors):
    return Result("design", ("a",), 1, tuple(Playback(f"{index:04b}", 1e-9, 1e-9 * (1 + error))
                                             for index, error in enumerate(errors)))


@pytest.mark.parametrize("errors, worst", [((0.01, -0.03), "0001"), ((-0.03, 0.01), "0000")])
def test_the_worst_vector_in_either_order(errors, worst):
    assert result(errors).worst.bits == worst


@pytest.mark.parametrize("error, passes", [(0.0499, True), (0.0501, False), (-0.0501, False)])
def test_the_playback_bound(error, passes):
    assert result((0.0, error)).passes is passes
    assert BOUND == 0.05


def test_the_median_is_of_the_absolute_errors():
    assert result((0.01, -0.03, 0.02)).median == pytest.approx(0.02)


def test_a_design_below_twenty_cells_is_refused(kit, corner, cells, tmp_path, monkeypatch):
    folder = tmp_path / "build"
    mapped = folder / "runs" / "sky130" / "tt_025C_1v80" / "mapping" / "chain"
    mapped.mkdir(parents=True)
    (mapped / "mapped.v").write_text((NETLISTS / "chain.v").read_text())
    monkeypatch.setattr(study, "BUILD", folder)
    with pytest.raises(PlaybackError, match="chain has 2 cells, below the method's minimum of 20"):
        play_back(kit, corner, cells, {}, settings(tmp_path, 'design = "chain"\ncount = 16\nseed = 1\n'))


def inverters(count):
    nets = ["a"] + [f"n{number}" for number in range(1, count)] + ["y"]
    lines = ["module inverters (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines += [f"  fl_inv u{number} (.A({nets[number]}), .Y({nets[number + 1]}));" for number in range(count)]
    return "\n".join(lines + ["endmodule"]) + "\n"


@pytest.mark.parametrize("count, passes", [(19, False), (20, True)])
def test_a_mapped_design_needs_twenty_cells(kit, corner, tmp_path, monkeypatch, count, passes):
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    folder = study.run_folder(kit, corner, "mapping") / "inverters"
    folder.mkdir(parents=True)
    (folder / "mapped.v").write_text(inverters(count))
    if passes:
        assert len(mapped_design(kit, corner, "inverters").instances) == 20
    else:
        with pytest.raises(PlaybackError, match="inverters has 19 cells, below the method's minimum of 20"):
            mapped_design(kit, corner, "inverters")


def test_a_design_without_a_mapped_netlist_is_refused(kit, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    with pytest.raises(PlaybackError, match="no mapped netlist of inverters: .*mapped.v \\(run fixedleak map\\)"):
        mapped_design(kit, corner, "inverters")


def test_the_deck_of_the_chain_plays_back_its_tables(kit, corner, cells, chain, tmp_path):
    from fixedleak.jobs import Job, run_jobs
    from fixedleak.checks.playback import playback_deck, simulated_powers

    _, netlists = study.load_cells(kit, ["fl_inv", "fl_nand2_atop"])
    vectors = [{"a": False, "b": True}, {"a": True, "b": False}]
    job = Job("playback_chain", tmp_path / "chain", playback_deck(chain, netlists, kit, corner, vectors))
    run_jobs([job], 1)
    expected = [simulate(chain, cells, vector) for vector in vectors]
    powers = simulated_powers(job, chain, kit, corner, vectors, [levels for levels, _ in expected])
    for power, (_, tables) in zip(powers, expected):
        assert power == pytest.approx(tables, rel=0.001, abs=0)
    # state 11 of the NAND2 and state 0 of the inverter against state 10 of the NAND2 and state 1 of the inverter
    assert powers[0] < powers[1]


def operating_point(design, kit, corner, levels, index, voltages):
    names = node_names(design)
    columns = {f"v({names[net]})": corner.voltage if level else 0.0 for net, level in levels.items() if net in names}
    columns.update({f"v({names[net]})": voltage for net, voltage in voltages.items()})
    columns["vector_index"] = float(index)
    for net, level in kit.supplies(corner).items():
        columns[f"v({net.lower()})"] = level
        columns[f"i({source_name(net)})"] = 0.0
    columns.update({f"i({source_name(names[net])})": 0.0 for net in design.inputs})
    # vector n draws (n + 1) pW from the power rail
    columns[f"i({source_name(kit.power_rail)})"] = -(index + 1) * 1e-12 / corner.voltage
    return columns


def plot_bytes(columns, analysis):
    header = ["Title: made-up playback", "Date: none", f"Plotname: {analysis}", "Flags: real",
              f"No. Variables: {len(columns)}", "No. Points: 1", "Variables:"]
    header += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(columns)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + np.array([list(columns.values())], dtype="<f8").tobytes()


def playback_run(folder, design, kit, corner, expected, order=None, voltages=None, analyses=None,
                 log="ngspice-45 done\n"):
    job = Job("playback_chain", folder, "")
    folder.mkdir()
    order = range(len(expected)) if order is None else order
    voltages, analyses = voltages or {}, analyses or {}
    plots = [plot_bytes(operating_point(design, kit, corner, expected[index], index, voltages.get(index, {})),
                        analyses.get(position, "Operating Point")) for position, index in enumerate(order)]
    job.raw.write_bytes(b"".join(plots))
    if log is not None:
        job.log.write_text(log)
    return job


@pytest.fixture
def sixteen(cells, chain):
    vectors = [{"a": bool(number & 2), "b": bool(number & 1)} for number in range(16)]
    return vectors, [simulate(chain, cells, vector)[0] for vector in vectors]


def test_a_clean_run_gives_each_vector_its_power_in_order(kit, corner, chain, sixteen, tmp_path):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected)
    powers = simulated_powers(job, chain, kit, corner, vectors, expected)
    assert powers == pytest.approx([number * 1e-12 for number in range(1, 17)], rel=1e-12, abs=0)


@pytest.mark.parametrize("line", ["Error: no convergence in op", "Warning: singular matrix:  check node n_y",
                                  "op simulation(s) aborted"])
def test_a_failure_line_in_the_log_fails_the_playback(kit, corner, chain, sixteen, tmp_path, line):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected, log=f"Circuit: chain\n{line}\nngspice-45 done\n")
    with pytest.raises(PlaybackError, match=f"chain: ngspice reported '{re.escape(line)}'"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


def test_a_missing_log_fails_the_playback(kit, corner, chain, sixteen, tmp_path):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected, log=None)
    with pytest.raises(PlaybackError, match="chain: ngspice reported 'log unreadable"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


@pytest.mark.parametrize("count", [15, 17])
def test_a_raw_file_without_one_operating_point_per_vector_fails(kit, corner, chain, sixteen, tmp_path, count):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected, order=[number % 16 for number in range(count)])
    with pytest.raises(PlaybackError, match=f"states.raw: {count} operating points for 16 vectors"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


def test_a_plot_of_another_analysis_does_not_stand_in_for_a_vector(kit, corner, chain, sixteen, tmp_path):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected, analyses={3: "DC transfer characteristic"})
    with pytest.raises(PlaybackError, match="states.raw: 15 operating points for 16 vectors, and plot 4 is 'DC"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


@pytest.mark.parametrize("order, words", [
    ([1, 0] + list(range(2, 16)), "operating point 0 holds vector 1"),
    (list(range(15)) + [14], "operating point 15 holds vector 14"),
    (list(range(8)) + list(range(9, 16)) + [8], "operating point 8 holds vector 9"),
])
def test_plots_out_of_vector_order_fail(kit, corner, chain, sixteen, tmp_path, order, words):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected, order=order)
    with pytest.raises(PlaybackError, match=f"states.raw: {words}"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


def test_a_plot_without_its_vector_index_fails(kit, corner, chain, sixteen, tmp_path):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected)
    plots = job.raw.read_bytes().split(b"Title: ")[1:]
    plots[3] = plots[3].replace(b"\tvector_index\t", b"\tvector_label\t")
    job.raw.write_bytes(b"".join(b"Title: " + plot for plot in plots))
    with pytest.raises(PlaybackError, match="has no vector vector_index"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


def test_a_truncated_raw_file_fails(kit, corner, chain, sixteen, tmp_path):
    vectors, expected = sixteen
    job = playback_run(tmp_path / "run", chain, kit, corner, expected)
    job.raw.write_bytes(job.raw.read_bytes()[:-8])
    with pytest.raises(RawFileError, match=r"states.raw: plot 16 \('Operating Point'\) is truncated"):
        simulated_powers(job, chain, kit, corner, vectors, expected)


# vector 1 holds a low and b high, so inverted is high and y low
@pytest.mark.parametrize("net, voltage, passes", [
    ("y", 0.119, True), ("y", 0.121, False), ("inverted", 1.081, True), ("inverted", 1.079, False),
    ("a", 0.121, False), ("b", 1.079, False),
])
def test_a_net_past_a_tenth_of_the_supply_from_its_level_fails(ihp_kit, ihp_corner, chain, sixteen, tmp_path, net,
                                                                 voltage, passes):
    vectors, expected = sixteen
    assert ihp_corner.voltage == 1.2
    job = playback_run(tmp_path / "run", chain, ihp_kit, ihp_corner, expected, voltages={1: {net: voltage}})
    if passes:
        assert len(simulated_powers(job, chain, ihp_kit, ihp_corner, vectors, expected)) == 16
    else:
        with pytest.raises(PlaybackError, match=f"chain: vector 01: net {re.escape(net)} at {voltage:g} V, "
                                                 f"not within 10% of"):
            simulated_powers(job, chain, ihp_kit, ihp_corner, vectors, expected)
