import pytest

from conftest import ROOT
from fixedleak.cells import read_library
from fixedleak.decks import states_deck
from fixedleak.leakage.direct import analyse
from fixedleak.leakage.diffusion import geometry_problems
from fixedleak.jobs import Job, run_jobs
from fixedleak.kits import get_kit
from fixedleak.netlist import logical_lines, spice_number
from fixedleak.study import load_cells

FOLDER = ROOT / "cells" / "ihp-sg13g2"


@pytest.fixture(scope="module")
def ihp():
    kit = get_kit("ihp-sg13g2")
    return kit, kit.corner("tt_025C_1v20")


@pytest.fixture(scope="module")
def cells(ihp):
    return load_cells(ihp[0])


def test_the_ihp_cells_have_the_names_functions_pins_and_pairs_of_the_sky130_cells():
    assert read_library(FOLDER / "cells.toml") == read_library(ROOT / "cells" / "sky130" / "cells.toml")


def test_every_ihp_cell_has_the_inputs_then_vdd_and_vss_then_the_output_as_ports(cells):
    entries, netlists = cells
    for name, netlist in netlists.items():
        assert netlist.ports == entries[name].inputs + ("VDD", "VSS", entries[name].output)


def test_every_ihp_device_has_its_bulk_on_the_rail_of_its_type(cells):
    _, netlists = cells
    for netlist in netlists.values():
        for device in netlist.transistors:
            assert device.bulk == {"pmos": "VDD", "nmos": "VSS"}[device.polarity], f"{netlist.name} {device.name}"


def test_every_ihp_device_is_a_low_voltage_device_of_minimum_length(cells):
    _, netlists = cells
    for netlist in netlists.values():
        for device in netlist.transistors:
            assert device.model == {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}[device.polarity]
            assert device.length == pytest.approx(0.13, rel=1e-9)
            assert device.width >= 0.15 - 1e-9


def test_every_ihp_diffusion_reaches_0_34_um_beyond_the_gate_shared_or_not(ihp, cells):
    _, netlists = cells
    for netlist in netlists.values():
        assert geometry_problems(netlist, ihp[0]) == []
        for device in netlist.transistors:
            area, perimeter = device.width * 0.34, 2 * (device.width + 0.34)
            assert device.geometry == pytest.approx((area, area, perimeter, perimeter), rel=1e-9)


def test_the_ihp_netlists_give_lengths_in_metres_and_areas_in_square_metres():
    for path in sorted(FOLDER.glob("*.spice")):
        for _, line in logical_lines(path.read_text()):
            if not line.lower().startswith("x"):
                continue
            values = dict(word.split("=") for word in line.split() if "=" in word)
            assert all(spice_number(values[key]) < 1e-5 for key in ("w", "l", "pd", "ps")), line
            assert all(spice_number(values[key]) < 1e-11 for key in ("ad", "as")), line


def test_every_state_of_every_ihp_cell_passes_the_direct_method(ihp, cells, tmp_path):
    kit, corner = ihp
    entries, netlists = cells
    jobs = {name: Job(name, tmp_path / name, states_deck(netlist, kit, corner), kit)
            for name, netlist in netlists.items()}
    run_jobs(list(jobs.values()), 2)
    for name, job in jobs.items():
        states, _ = analyse(netlists[name], entries[name], kit, corner, job.raw, job.log)
        assert len(states) == 2 ** len(entries[name].inputs)
        assert (states.p_total > 0).all()
