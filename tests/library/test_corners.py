import dataclasses
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from fixedleak.cells import CellEntry
from fixedleak.kits import KITS
from fixedleak.library import corners, crosscheck
from fixedleak.library.corners import CornerError, input_digest, read_digests, stale_cells, with_digests
from fixedleak.netlist import read_cell
from fixedleak.study import corner_keys, load_cells

CORNER_LIBRARIES = ROOT / "lib" / "corners"
SAMPLE_LIBRARIES = ROOT / "lib" / "sample"
INVERTER = CellEntry("case_inv", ("A",), "Y", "!A", "inv", (), None)
BUFFER = CellEntry("case_buf", ("A",), "X", "A", "buf", (), None)


def library_text(names):
    cells = "\n".join(f"  cell ({name}) {{\n    area : 1;\n  }}" for name in names)
    return f"/* generated */\nlibrary (case) {{\n{cells}\n}}\n"


def library_of(path):
    # the library's own name begins with fixedleak_ and ends in its corner
    for kit in KITS.values():
        for corner in kit.corners.values():
            if path.stem == f"fixedleak_{kit.name}_{corner.name}":
                return kit, corner, "own"
            if kit.kit_library and path.stem == f"fixedleak_{kit.kit_library.name}_{corner.name}":
                return kit, corner, "kit"
    raise AssertionError(f"{path.name} names no kit and corner of this project")


def cell_groups(path):
    library = parse_liberty(path.read_text())
    cells = {group.args[0]: str(group) for group in library.get_groups("cell")}
    templates = {group.args[0]: str(group) for group in library.get_groups("lu_table_template")}
    header = {attribute.name: str(attribute.value) for attribute in library.attributes}
    return header, cells, templates


@pytest.fixture
def case(tmp_path, kit, corner):
    netlist = tmp_path / "case_inv.spice"
    shutil.copy(CASES / "netlists" / "case_inv.spice", netlist)
    path = tmp_path / "case.lib"
    path.write_text(library_text(["case_inv"]))
    with_digests(path, {"case_inv": input_digest(kit, corner, INVERTER, netlist)})
    cell = read_cell(netlist, kit, INVERTER.inputs, (INVERTER.output,))
    return path, netlist, {"case_inv": INVERTER}, {"case_inv": cell}


def test_unchanged_inputs_leave_no_cell_stale(case, kit, corner):
    path, _, entries, netlists = case
    assert stale_cells(kit, corner, path, entries, netlists) == []


def test_a_changed_netlist_line_names_the_cell_and_corner(case, kit, corner):
    path, netlist, entries, netlists = case
    netlist.write_text(netlist.read_text().replace("w=0.42", "w=0.43"))
    problems = stale_cells(kit, corner, path, entries, netlists)
    assert len(problems) == 1 and problems[0].startswith("case_inv at tt_025C_1v80: ")


def test_a_changed_corner_record_names_the_cell_and_corner(case, kit, corner):
    path, _, entries, netlists = case
    warmer = dataclasses.replace(corner, temperature=corner.temperature + 1)
    problems = stale_cells(kit, warmer, path, entries, netlists)
    assert len(problems) == 1 and problems[0].startswith("case_inv at tt_025C_1v80: ")


def test_a_changed_cell_entry_or_deck_template_makes_the_cell_stale(case, kit, corner, tmp_path):
    path, _, entries, netlists = case
    changed = {"case_inv": dataclasses.replace(INVERTER, footprint="inv_other")}
    assert len(stale_cells(kit, corner, path, changed, netlists)) == 1
    templates = tmp_path / "decks"
    shutil.copytree(ROOT / "decks", templates)
    (templates / "arc.sp").write_text((templates / "arc.sp").read_text() + "* one more line\n")
    assert len(stale_cells(kit, corner, path, entries, netlists, templates)) == 1


def test_a_changed_kit_record_makes_the_cell_stale_but_its_corner_list_does_not(case, kit, corner):
    path, _, entries, netlists = case
    assert stale_cells(dataclasses.replace(kit, corners={}), corner, path, entries, netlists) == []
    assert len(stale_cells(dataclasses.replace(kit, state_abstol=kit.state_abstol * 2), corner, path, entries,
                           netlists)) == 1


def test_a_library_without_a_digest_of_every_cell_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(["case_inv", "case_buf"]))
    with_digests(path, {"case_inv": "0" * 64})
    with pytest.raises(CornerError, match="no digest of case_buf"):
        read_digests(path)
    path.write_text(library_text([]))
    with pytest.raises(CornerError, match="no digest of any cell"):
        read_digests(path)


def test_a_garbled_or_foreign_digest_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(["case_inv"]).replace("  cell (case_inv)", "  /* inputs of case_inv: sha256 12ab */\n"
                                                                         "  cell (case_inv)"))
    with pytest.raises(CornerError, match="no digest of case_inv"):
        read_digests(path)
    path.write_text(library_text(["case_inv"]))
    with_digests(path, {"case_inv": "1" * 64})
    path.write_text(path.read_text().replace("library (case) {", "library (case) {\n  /* inputs of case_buf: sha256 "
                                                                 + "2" * 64 + " */"))
    with pytest.raises(CornerError, match="digests of case_buf, which the library does not hold"):
        read_digests(path)
    with pytest.raises(CornerError, match="no corner library"):
        read_digests(tmp_path / "missing.lib")


def test_a_digest_goes_before_its_own_cell_group_only(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(["case_inv", "case_inv_wide"]))
    with_digests(path, {"case_inv": "a" * 64, "case_inv_wide": "b" * 64})
    text = path.read_text()
    assert re.search(r"sha256 a{64} \*/\n  cell \(case_inv\) \{", text)
    assert re.search(r"sha256 b{64} \*/\n  cell \(case_inv_wide\) \{", text)
    assert read_digests(path) == {"case_inv": "a" * 64, "case_inv_wide": "b" * 64}
    with pytest.raises(CornerError, match="0 cell groups of case_nand2"):
        with_digests(path, {"case_nand2": "c" * 64})


