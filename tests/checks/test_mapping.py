import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from fixedleak import study
from fixedleak.checks.mapping import (ABC_PROGRAM, JSON_NAME, LOG_NAME, NETLIST_NAME, TEMPORARY_NAME, MappingError,
                               check_run, design_files, library_cells, log_warnings, map_design, mapping_folder,
                               written_libraries)

LIBRARY = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
MAPPING = CASES / "mapping"
DESIGNS = design_files()
# Yosys's own ABC process hung with TERM unset or dumb once TMPDIR was 36 characters or longer
LONG_FOLDER = "a_run_folder_whose_path_is_long_enough_to_scroll_abc"
SCROLLING_LENGTH = 36
# a hang fails its case after 30 s rather than the 120 s of the project
TERMINAL_DEADLINE = 30
RUN_LINE = "Running ABC script: "
PROCESS_LINE = re.compile(r"ABC: abc_run\.sh: process (\d+) runs yosys-abc -s -f ")
ABC_PROMPT = re.compile(r"abc \d+> ")


def library_without(cell, folder):
    library = parse_liberty(LIBRARY.read_text())
    kept = [group for group in library.groups if not (group.group_name == "cell" and group.args == [cell])]
    assert len(kept) == len(library.groups) - 1
    library.groups = kept
    path = folder / f"without_{cell}.lib"
    path.write_text(f"{library}\n")
    return path


def run_folder(folder, log="abc_warning_only.log", netlist="and_gate"):
    folder.mkdir()
    shutil.copy(MAPPING / log, folder / LOG_NAME)
    shutil.copy(MAPPING / f"{netlist}.v", folder / NETLIST_NAME)
    shutil.copy(MAPPING / f"{netlist}.json", folder / JSON_NAME)
    return folder


def abc_processes(log):
    lines = Path(log).read_text().splitlines()
    processes = []
    for index, line in enumerate(lines):
        if line.startswith(RUN_LINE):
            match = PROCESS_LINE.match(lines[index + 1]) if index + 1 < len(lines) else None
            assert match, f"{log}: the ABC run at line {index + 1} names no process"
            processes.append(int(match.group(1)))
    return processes


def process_ended(pid, polls=100):
    # SIGKILL reaches a process group asynchronously, and on a loaded machine a member still ran when the test looked
    for _ in range(polls):
        if process_gone(pid):
            return True
        time.sleep(0.05)
    return False


def process_gone(pid):
    try:
        status = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return True
    # a killed child of a killed parent may stay a zombie where nothing reaps orphans
    return status.rsplit(")", 1)[1].split()[0] == "Z"


def test_there_are_at_least_three_designs():
    assert len(DESIGNS) >= 3


@pytest.mark.parametrize("design", DESIGNS, ids=[design.stem for design in DESIGNS])
def test_every_design_maps_onto_the_committed_library_with_only_its_cells(design, tmp_path):
    mapping = map_design(design, LIBRARY, tmp_path / design.stem)
    assert mapping.design == design.stem
    assert mapping.total > 0
    assert set(mapping.cells) <= set(library_cells(LIBRARY))
    assert log_warnings(tmp_path / design.stem / LOG_NAME) == []


@pytest.mark.parametrize("term", [None, "dumb", "xterm"], ids=["unset", "dumb", "xterm"])
@pytest.mark.parametrize("design", DESIGNS, ids=[design.stem for design in DESIGNS])
def test_every_design_maps_under_any_terminal_with_a_long_temporary_folder(design, term, tmp_path, monkeypatch):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    folder = tmp_path / LONG_FOLDER / design.stem
    assert len(str(folder / TEMPORARY_NAME)) > SCROLLING_LENGTH
    mapping = map_design(design, LIBRARY, folder, deadline=TERMINAL_DEADLINE)
    assert mapping.total > 0
    assert log_warnings(folder / LOG_NAME) == []


def test_each_abc_run_is_a_process_of_its_own_that_reads_no_command_line(tmp_path):
    processes = []
    for design in DESIGNS:
        map_design(design, LIBRARY, tmp_path / design.stem)
        log = tmp_path / design.stem / LOG_NAME
        runs = abc_processes(log)
        assert runs, f"{log}: no ABC run"
        assert not any(ABC_PROMPT.search(line) for line in log.read_text().splitlines())
        processes += runs
    assert len(set(processes)) == len(processes)


