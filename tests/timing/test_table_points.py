import re
import subprocess

import pytest

from fixedleak.library.reader import read_liberty_timing
from fixedleak.timing.arcs import bilinear

from conftest import ROOT

OWN = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
KIT_CELLS = ROOT / "lib" / "fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"

# Points off the grid of the committed tt_025C_1v80 libraries, each with its cell file, the switching input that
# rises at 1 ns and the side inputs held at 1.8 V. The decks hold gmin at 1e-18, as signoff and the leakage decks
# do, so that the nets inside a stack start the edge where the cell's leakage holds them.
POINTS = {
    "fl_nand3 C with A and B high, slow input into a small load": (
        OWN, "fl_nand3", ROOT / "cells" / "sky130" / "fl_nand3.spice", "C", ("A", "B"),
        "xcell A B C VGND VNB VPB VPWR Y fl_nand3", 0.9055, 0.9555),
    "sky130_fd_sc_hd__inv_1 A, slow input off the centre of a wide load interval": (
        KIT_CELLS, "sky130_fd_sc_hd__inv_1", EXTRACTED / "sky130_fd_sc_hd__inv_1.spice", "A", (),
        "xcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1", 1.373, 4.804),
}


def hand_fall_delay(folder, kit, corner, cell_file, pin, sides, instance, slew, load):
    ramp = slew / 0.6
    stop = 1.0 + 2 * ramp + 2.0
    lines = [f"* {pin} rising in {slew:g} ns into {load:g} fF", kit.model_lines(corner), f".include {cell_file}",
             ".temp 25", ".option gmin=1e-18",
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0",
             *(f"v{side.lower()} {side} 0 1.8" for side in sides),
             f"v{pin.lower()} {pin} 0 pwl(0 0 1n 0 {1 + ramp:.6g}n 1.8)",
             instance, f"cy Y 0 {load:g}f",
             f".tran 1p {stop:.6g}n 0 1p",
             f".meas tran fall_delay trig v({pin.lower()}) val=0.9 rise=1 targ v(y) val=0.9 fall=1", ".end"]
    folder.mkdir()
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = re.search(r"^fall_delay\s*=\s*(\S+)", output, re.MULTILINE)
    assert found, f"no fall_delay in the log of {folder / 'hand.sp'}"
    return float(found.group(1)) * 1e12


@pytest.mark.parametrize("name", POINTS)
def test_the_committed_cell_fall_holds_within_5_percent_or_2_ps_of_a_hand_written_deck_off_the_grid(
        name, tmp_path, kit, corner):
    library, cell, cell_file, pin, sides, instance, slew, load = POINTS[name]
    table = read_liberty_timing(library)[cell].tables[pin, "cell_fall"]
    written = bilinear(table.slews, table.loads, table.values, slew, load * 1e-3) * 1e3
    simulated = hand_fall_delay(tmp_path / "hand", kit, corner, cell_file, pin, sides, instance, slew, load)
    assert abs(written - simulated) <= max(0.05 * abs(simulated), 2.0), (
        f"{cell} {pin} cell_fall at {slew:g} ns and {load:g} fF: table {written:.2f} ps, transistors "
        f"{simulated:.2f} ps")


def test_the_arc_deck_starts_a_stack_edge_where_the_hand_written_deck_does(tmp_path, kit, corner):
    from fixedleak import study
    from fixedleak.jobs import Job, run_job
    from fixedleak.timing.arcs import arc_deck, cell_arcs, read_arc_log

    _, _, cell_file, pin, sides, instance, slew, load = POINTS["fl_nand3 C with A and B high, slow input into a "
                                                               "small load"]
    entries, netlists = study.load_cells(kit, ["fl_nand3"])
    arc = next(arc for arc in cell_arcs(entries["fl_nand3"]) if arc.pin == pin)
    point = (slew, load * 1e-3)
    job = Job("arc", tmp_path / "arc", arc_deck(netlists["fl_nand3"], arc, kit, corner, [point], [1.0], [1.0]))
    run_job(job)
    measured = read_arc_log(job.log, arc, [point], corner.voltage)[point].cell_fall * 1e3
    simulated = hand_fall_delay(tmp_path / "hand", kit, corner, cell_file, pin, sides, instance, slew, load)
    assert measured == pytest.approx(simulated, rel=0.01)
