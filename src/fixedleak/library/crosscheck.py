import re
from pathlib import Path

from ..cells import CellError, read_library, state_levels, when_string
from ..jobs import run_jobs
from ..kits import KitError
from ..netlist import read_cell
from ..study import (BUILD, ROOT, RUN_RECORD, RunError, analyse_states, check_listing, file_digest, judged_keys,
                     kept_cells, read_run_record, read_states, state_jobs, timing_misses, write_run_record)
from ..timing.arcs import NUMBER, characterise_timing, read_record, write_records
from .liberty import write_library
from .reader import read_liberty_cells

EXTRACTED = BUILD / "extracted"
# the kit's cells take part in the direct method and the timing views, with the models as shipped
VARIANT = "shipped"


class CrossCheckError(Exception):
    pass


def kit_library(kit):
    if kit.kit_library is None:
        raise KitError(f"kit {kit.name} has no kit cross-check library")
    return kit.kit_library


def cell_table(kit):
    return ROOT / "cells" / kit_library(kit).name / "cells.toml"


def run_folder(kit, corner):
    return BUILD / "runs" / kit.name / corner.name / kit_library(kit).name


def result_folder(kit, corner):
    return BUILD / "results" / kit.name / corner.name / kit_library(kit).name


def library_name(kit, corner):
    return f"fixedleak_{kit_library(kit).name}_{corner.name}"


def library_path(kit, corner):
    return BUILD / "lib" / f"{library_name(kit, corner)}.lib"


def extract_command(kit, names):
    return f"signoff extract signoff/{kit_library(kit).name}.toml {' '.join(names)}"


def load_kit_cells(kit, names=None, folder=EXTRACTED):
    entries = read_library(cell_table(kit))
    if names:
        unknown = [name for name in names if name not in entries]
        if unknown:
            raise CellError(f"unknown cell {', '.join(unknown)}; known kit cells: {', '.join(entries)}")
        entries = {name: entries[name] for name in names}
    folder = Path(folder)
    missing = [name for name in entries if not (folder / f"{name}.spice").is_file()]
    if missing:
        raise FileNotFoundError(f"no extracted netlist of {', '.join(missing)} in {folder}; run "
                                f"{extract_command(kit, missing)}")
    netlists = {name: read_cell(folder / f"{name}.spice", kit, entry.inputs, (entry.output,))
                for name, entry in entries.items()}
    return entries, netlists


def lef_areas(path, names):
    text = Path(path).read_text()
    areas = {}
    for name in names:
        macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.MULTILINE | re.DOTALL)
        if macro is None:
            raise CrossCheckError(f"{path}: no MACRO {name}")
        size = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", macro.group(1), re.MULTILINE)
        if size is None:
            raise CrossCheckError(f"{path}: MACRO {name} has no SIZE")
        areas[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


def characterise_kit_library(kit, corner, names=None, workers=None, command="fixedleak kit"):
    entries, netlists = load_kit_cells(kit, names)
    folder, output = run_folder(kit, corner), result_folder(kit, corner)
    models = kit.model_lines(corner)
    jobs = state_jobs(kit, corner, netlists, VARIANT, models, folder / VARIANT)
    run_jobs(jobs, workers)
    misses = analyse_states(kit, corner, VARIANT, entries, netlists, jobs, output)
    judged = judged_keys(entries, VARIANT)
    records = characterise_timing(kit, corner, entries, netlists, folder / "timing", workers)
    write_records(records, output / "timing")
    found, timed = timing_misses(records)
    misses |= found
    judged |= timed
    check_listing(misses, judged, kit=kit, corner=corner)
    if names and (output / RUN_RECORD).is_file():
        # a run of some cells keeps the other cells' results and their misses from the run before
        earlier = read_run_record(kit, corner, output / RUN_RECORD)
        misses = {key: problem for key, problem in earlier["misses"].items() if key.split(":")[1] not in entries} | misses
        netlists = {name: netlist for name, netlist in load_kit_cells(kit)[1].items()
                    if name in entries or earlier["cells"].get(name) == file_digest(netlist.path)}
    write_run_record(kit, corner, command, netlists, False, misses, output / RUN_RECORD)


def build_kit_library(kit, corner, command):
    entries, netlists = load_kit_cells(kit)
    output = result_folder(kit, corner)
    record = read_run_record(kit, corner, output / RUN_RECORD)
    kept = kept_cells(entries, record, VARIANT, netlists, "fixedleak kit")
    if not kept:
        raise RunError(f"no kit cell passes in the {VARIANT} run, so no library is written")
    entries = {name: entries[name] for name in kept}
    table = read_states(kit, corner, entries, VARIANT, output)
    records = {name: read_record(output / "timing", name) for name in kept}
    areas = lef_areas(kit.resolve(kit_library(kit).lef), kept)
    path = write_library(kit, corner, entries, {name: netlists[name] for name in kept}, table, library_path(kit, corner),
                         command, records, library_name(kit, corner), areas)
    print(f"wrote {path} with {', '.join(entries)}", flush=True)
    return path


def group_end(text, start, where):
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == '"':
            closing = text.find('"', index + 1)
            if closing < 0:
                break
            index = closing
        elif text.startswith("/*", index):
            closing = text.find("*/", index + 2)
            if closing < 0:
                break
            index = closing + 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise CrossCheckError(f"{where}: the group does not close")


def kit_cell_text(path, names):
    # sky130's Liberty is 13 MB, so only its header attributes and the named cells are given to the parser
    text = Path(path).read_text()
    unit = re.search(r"^\s*leakage_power_unit\s*:\s*(\"[^\"]*\"|\S+)\s*;", text, re.MULTILINE)
    if unit is None:
        raise CrossCheckError(f"{path}: no leakage_power_unit")
    library = re.search(r"^\s*library\s*\(\s*\"?([\w.]+)\"?\s*\)", text, re.MULTILINE)
    if library is None:
        raise CrossCheckError(f"{path}: no library group")
    groups = []
    for name in names:
        start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.MULTILINE)
        if start is None:
            raise CrossCheckError(f"{path}: no cell {name}")
        groups.append(text[start.start():group_end(text, start.start(), f"{path}: cell {name}")])
    return (f"library ({library.group(1)}) {{\n  leakage_power_unit : {unit.group(1)};\n" + "\n".join(groups) + "\n}\n")


def kit_states(path, entries):
    cells = read_liberty_cells(path, kit_cell_text(path, entries))
    values = {}
    for name, entry in entries.items():
        cell = cells[name]
        if set(cell.inputs) != set(entry.inputs):
            raise CrossCheckError(f"{path}: cell {name} has inputs {' '.join(cell.inputs)}, "
                                  f"not {' '.join(entry.inputs)}")
        for state in range(2 ** len(entry.inputs)):
            levels = state_levels(entry.inputs, state)
            index = sum(levels[pin] << (len(cell.inputs) - 1 - position) for position, pin in enumerate(cell.inputs))
            values[name, when_string(entry.inputs, state)] = cell.values[index]
    return values


def kit_conditions(path):
    text = Path(path).read_text()
    found = {}
    for key in ("nom_temperature", "nom_voltage"):
        match = re.search(rf"^\s*{key}\s*:\s*({NUMBER})\s*;", text, re.MULTILINE)
        if match is None:
            raise CrossCheckError(f"{path}: no {key}")
        found[key] = float(match.group(1))
    return found


def leakage_ratio(project, shipped):
    if not project > 0 or not shipped > 0:
        raise CrossCheckError(f"a ratio of {project!r} to {shipped!r} is not a ratio of two leakage powers")
    return project / shipped
