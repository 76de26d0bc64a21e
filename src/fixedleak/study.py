import hashlib
import json
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import pandas as pd

from .cells import CellError, load_netlist, read_library
from .decks import states_deck
from .jobs import Job, run_jobs
from .leakage import devices
from .leakage.diffusion import geometry_problems
from .leakage.direct import StateFailure, analyse
from .leakage.pairs import exchange_problems, structure_problems
from .leakage.structure import cell_estimates
from .leakage.tunnelling import variant_models
from .library.liberty import library_name, write_library
from .pending import listing_problems, miss_key, read_pending
from .timing.arcs import characterise_timing, read_record, write_records
from .timing.views import write_views

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
# the written library holds the kit's models as shipped; the tunnelling variant is a study of the models
LIBRARY_VARIANT = "shipped"
DEVICE_TABLE = "single_devices.csv"
RUN_RECORD = "run.toml"
PENDING = ROOT / "signoff" / "pending"
STATE_CHECK = "states"
PAIR_CHECK = "pair"
TIMING_CHECK = "timing"


class RunError(Exception):
    pass


def cell_folder(kit):
    return ROOT / "cells" / kit.name


def run_folder(kit, corner, variant):
    return BUILD / "runs" / kit.name / corner.name / variant


def result_folder(kit, corner, variant):
    return BUILD / "results" / kit.name / corner.name / variant


def timing_folder(kit, corner):
    return BUILD / "results" / kit.name / corner.name / "timing"


def model_folder(kit, corner, variant):
    return BUILD / "models" / kit.name / corner.name / variant


def library_path(kit, corner):
    return BUILD / "lib" / f"{library_name(kit, corner)}.lib"


def corner_library_path(name):
    return ROOT / "lib" / "corners" / f"{name}.lib"


def sample_library_path(name, built=True):
    return (BUILD / "lib" / "sample" if built else ROOT / "lib" / "sample") / f"{name}.lib"


def written_library(kit, corner):
    # CI builds the first corner's library, and reads the committed full library at every other corner
    if kit.is_first(corner):
        return library_path(kit, corner)
    return corner_library_path(library_name(kit, corner))


def load_cells(kit, names=None, folder=None):
    folder = cell_folder(kit) if folder is None else folder
    entries = read_library(folder / "cells.toml")
    if names:
        unknown = [name for name in names if name not in entries]
        if unknown:
            raise CellError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(entries)}")
        entries = {name: entries[name] for name in names}
    netlists = {name: load_netlist(entry, kit, folder) for name, entry in entries.items()}
    problems = [f"{netlist.name}: device {device.name} is a {device.model}, which only the kit's own cells use"
                for netlist in netlists.values() for device in netlist.transistors
                if not kit.devices[device.model].own_cells]
    problems += [problem for netlist in netlists.values() for problem in geometry_problems(netlist, kit)]
    problems += structure_problems(kit, entries, netlists)
    if problems:
        raise CellError("; ".join(problems))
    return entries, netlists


def state_jobs(kit, corner, netlists, variant, models, folder=None):
    folder = run_folder(kit, corner, variant) if folder is None else folder
    return [Job(f"states_{name}", folder / f"states_{name}", states_deck(netlist, kit, corner, variant, models), kit)
            for name, netlist in netlists.items()]


def cell_sizes(netlists):
    return sorted({(device.polarity, device.width, device.length)
                   for netlist in netlists.values() for device in netlist.transistors})


def write_table(table, path):
    table.to_csv(path, index=False, float_format="%.9e")


def analyse_states(kit, corner, variant, entries, netlists, jobs, output=None):
    output = result_folder(kit, corner, variant) if output is None else output
    output.mkdir(parents=True, exist_ok=True)
    tables, misses = {}, {}
    for job, (name, netlist) in zip(jobs, netlists.items()):
        for suffix in ("states", "devices"):
            (output / f"{name}.{suffix}.csv").unlink(missing_ok=True)
        try:
            states, per_device = analyse(netlist, entries[name], kit, corner, job.raw, job.log)
        except StateFailure as failure:
            misses[miss_key(STATE_CHECK, name, variant)] = str(failure)
            print(f"{name} {variant}: misses\n{failure}", flush=True)
            continue
        write_table(states, output / f"{name}.states.csv")
        write_table(per_device, output / f"{name}.devices.csv")
        tables[name] = states
        print(f"{name} {variant}: {len(states)} states pass; p_total "
              + ", ".join(f"{row.state} {row.p_total:.4e} W" for row in states.itertuples()), flush=True)
    for name, states in tables.items():
        entry = entries[name]
        if entry.partner in tables:
            problems = exchange_problems(entry, states, tables[entry.partner])
            if problems:
                misses[miss_key(PAIR_CHECK, name, variant)] = "; ".join(problems)
                print(f"{name} {variant}: pair check misses: " + "; ".join(problems), flush=True)
    return misses


