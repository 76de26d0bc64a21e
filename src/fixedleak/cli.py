import argparse
import sys

from .cells import CellError
from .decks import DeckError
from .direct import StateFailure
from .jobs import JobError, ToolError, require_tool
from .kits import KitError, get_kit
from .liberty import LibertyError
from .netlist import NetlistError
from .rawfile import RawFileError
from .study import build_library, characterise

INPUT_ERRORS = (KitError, ToolError, NetlistError, CellError, DeckError, FileNotFoundError)
RUN_ERRORS = (JobError, StateFailure, RawFileError, LibertyError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="fixedleak")
    steps = parser.add_subparsers(dest="step", required=True)
    for name, text in (("study", "characterise the cells and write the Liberty"),
                       ("states", "run and check the state sweeps"),
                       ("liberty", "write the Liberty from the checked state tables")):
        step = steps.add_parser(name, help=text)
        step.add_argument("--kit", default="sky130")
        step.add_argument("--corner", default="tt_025C_1v80")
        if name != "liberty":
            step.add_argument("--cells", nargs="*", default=None)
            step.add_argument("--workers", type=int, default=None)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        kit = get_kit(options.kit)
        corner = kit.corner(options.corner)
        kit.resolve(kit.model_file)
        if options.step in ("study", "states"):
            require_tool("ngspice")
            characterise(kit, corner, options.cells, options.workers)
        if options.step in ("study", "liberty"):
            names = getattr(options, "cells", None)
            command = f"fixedleak study --kit {options.kit} --corner {options.corner}"
            if names:
                command += " --cells " + " ".join(names)
            build_library(kit, corner, command, names)
    except INPUT_ERRORS as error:
        print(f"fixedleak: {error}", file=sys.stderr)
        return 2
    except RUN_ERRORS as error:
        print(f"fixedleak: {error}", file=sys.stderr)
        return 1
    return 0
