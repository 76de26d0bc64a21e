import re
import subprocess
from dataclasses import dataclass

import pytest

from fixedleak.library.reader import read_liberty_timing
from fixedleak.timing.arcs import bilinear

from conftest import ROOT

OWN = ROOT / "lib" / "fixedleak_sky130_tt_025C_1v80.lib"
KIT_CELLS = ROOT / "lib" / "fixedleak_sky130_fd_sc_hd_tt_025C_1v80.lib"
OWN_125C = ROOT / "lib" / "corners" / "fixedleak_sky130_tt_125C_1v80.lib"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"


@dataclass(frozen=True)
class Point:
    library: object
    corner: str
    cell: str
    cell_file: object
    pin: str
    rising: bool
    sides: dict
    instance: str
    table: str
    slew: float
    load: float


# Points off the grid of committed libraries, each with its cell file, the switching input and its edge at 1 ns, and
# the side inputs as shares of the supply. The decks hold gmin at 1e-18, as signoff and the leakage decks do, so that
# the nets inside a stack start the edge where the cell's leakage holds them.
POINTS = {
    "fl_nand3 C with A and B high, slow input into a small load": Point(
        OWN, "tt_025C_1v80", "fl_nand3", ROOT / "cells" / "sky130" / "fl_nand3.spice", "C", True, {"A": 1, "B": 1},
        "xcell A B C VGND VNB VPB VPWR Y fl_nand3", "cell_fall", 0.9055, 0.9555),
    "sky130_fd_sc_hd__inv_1 A, slow input off the centre of a wide load interval": Point(
        KIT_CELLS, "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", EXTRACTED / "sky130_fd_sc_hd__inv_1.spice", "A", True, {},
        "xcell A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1", "cell_fall", 1.373, 4.804),
    "fl_nor3_sized A at 125 C with B and C low, on the bend of the output slew between the grid slews": Point(
        OWN_125C, "tt_125C_1v80", "fl_nor3_sized", ROOT / "cells" / "sky130" / "fl_nor3_sized.spice", "A", False,
        {"B": 0, "C": 0}, "xcell A B C VGND VNB VPB VPWR Y fl_nor3_sized", "rise_transition", 0.09335, 1.514),
}


def hand_edge(folder, kit, corner, point):
    voltage = corner.voltage
    ramp = point.slew / 0.6
    stop = 1.0 + 2 * ramp + 2.0
    before, after = (0, voltage) if point.rising else (voltage, 0)
    input_edge, output_edge = ("rise", "fall") if point.rising else ("fall", "rise")
    first, last = (0.8 * voltage, 0.2 * voltage) if point.rising else (0.2 * voltage, 0.8 * voltage)
    pin = point.pin.lower()
    lines = [f"* {point.pin} {input_edge} in {point.slew:g} ns into {point.load:g} fF", kit.model_lines(corner),
             f".include {point.cell_file}", f".temp {corner.temperature:g}", ".option gmin=1e-18",
             f"vpwr VPWR 0 {voltage:g}", f"vpb VPB 0 {voltage:g}", "vgnd VGND 0 0", "vnb VNB 0 0",
             *(f"v{side.lower()} {side} 0 {share * voltage:g}" for side, share in point.sides.items()),
             f"v{pin} {point.pin} 0 pwl(0 {before:g} 1n {before:g} {1 + ramp:.6g}n {after:g})",
             point.instance, f"cy Y 0 {point.load:g}f",
             f".tran 0.25p {stop:.6g}n 0 0.25p",
             f".meas tran delay trig v({pin}) val={voltage / 2:g} {input_edge}=1 targ v(y) val={voltage / 2:g} "
             f"{output_edge}=1",
             f".meas tran transition trig v(y) val={first:g} {output_edge}=1 targ v(y) val={last:g} {output_edge}=1",
             ".end"]
    folder.mkdir()
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    output = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(delay|transition)\s*=\s*(\S+)", output, re.MULTILINE))
    assert set(found) == {"delay", "transition"}, f"no delay or transition in the log of {folder / 'hand.sp'}"
    return {name: float(value) * 1e12 for name, value in found.items()}


def hand_value(folder, kit, point):
    found = hand_edge(folder, kit, kit.corner(point.corner), point)
    return found["transition" if point.table.endswith("transition") else "delay"]


@pytest.mark.parametrize("name", POINTS)
def test_the_committed_table_holds_within_5_percent_or_2_ps_of_a_deck_written_in_the_test_off_the_grid(
        name, tmp_path, kit):
    point = POINTS[name]
    table = read_liberty_timing(point.library)[point.cell].tables[point.pin, point.table]
    written = bilinear(table.slews, table.loads, table.values, point.slew, point.load * 1e-3) * 1e3
    simulated = hand_value(tmp_path / "hand", kit, point)
    assert abs(written - simulated) <= max(0.05 * abs(simulated), 2.0), (
        f"{point.cell} {point.pin} {point.table} at {point.slew:g} ns and {point.load:g} fF, {point.corner}: "
        f"table {written:.2f} ps, transistors {simulated:.2f} ps")


def test_the_arc_deck_starts_a_stack_edge_where_the_hand_written_deck_does(tmp_path, kit, corner):
    from fixedleak import study
    from fixedleak.jobs import Job, run_job
    from fixedleak.timing.arcs import arc_deck, cell_arcs, read_arc_log

    point = POINTS["fl_nand3 C with A and B high, slow input into a small load"]
    entries, netlists = study.load_cells(kit, ["fl_nand3"])
    arc = next(arc for arc in cell_arcs(entries["fl_nand3"]) if arc.pin == point.pin)
    grid_point = (point.slew, point.load * 1e-3)
    job = Job("arc", tmp_path / "arc", arc_deck(netlists["fl_nand3"], arc, kit, corner, [grid_point], [1.0], [1.0]))
    run_job(job)
    measured = read_arc_log(job.log, arc, [grid_point], corner.voltage)[grid_point]
    simulated = hand_edge(tmp_path / "hand", kit, corner, point)
    assert measured.cell_fall * 1e3 == pytest.approx(simulated["delay"], rel=0.01)
    assert measured.fall_transition * 1e3 == pytest.approx(simulated["transition"], rel=0.01)
