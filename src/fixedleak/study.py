from pathlib import Path

import pandas as pd

from .cells import CellError, load_netlist, read_library
from .decks import states_deck
from .direct import analyse
from .jobs import Job, run_jobs
from .liberty import library_name, write_library

ROOT = Path(__file__).resolve().parents[2]
VARIANT = "shipped"


def cell_folder(kit):
    return ROOT / "cells" / kit.name


def run_folder(kit, corner, variant):
    return ROOT / "build" / "runs" / kit.name / corner.name / variant


def result_folder(kit, corner, variant):
    return ROOT / "build" / "results" / kit.name / corner.name / variant


def library_path(kit, corner):
    return ROOT / "build" / "lib" / f"{library_name(kit, corner)}.lib"


def load_cells(kit, names=None):
    entries = read_library(cell_folder(kit) / "cells.toml")
    if names:
        unknown = [name for name in names if name not in entries]
        if unknown:
            raise CellError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(entries)}")
        entries = {name: entries[name] for name in names}
    netlists = {name: load_netlist(entry, kit, cell_folder(kit)) for name, entry in entries.items()}
    return entries, netlists


def state_jobs(kit, corner, netlists, variant=VARIANT):
    folder = run_folder(kit, corner, variant)
    return [Job(f"states_{name}", folder / f"states_{name}", states_deck(netlist, kit, corner, variant))
            for name, netlist in netlists.items()]


def characterise(kit, corner, names=None, workers=None, variant=VARIANT):
    entries, netlists = load_cells(kit, names)
    jobs = state_jobs(kit, corner, netlists, variant)
    run_jobs(jobs, workers)
    output = result_folder(kit, corner, variant)
    output.mkdir(parents=True, exist_ok=True)
    for job, (name, netlist) in zip(jobs, netlists.items()):
        states, devices = analyse(netlist, entries[name], kit, corner, job.raw, job.log)
        states.to_csv(output / f"{name}.states.csv", index=False, float_format="%.9e")
        devices.to_csv(output / f"{name}.devices.csv", index=False, float_format="%.9e")
        print(f"{name}: {len(states)} states pass; p_total "
              + ", ".join(f"{row.state} {row.p_total:.4e} W" for row in states.itertuples()), flush=True)


def read_states(kit, corner, names, variant=VARIANT):
    folder = result_folder(kit, corner, variant)
    tables = []
    for name in names:
        path = folder / f"{name}.states.csv"
        if not path.is_file():
            raise FileNotFoundError(f"no state table for {name}: {path} (run fixedleak study)")
        tables.append(pd.read_csv(path, dtype={"state": str}))
    return pd.concat(tables, ignore_index=True)


def build_library(kit, corner, command, names=None):
    entries, netlists = load_cells(kit, names)
    table = read_states(kit, corner, entries)
    path = write_library(kit, corner, entries, netlists, table, library_path(kit, corner), command)
    print(f"wrote {path.relative_to(ROOT)} with {', '.join(entries)}", flush=True)
    return path
