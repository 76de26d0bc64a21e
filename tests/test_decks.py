import re

import numpy as np

from conftest import CASES, ROOT
from fixedleak.cells import load_netlist
from fixedleak.decks import DECK_FOLDER, source_name, states_deck
from fixedleak.jobs import Job, run_job
from fixedleak.kits import get_kit
from fixedleak.netlist import read_cell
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


def test_the_state_deck_takes_the_abstol_of_its_kit(kit, corner, entries):
    ihp = get_kit("ihp-sg13g2")
    decks = {
        "1e-17": states_deck(load_netlist(entries["fl_nand2_atop"], kit, ROOT / "cells" / "sky130"), kit, corner),
        "1e-16": states_deck(read_cell(CASES / "ihp" / "fl_nand2_atop.spice", ihp, ("A", "B"), ("Y",)), ihp,
                             ihp.corner("tt_025C_1v20")),
    }
    for abstol, deck in decks.items():
        assert f".option gmin=1e-18 abstol={abstol} reltol=1e-6 itl1=20000" in deck.splitlines()