def judged_keys(entries, variant):
    keys = {miss_key(STATE_CHECK, name, variant) for name in entries}
    keys |= {miss_key(PAIR_CHECK, name, variant) for name, entry in entries.items()
             if entry.exchange and entry.partner in entries}
    return keys


def corner_keys(kit, corner, keys):
    # rows of the first corner name no corner, and a row of any other corner ends in its name
    if kit is None or kit.is_first(corner):
        return keys
    if isinstance(keys, dict):
        return {f"{key}/{corner.name}": value for key, value in keys.items()}
    return {f"{key}/{corner.name}" for key in keys}


def check_listing(misses, judged, pending=PENDING, kit=None, corner=None):
    misses, judged = corner_keys(kit, corner, misses), corner_keys(kit, corner, judged)
    problems = listing_problems(misses, judged, read_pending(pending), (STATE_CHECK, PAIR_CHECK, TIMING_CHECK))
    if problems:
        raise RunError("\n".join(problems))


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"cannot name the commit of the run: {error}") from None
    # the generated reports are written by this run, so they do not count as changes
    changed = [line[3:] for line in status.stdout.splitlines() if not line[3:].startswith("reports/")]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_record_path(kit, corner):
    return BUILD / "results" / kit.name / corner.name / RUN_RECORD


def timing_misses(records):
    misses, judged = {}, set()
    for name, record in records.items():
        for pin, data in record["pins"].items():
            key = miss_key(TIMING_CHECK, name, pin)
            judged.add(key)
            worst = data["worst_miss"]
            if data["left_out"]:
                misses[key] = (f"{name} {pin}: {worst['table']} between the grid points misses 5% or 2 ps by "
                               f"{worst['relative']:.1%} ({worst['error'] * 1e3:.2f} ps) at slew {worst['slew']:g} ns "
                               f"and load {worst['load'] * 1e3:g} fF after refinement, so the arc is left out")
                print(misses[key], flush=True)
    return misses, judged


def write_run_record(kit, corner, command, netlists, single_devices, misses, path=None):
    cells = "\n".join(f'{name} = "{file_digest(netlist.path)}"' for name, netlist in netlists.items())
    missed = "\n".join(f'"{key}" = {json.dumps(problem.splitlines()[0])}' for key, problem in misses.items())
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    path = run_record_path(kit, corner) if path is None else path
    path.write_text(f'command = "{command}"\ncommit = "{commit_name()}"\ndate = "{date}"\n'
                    f"single_devices = {'true' if single_devices else 'false'}\n\n[cells]\n{cells}\n\n"
                    f"[misses]\n{missed}\n")


def read_run_record(kit, corner, path=None):
    path = run_record_path(kit, corner) if path is None else path
    if not path.is_file():
        raise FileNotFoundError(f"no run record: {path} (run fixedleak study)")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    missing = [key for key in ("command", "commit", "date", "single_devices", "cells", "misses") if key not in record]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return record


def characterise(kit, corner, names=None, workers=None, single_devices=True, command="fixedleak study", timing=True,
                 cells=None):
    entries, netlists = load_cells(kit, names) if cells is None else cells
    sizes = devices.device_sizes(kit, cell_sizes(netlists))
    cell_jobs, device_jobs = {}, {}
    for variant in kit.variants:
        models = variant_models(kit, corner, variant, model_folder(kit, corner, variant))
        cell_jobs[variant] = state_jobs(kit, corner, netlists, variant, models)
        if single_devices:
            device_jobs[variant] = devices.device_job(kit, corner, variant, models, run_folder(kit, corner, variant), sizes)
    run_jobs([job for jobs in cell_jobs.values() for job in jobs] + list(device_jobs.values()), workers)
    misses, judged = {}, set()
    for variant in kit.variants:
        misses |= analyse_states(kit, corner, variant, entries, netlists, cell_jobs[variant])
        judged |= judged_keys(entries, variant)
    for variant, job in device_jobs.items():
        table = devices.read_devices(kit, job.raw, job.log, sizes)
        write_table(table, result_folder(kit, corner, variant) / DEVICE_TABLE)
    if single_devices:
        write_estimates(kit, corner, netlists)
    # a state or pair that misses stops the run before the timing decks, which take most of its time
    check_listing(misses, judged, kit=kit, corner=corner)
    if timing:
        records = characterise_timing(kit, corner, entries, netlists, run_folder(kit, corner, "timing"), workers)
        write_records(records, timing_folder(kit, corner))
        found, timed = timing_misses(records)
        misses |= found
        judged |= timed
    write_run_record(kit, corner, command, netlists, single_devices, misses)
    check_listing(misses, judged, kit=kit, corner=corner)