def test_rows_of_a_further_corner_end_in_its_name(kit, corner):
    further = kit.corner("ss_100C_1v60")
    assert corner_keys(kit, corner, {"timing:fl_inv:A"}) == {"timing:fl_inv:A"}
    assert corner_keys(kit, further, {"timing:fl_inv:A"}) == {"timing:fl_inv:A/ss_100C_1v60"}
    assert corner_keys(kit, further, {"states:fl_inv:shipped": "misses"}) == {
        "states:fl_inv:shipped/ss_100C_1v60": "misses"}


def test_corner_and_sample_libraries_are_written_at_further_corners_only(kit, corner):
    with pytest.raises(CornerError, match="tt_025C_1v80 is the first corner of sky130"):
        corners.other_corner(kit, corner)
    corners.other_corner(kit, kit.corner("tt_125C_1v80"))


def test_a_sample_run_takes_only_sample_cells(kit):
    assert corners.sample_names(kit, None) == (list(kit.sample), list(kit.kit_library.sample))
    assert corners.sample_names(kit, ["sky130_fd_sc_hd__inv_1", "fl_inv"]) == (["fl_inv"], ["sky130_fd_sc_hd__inv_1"])
    with pytest.raises(CornerError, match="fl_nand3 is not a sample cell of sky130"):
        corners.sample_names(kit, ["fl_nand3"])


def test_every_sample_holds_a_buffer():
    for kit in KITS.values():
        assert "fl_buf" in kit.sample
        assert any("buf" in name for name in kit.kit_library.sample)


def test_each_sample_library_holds_its_cells_as_the_full_library_does():
    samples = sorted(SAMPLE_LIBRARIES.glob("*.lib"))
    assert samples, f"no sample library under {SAMPLE_LIBRARIES}"
    assert sorted(path.name for path in samples) == sorted(path.name for path in CORNER_LIBRARIES.glob("*.lib"))
    for path in samples:
        kit, _, library = library_of(path)
        header, cells, templates = cell_groups(path)
        full_header, full_cells, full_templates = cell_groups(CORNER_LIBRARIES / path.name)
        expected = kit.sample if library == "own" else kit.kit_library.sample
        assert sorted(cells) == sorted(name for name in expected if name in full_cells), path.name
        assert header == full_header, path.name
        for name, group in cells.items():
            assert group == full_cells[name], f"{name} in {path.name}"
            template = f"{name}_grid"
            assert templates[template] == full_templates[template], f"{template} in {path.name}"


@pytest.fixture(scope="module")
def extracted():
    # the kit cells' netlists are written afresh, so a change in the extraction shows as a stale library
    for kit in KITS.values():
        if any(library_of(path)[0] is kit and library_of(path)[2] == "kit" for path in CORNER_LIBRARIES.glob("*.lib")):
            entries = crosscheck.read_library(crosscheck.cell_table(kit))
            subprocess.run(["signoff", "extract", f"signoff/{kit.kit_library.name}.toml", *entries], cwd=ROOT,
                           check=True, capture_output=True)
    return crosscheck.EXTRACTED


def test_every_committed_corner_library_was_made_from_the_inputs_of_today(extracted):
    libraries = sorted(CORNER_LIBRARIES.glob("*.lib"))
    assert libraries, f"no corner library under {CORNER_LIBRARIES}"
    problems = []
    for path in libraries:
        kit, corner, library = library_of(path)
        entries, netlists = load_cells(kit) if library == "own" else crosscheck.load_kit_cells(kit, folder=extracted)
        problems += stale_cells(kit, corner, path, entries, netlists)
    assert problems == []


def test_corner_libraries_refuse_the_results_of_a_sample_run(kit, tmp_path, monkeypatch):
    from fixedleak import study

    monkeypatch.setattr(study, "BUILD", tmp_path / "build")
    further = kit.corner("tt_100C_1v80")
    entries, netlists = load_cells(kit)
    study.run_record_path(kit, further).parent.mkdir(parents=True)
    monkeypatch.setattr(study, "commit_name", lambda: "0000000")
    study.write_run_record(kit, further, "fixedleak sample --kit sky130 --corner tt_100C_1v80",
                           {name: netlists[name] for name in kit.sample}, False, {})
    with pytest.raises(study.RunError, match="last written by `fixedleak sample --kit sky130 --corner tt_100C_1v80`, "
                                             "which is not a whole study"):
        corners.write_corner_libraries(kit, further, "fixedleak corners --kit sky130 --corner tt_100C_1v80")


def test_corner_libraries_refuse_results_of_another_netlist_naming_the_cell(kit):
    from fixedleak.study import RunError, file_digest, kept_cells

    entries, netlists = load_cells(kit, ["fl_inv", "fl_buf"])
    record = {"command": "fixedleak study", "misses": {},
              "cells": {"fl_inv": file_digest(netlists["fl_inv"].path), "fl_buf": "0" * 64}}
    with pytest.raises(RunError, match="the netlist of fl_buf is not the one that `fixedleak study` characterised; "
                                       "run fixedleak study"):
        kept_cells(entries, record, "shipped", netlists, "fixedleak study")
    record["cells"]["fl_buf"] = file_digest(netlists["fl_buf"].path)
    record["misses"] = {"states:fl_buf:shipped": "fl_buf: state 1 misses"}
    assert kept_cells(entries, record, "shipped", netlists, "fixedleak study") == ["fl_inv"]