def test_an_abc_run_that_never_answers_is_stopped_at_the_deadline(tmp_path):
    folder = tmp_path / "run"
    start = time.monotonic()
    with pytest.raises(MappingError) as error:
        map_design(DESIGNS[0], LIBRARY, folder, abc=MAPPING / "abc_silent.sh", deadline=2)
    elapsed = time.monotonic() - start
    message = str(error.value)
    assert f"mapping of {DESIGNS[0].stem} failed" in message
    assert "did not finish within the deadline of 2 s" in message
    assert str(folder / LOG_NAME) in message
    assert elapsed < 12
    assert process_ended(int((folder / "abc_silent.pid").read_text()))


def test_an_abc_run_that_exits_non_zero_fails_the_mapping(tmp_path):
    with pytest.raises(MappingError) as error:
        map_design(DESIGNS[0], LIBRARY, tmp_path / "run", abc=MAPPING / "abc_exit_3.sh")
    message = str(error.value)
    assert f"mapping of {DESIGNS[0].stem} failed: yosys exited with 1" in message
    assert "ABC: execution of script" in message and "failed: return code 3 " in message
    assert str(tmp_path / "run" / LOG_NAME) in message


def test_an_abc_program_whose_path_holds_a_space_is_refused_before_yosys_runs(tmp_path):
    program = tmp_path / "with space" / "abc_run.sh"
    program.parent.mkdir()
    shutil.copy(ABC_PROGRAM, program)
    with pytest.raises(MappingError, match=r"the ABC program's path .*with space.* holds a space or a quote"):
        map_design(DESIGNS[0], LIBRARY, tmp_path / "run", abc=program)
    assert not (tmp_path / "run" / LOG_NAME).exists()


@pytest.mark.parametrize("arguments", [[], ["-s"], ["-f", "abc.script"], ["-s", "-f"],
                                       ["-s", "-f", "abc.script", "more"], ["-c"], ["-c", "read_lib", "more"],
                                       ["-x", "abc.script"]])
def test_the_abc_wrapper_refuses_any_other_call(arguments, tmp_path):
    result = subprocess.run([ABC_PROGRAM, *arguments], cwd=tmp_path, input="empty\nsource abc.script\n",
                            capture_output=True, text=True, timeout=20)
    assert result.returncode == 2
    assert result.stderr.startswith("abc_run.sh: refused arguments")
    assert result.stdout == ""


def test_a_library_without_a_buffer_stops_abc(tmp_path):
    library = library_without("fl_buf", tmp_path)
    with pytest.raises(MappingError) as error:
        map_design(DESIGNS[0], library, tmp_path / "run")
    message = str(error.value)
    assert f"mapping of {DESIGNS[0].stem} failed" in message
    # the sh that Yosys starts ABC from reports its SIGSEGV as 128 + 11
    assert "ABC: execution of script" in message and "failed: return code 139 " in message
    assert "no buffer cell" in message
    assert str(tmp_path / "run" / LOG_NAME) in message


@pytest.mark.parametrize("design", DESIGNS, ids=[design.stem for design in DESIGNS])
def test_a_library_without_fl_nand2_atop_maps_onto_fl_nand2_btop_instead(design, tmp_path):
    library = library_without("fl_nand2_atop", tmp_path)
    whole = map_design(design, LIBRARY, tmp_path / "whole").cells
    reduced = map_design(design, library, tmp_path / "reduced").cells
    assert "fl_nand2_atop" in whole and "fl_nand2_btop" not in whole
    assert reduced == {("fl_nand2_btop" if name == "fl_nand2_atop" else name): count for name, count in whole.items()}


def test_a_netlist_naming_a_cell_that_the_library_lacks_fails(tmp_path):
    folder = run_folder(tmp_path / "and_gate", netlist="and_gate_unknown_cell")
    with pytest.raises(MappingError, match="the netlist holds fl_and2, not a cell of"):
        check_run("and_gate", folder, LIBRARY, library_cells(LIBRARY))


def test_a_netlist_of_library_cells_passes_with_its_counts(tmp_path):
    folder = run_folder(tmp_path / "and_gate")
    mapping = check_run("and_gate", folder, LIBRARY, library_cells(LIBRARY))
    assert mapping.cells == {"fl_inv": 1, "fl_nand2_atop": 1}


def test_a_netlist_without_cells_fails(tmp_path):
    folder = run_folder(tmp_path / "and_gate")
    shutil.copy(MAPPING / "no_cells.json", folder / JSON_NAME)
    with pytest.raises(MappingError, match="the netlist holds no cell"):
        check_run("and_gate", folder, LIBRARY, library_cells(LIBRARY))


