import argparse
import sys

from .cells import CellError
from .checks.mapping import MappingError, map_designs
from .checks.playback import BOUND as PLAYBACK_BOUND, PlaybackError, play_back
from .checks.power import AGREEMENT, PowerError, built_liberty, report_power
from .checks.power_report import write_power
from .decks import DeckError
from .jobs import JobError, ToolError, require_tool
from .kits import KitError, get_kit
from .leakage.assignment import AssignmentError
from .leakage.corners_report import write_corners
from .leakage.devices import DeviceError
from .leakage.diffusion import DiffusionError
from .leakage.direct import StateFailure
from .leakage.ranking import RankingError
from .leakage.structure import StructureError
from .leakage.study_report import write_study
from .leakage.tunnelling import TunnellingError
from .leakage.tunnelling_report import write_tunnelling
from .library.crosscheck import CrossCheckError, build_kit_library, characterise_kit_library
from .library.corners import CornerError, characterise_sample, write_corner_libraries
from .library.crosscheck_report import write_kit_leakage, write_kit_timing
from .library.liberty import LibertyError
from .netlist import NetlistError
from .pending import PendingError
from .rawfile import RawFileError
from .report import ReportError
from .study import RunError, build_library, characterise, load_cells, timing_folder
from .timing.arcs import TimingError, read_record
from .timing.paths import BOUND as PATH_BOUND, PathError, run_paths
from .timing.paths_report import write_paths
from .timing import step_rule
from .timing.sizing import SizingError, size_cells
from .timing.sizing_report import write_sizing
from .timing.step_rule_report import write_step_rule
from .timing.timing_report import write_timing
from .timing.views import VERILOG_FOLDER, write_views
from .verilog import VerilogError

INPUT_ERRORS = (KitError, ToolError, NetlistError, CellError, DeckError, StructureError, TunnellingError,
                PendingError, DiffusionError, AssignmentError, FileNotFoundError, CornerError)
RUN_ERRORS = (JobError, StateFailure, RawFileError, LibertyError, DeviceError, ReportError, RunError, SizingError,
              MappingError, RankingError, PowerError, PlaybackError, TimingError, CrossCheckError, PathError,
              VerilogError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="fixedleak")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, text in (("sizing", "search the reference inverter's PMOS width and check the sized netlists"),
                       ("study", "characterise the cells, estimate their states, write the Liberty and the report"),
                       ("states", "run and check the state sweeps"),
                       ("lib", "write the Liberty from the checked state tables"),
                       ("report", "write the study reports from the study's results"),
                       ("map", "map every design under designs/ onto the built Liberty with Yosys and ABC"),
                       ("power", "compare report_power with the Python sum and play the tables back in ngspice"),
                       ("paths", "time the listed paths in OpenSTA and ngspice, and read each design's SDF back"),
                       ("steps", "simulate every grid point of the kit's step cell again at the finest step and "
                                 "compare it with the timing record"),
                       ("verilog", "write the Verilog view of every cell under verilog/KIT from the last study's timing"),
                       ("kit", "characterise the kit's own cells on their extracted netlists, write the kit cross-check "
                               "library and compare its leakage states with the kit's"),
                       ("corners", "write the full and sample libraries of a corner other than the kit's first from "
                                   "its last study and kit runs, with each cell's input digest"),
                       ("sample", "characterise the sample cells at a corner other than the kit's first and write "
                                  "their libraries under build/lib/sample"),
                       ("summary", "write the kit's report across its corners from the states.csv of every corner")):
        step = steps.add_parser(name, help=text)
        step.add_argument("--kit", default="sky130")
        if name != "summary":
            step.add_argument("--corner", default=None, help="the kit's first corner if not given")
        if name == "map":
            step.add_argument("--sample", choices=("built", "committed"), default="built",
                              help="at a corner other than the first, map the sample of build/lib/sample or lib/sample")
        if name not in ("lib", "report", "sizing", "map", "power", "paths", "verilog", "steps", "corners",
                        "summary"):
            step.add_argument("--cells", nargs="*", default=None)
            step.add_argument("--workers", type=int, default=None)
    return parser.parse_args(argv)


def check_power(kit, corner, command):
    liberty, cells = built_liberty(kit, corner)
    _, _, comparisons = report_power(kit, corner, liberty, cells)
    _, netlists = load_cells(kit)
    result = play_back(kit, corner, cells, netlists)
    write_power(kit, corner, command, comparisons, result)
    misses = [f"report_power of {item.design} with the set {item.probability_set} misses: largest difference "
              f"{item.worst_error:.2e} against {AGREEMENT:g}" for item in comparisons if not item.passes]
    if not result.passes:
        misses.append(f"playback of {result.design} misses the {PLAYBACK_BOUND:.0%} bound: worst error "
                      f"{result.worst.error:+.3%} at vector {result.worst.bits}")
    if misses:
        raise RunError("\n".join(misses))


