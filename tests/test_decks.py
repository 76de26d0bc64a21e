import re

import numpy as np

from conftest import ROOT
from fixedleak.cells import load_netlist
from fixedleak.decks import DECK_FOLDER, source_name, states_deck
from fixedleak.jobs import Job, run_job
from fixedleak.rawfile import read_raw


def control_block(text):
    return re.search(r"^\.control$(.*?)^\.endc$", text, re.M | re.S).group(1)


def test_every_deck_template_runs_one_thread():
    templates = sorted(DECK_FOLDER.glob("*.sp"))
    assert templates
    for template in templates:
        assert "set num_threads=1" in control_block(template.read_text()).splitlines(), template.name


def test_written_section_gives_the_same_currents_as_lib(kit, corner, entries, tmp_path):
    cell = load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130")
    written = Job("written", tmp_path / "written", states_deck(cell, kit, corner))
    library = Job("library", tmp_path / "library", states_deck(cell, kit, corner, models=kit.library_line(corner)))
    assert ".lib" not in written.deck and kit.library_line(corner) in library.deck
    for job in (written, library):
        run_job(job)
    plots = read_raw(written.raw), read_raw(library.raw)
    assert len(plots[0]) == len(plots[1]) == 16
    sources = [f"i({source_name(net)})" for net in list(kit.supplies(corner)) + list(cell.inputs)]
    for first, second in zip(*plots):
        assert first.names == second.names
        for name in sources:
            assert np.array_equal(first.vector(name), second.vector(name)), name
        assert np.array_equal(first.values, second.values)