@pytest.mark.parametrize("log, words", [
    ("yosys_warning.log", "Warning: Wire and_gate.\\spare is used but has no driver."),
    ("file_warning.log", "and_gate.v:3: Warning: Identifier `\\middle' is implicitly declared."),
    ("warning_count_only.log", "Warnings: 1 unique messages, 1 total"),
])
def test_a_log_holding_a_yosys_warning_fails(tmp_path, log, words):
    folder = run_folder(tmp_path / "and_gate", log=log)
    with pytest.raises(MappingError) as error:
        check_run("and_gate", folder, LIBRARY, library_cells(LIBRARY))
    assert "the log holds Yosys warnings" in str(error.value) and words in str(error.value)


def test_a_log_whose_only_warnings_are_abc_lines_passes():
    assert log_warnings(MAPPING / "abc_warning_only.log") == []


def test_a_log_that_stops_before_the_end_of_the_script_fails():
    with pytest.raises(MappingError, match="Yosys did not finish"):
        log_warnings(MAPPING / "unfinished.log")


@pytest.mark.parametrize("name", [LOG_NAME, NETLIST_NAME, JSON_NAME])
def test_a_missing_output_file_fails(tmp_path, name):
    folder = run_folder(tmp_path / "and_gate")
    (folder / name).unlink()
    with pytest.raises(MappingError, match=f"mapping of and_gate failed: {name} missing"):
        check_run("and_gate", folder, LIBRARY, library_cells(LIBRARY))


def test_mapping_without_yosys_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(DESIGNS[0], LIBRARY, tmp_path / "run")


def test_the_map_step_prints_one_line_per_design(tmp_path, monkeypatch, capsys):
    import fixedleak.study as study
    from fixedleak.cli import main

    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    kit_library = ROOT / "lib" / "fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib"
    for library in (LIBRARY, kit_library):
        shutil.copy(library, tmp_path / "build" / "lib" / library.name)
    assert main(["map"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"{library.name} {design.stem}" for library in (LIBRARY, kit_library)
                                                      for design in DESIGNS]
    folder = tmp_path / "build" / "runs" / "sky130" / "tt_025C_1v80" / "mapping"
    assert all((folder / design.stem / NETLIST_NAME).is_file() for design in DESIGNS)
    assert all((folder / f"lib_{kit_library.stem}" / design.stem / NETLIST_NAME).is_file() for design in DESIGNS)


def test_the_map_step_exits_1_when_a_design_fails_to_map(tmp_path, monkeypatch, capsys):
    import fixedleak.study as study
    from fixedleak.cli import main

    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    library_without("fl_buf", tmp_path).rename(tmp_path / "build" / "lib" / LIBRARY.name)
    assert main(["map"]) == 1
    assert capsys.readouterr().err.startswith(f"fixedleak: mapping of {DESIGNS[0].stem} failed")


def test_the_map_step_without_a_library_exits_2(tmp_path, monkeypatch, capsys):
    import fixedleak.study as study
    from fixedleak.cli import main

    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    assert main(["map"]) == 2
    assert capsys.readouterr().err.startswith(f"fixedleak: no library {tmp_path}/build/lib/{LIBRARY.name}")


def test_the_map_step_with_an_unknown_kit_exits_2(capsys):
    from fixedleak.cli import main

    assert main(["map", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_the_first_corner_maps_its_built_libraries_and_a_further_corner_its_committed_and_sample_ones(kit, corner):
    first = [path.relative_to(ROOT).as_posix() for path in written_libraries(kit, corner)]
    assert first == ["build/lib/fixedleak_sky130_tt_025C_1v80.lib", "build/lib/fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib"]
    further = [path.relative_to(ROOT).as_posix() for path in written_libraries(kit, kit.corner("ss_100C_1v60"))]
    assert further == ["lib/corners/fixedleak_sky130_ss_100C_1v60.lib",
                       "lib/corners/fixedleak_sky130_fd_sc_hd_ss_100C_1v60.lib",
                       "build/lib/sample/fixedleak_sky130_ss_100C_1v60.lib",
                       "build/lib/sample/fixedleak_sky130_fd_sc_hd_ss_100C_1v60.lib"]


def test_only_the_own_full_library_maps_into_the_folder_that_power_and_paths_read(kit, corner):
    further = kit.corner("ss_100C_1v60")
    folders = [mapping_folder(kit, further, path) for path in written_libraries(kit, further)]
    assert folders[0] == study.run_folder(kit, further, "mapping")
    assert len(set(folders)) == 4 and all(folder.parent == folders[0] for folder in folders[1:])