def check_paths(kit, corner, command, from_liberty=False):
    liberty, cells = built_liberty(kit, corner)
    _, netlists = load_cells(kit)
    slew, load, results, refused, readbacks = run_paths(kit, corner, liberty, cells, netlists,
                                                        from_liberty=from_liberty)
    write_paths(kit, corner, command, slew, load, results, refused, readbacks, from_liberty)
    misses = [f"{item.path.entry.name} misses the {PATH_BOUND:.0%} bound: OpenSTA {item.sta * 1e3:.2f} ps, ngspice "
              f"{item.ngspice * 1e3:.2f} ps, error {item.error:+.2%}" for item in results if not item.passes]
    if misses:
        raise RunError("\n".join(misses))


def check_steps(kit, corner, command):
    record, differences = step_rule.second_simulation(kit, corner)
    write_step_rule(kit, corner, command, record, differences)
    missed = [difference for difference in differences if not difference.passes]
    for name, worst in step_rule.worst_by_table(differences).items():
        print(f"{record['cell']} {name}: largest difference {worst.error * 1e3:.3f} ps at {worst.slew:g} ns and "
              f"{worst.load * 1e3:g} fF, {worst.share:.2f} of the bound", flush=True)
    if missed:
        worst = max(missed, key=lambda difference: difference.share)
        raise RunError(f"{len(missed)} values of {record['cell']} miss {step_rule.RELATIVE_BOUND:.1%} or "
                       f"{step_rule.ABSOLUTE_BOUND * 1e3:g} ps against the {step_rule.FIXED_STEP:g} ps step, the worst "
                       f"{worst.table} of {worst.pin} by {worst.error * 1e3:.3f} ps at {worst.slew:g} ns and "
                       f"{worst.load * 1e3:g} fF")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        kit = get_kit(options.kit)
        # the summary reads the committed reports of every corner and no kit file
        if options.step == "summary":
            write_corners(kit)
            return 0
        corner = kit.corner(options.corner or kit.first_corner.name)
        kit.resolve(kit.model_file)
        names = getattr(options, "cells", None)
        command = f"fixedleak {options.step} --kit {options.kit} --corner {corner.name}"
        if names:
            command += " --cells " + " ".join(names)
        if options.step == "sizing":
            require_tool("ngspice")
            results, netlists, delays = size_cells(kit, corner)
            write_sizing(kit, corner, command, results, netlists, delays)
        if options.step in ("study", "states"):
            require_tool("ngspice")
            characterise(kit, corner, names, options.workers, options.step == "study", command,
                         timing=options.step == "study")
        if options.step in ("study", "lib"):
            build_library(kit, corner, command, names)
        if options.step in ("study", "report"):
            write_tunnelling(kit, corner, names)
            write_study(kit, corner, names)
            write_timing(kit, corner, names)
        if options.step == "map":
            require_tool("yosys")
            for library, mapping in map_designs(kit, corner, built_sample=options.sample == "built"):
                print(f"{library.name} {mapping.line()}", flush=True)
        if options.step == "verilog":
            if not kit.is_first(corner):
                raise CornerError(f"a cell has one Verilog view, with the delays of {kit.first_corner.name}, the "
                                  f"first corner of {kit.name}")
            entries, _ = load_cells(kit)
            records = {name: read_record(timing_folder(kit, corner), name) for name in entries}
            for path in write_views(entries, records, VERILOG_FOLDER / kit.name):
                print(f"wrote {path}", flush=True)
        if options.step == "power":
            require_tool("sta")
            require_tool("ngspice")
            check_power(kit, corner, command)
        if options.step == "kit":
            require_tool("ngspice")
            characterise_kit_library(kit, corner, names, options.workers, command)
            build_kit_library(kit, corner, command)
            write_kit_leakage(kit, corner)
            write_kit_timing(kit, corner)
        if options.step == "corners":
            write_corner_libraries(kit, corner, command)
        if options.step == "sample":
            require_tool("ngspice")
            characterise_sample(kit, corner, names, options.workers, command)
        if options.step == "steps":
            require_tool("ngspice")
            check_steps(kit, corner, command)
        if options.step == "paths":
            require_tool("sta")
            require_tool("ngspice")
            check_paths(kit, corner, command, from_liberty=not kit.is_first(corner))
    except INPUT_ERRORS as error:
        print(f"fixedleak: {error}", file=sys.stderr)
        return 2
    except RUN_ERRORS as error:
        print(f"fixedleak: {error}", file=sys.stderr)
        return 1
    return 0