def read_device_tables(kit, corner):
    tables = {}
    for variant in kit.variants:
        path = result_folder(kit, corner, variant) / DEVICE_TABLE
        if not path.is_file():
            raise FileNotFoundError(f"no single-device table for {variant}: {path} (run fixedleak study)")
        tables[variant] = pd.read_csv(path)
    return tables


def estimate_fit(kit, corner):
    fits = {variant: devices.fit_devices(table, kit) for variant, table in read_device_tables(kit, corner).items()}
    return fits, estimate_variant(fits, kit.variants)


def estimate_variant(fits, variants):
    # k_p and I_unit come from the first variant whose models carry gate current
    defined = [variant for variant in variants if fits[variant].defined]
    if not defined:
        raise devices.DeviceError("no variant has gate current, so k_p and I_unit are not defined and no estimate is made")
    return defined[0]


def estimate_folder(kit, corner):
    return BUILD / "results" / kit.name / corner.name


def write_estimates(kit, corner, netlists):
    fits, source = estimate_fit(kit, corner)
    fit = fits[source]
    for name, netlist in netlists.items():
        states, per_device = cell_estimates(netlist, kit, fit.k_p, fit.weights)
        states["variant"] = source
        states["estimate"] = states.units * fit.i_unit
        states["exact_estimate"] = states.exact_units * fit.i_unit_simulated
        write_table(states, estimate_folder(kit, corner) / f"{name}.estimate.csv")
        write_table(per_device, estimate_folder(kit, corner) / f"{name}.channels.csv")
        print(f"{name}: estimate with k_p {fit.k_p:.4g} from the {source} variant; units "
              + ", ".join(f"{row.state} {row.units:.4g}" for row in states.itertuples()), flush=True)


def read_states(kit, corner, names, variant=LIBRARY_VARIANT, folder=None):
    folder = result_folder(kit, corner, variant) if folder is None else folder
    tables = []
    for name in names:
        path = folder / f"{name}.states.csv"
        if not path.is_file():
            raise FileNotFoundError(f"no state table for {name}: {path} (run fixedleak study)")
        tables.append(pd.read_csv(path, dtype={"state": str}))
    return pd.concat(tables, ignore_index=True)


def passing_cells(entries, record, variant):
    return [name for name in entries if miss_key(STATE_CHECK, name, variant) not in record["misses"]]


def kept_cells(entries, record, variant, netlists=None, rerun=None):
    # with netlists, results that another netlist gave are refused
    if netlists is not None:
        changed = [name for name in entries if record["cells"].get(name) != file_digest(netlists[name].path)]
        if changed:
            raise RunError(f"the netlist of {', '.join(changed)} is not the one that `{record['command']}` "
                           f"characterised; run {rerun}")
    kept = passing_cells(entries, record, variant)
    for name in entries:
        if name not in kept:
            print(f"{name} is left out of the library: {record['misses'][miss_key(STATE_CHECK, name, variant)]}",
                  flush=True)
    return kept


def build_library(kit, corner, command, names=None):
    entries, netlists = load_cells(kit, names)
    record = read_run_record(kit, corner)
    kept = kept_cells(entries, record, LIBRARY_VARIANT)
    if not kept:
        raise RunError(f"no cell passes in the {LIBRARY_VARIANT} run, so no library is written")
    entries = {name: entries[name] for name in kept}
    table = read_states(kit, corner, entries)
    records = {name: read_record(timing_folder(kit, corner), name) for name in kept}
    path = write_library(kit, corner, entries, {name: netlists[name] for name in kept}, table,
                         library_path(kit, corner), command, records)
    # a cell has one Verilog view, whose delays are those of the kit's first corner
    if kit.is_first(corner):
        write_views(entries, records, BUILD / "verilog" / kit.name)
    print(f"wrote {path} with {', '.join(entries)}", flush=True)
    return path
