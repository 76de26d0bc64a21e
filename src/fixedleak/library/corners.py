import dataclasses
import hashlib
import re
from pathlib import Path
from typing import NamedTuple

from ..decks import DECK_FOLDER
from ..study import (LIBRARY_VARIANT, RunError, characterise, corner_library_path, kept_cells, library_name,
                     load_cells, read_run_record, read_states, result_folder, sample_library_path, timing_folder)
from ..timing.arcs import read_record
from . import crosscheck
from .liberty import write_library

# the templates whose decks make a library's values
TEMPLATES = ("states.sp", "arc.sp")
DIGEST_LINE = re.compile(r"^\s*/\* inputs of (\S+): sha256 ([0-9a-f]{64}) \*/\s*$", re.MULTILINE)


class CornerError(Exception):
    pass


class LibraryParts(NamedTuple):
    entries: dict
    netlists: dict
    table: object
    records: dict
    name: str
    areas: dict | None


def other_corner(kit, corner):
    if kit.is_first(corner):
        raise CornerError(f"{corner.name} is the first corner of {kit.name}, whose library CI builds in full; "
                          "corner and sample libraries are written at the other corners")


def kit_record(kit):
    # the corner list, the sample and the kit's shipped Liberty do not enter a cell's characterisation
    library = kit.kit_library
    if library is not None:
        library = dataclasses.replace(library, liberty={}, sample=())
    return repr(dataclasses.replace(kit, corners={}, sample=(), kit_library=library))


def input_digest(kit, corner, entry, netlist_path, templates=None):
    folder = DECK_FOLDER if templates is None else Path(templates)
    digest = hashlib.sha256()
    for part in (Path(netlist_path).read_bytes(), repr(entry).encode(),
                 *((folder / name).read_bytes() for name in TEMPLATES), kit_record(kit).encode(),
                 repr(corner).encode()):
        digest.update(hashlib.sha256(part).digest())
    return digest.hexdigest()


def with_digests(path, digests):
    text = Path(path).read_text()
    for name, digest in digests.items():
        text, count = re.subn(rf"^(\s*)(cell \({re.escape(name)}\) \{{)$",
                              rf"\1/* inputs of {name}: sha256 {digest} */\n\1\2", text, flags=re.MULTILINE)
        if count != 1:
            raise CornerError(f"{path}: {count} cell groups of {name}, not one")
    Path(path).write_text(text)


def read_digests(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no corner library {path}")
    text = path.read_text()
    digests = {}
    for name, digest in DIGEST_LINE.findall(text):
        if name in digests:
            raise CornerError(f"{path}: two digests of {name}")
        digests[name] = digest
    cells = re.findall(r"^\s*cell \((\S+)\) \{$", text, re.MULTILINE)
    undigested = [name for name in cells if name not in digests]
    if undigested or not cells:
        raise CornerError(f"{path}: no digest of {', '.join(undigested) or 'any cell'}")
    unknown = sorted(set(digests) - set(cells))
    if unknown:
        raise CornerError(f"{path}: digests of {', '.join(unknown)}, which the library does not hold")
    return digests


def stale_cells(kit, corner, path, entries, netlists, templates=None):
    problems = []
    for name, digest in read_digests(path).items():
        if name not in entries:
            problems.append(f"{name} at {corner.name}: the cell is no longer in the cell table")
            continue
        if input_digest(kit, corner, entries[name], netlists[name].path, templates) != digest:
            problems.append(f"{name} at {corner.name}: the netlist, cell entry, deck templates, kit or corner record "
                            f"changed after {Path(path).name} was written; run make corners")
    return problems


def own_parts(kit, corner, names):
    if not names:
        raise RunError(f"no own cell of {kit.name} passes at {corner.name}, so no library is written")
    entries, netlists = load_cells(kit, names)
    return LibraryParts(entries, netlists, read_states(kit, corner, entries),
                        {name: read_record(timing_folder(kit, corner), name) for name in entries},
                        library_name(kit, corner), None)


def kit_parts(kit, corner, names):
    if not names:
        raise RunError(f"no kit cell of {kit.name} passes at {corner.name}, so no library is written")
    entries, netlists = crosscheck.load_kit_cells(kit, names)
    output = crosscheck.result_folder(kit, corner)
    return LibraryParts(entries, netlists, read_states(kit, corner, entries, crosscheck.VARIANT, output),
                        {name: read_record(output / "timing", name) for name in entries},
                        crosscheck.library_name(kit, corner),
                        crosscheck.lef_areas(kit.resolve(crosscheck.kit_library(kit).lef), list(entries)))


def write_parts(kit, corner, parts, path, command, digests=False):
    written = write_library(kit, corner, parts.entries, parts.netlists, parts.table, path, command, parts.records,
                            parts.name, parts.areas)
    if digests:
        with_digests(written, {cell: input_digest(kit, corner, parts.entries[cell], parts.netlists[cell].path)
                               for cell in parts.entries})
    print(f"wrote {written} with {', '.join(parts.entries)}", flush=True)
    return written


def write_corner_libraries(kit, corner, command):
    other_corner(kit, corner)
    written = []
    entries, netlists = load_cells(kit)
    record = read_run_record(kit, corner)
    if not record["single_devices"]:
        raise RunError(f"the results at {corner.name} were last written by `{record['command']}`, which is not a whole "
                       "study; run fixedleak study")
    kept = kept_cells(entries, record, LIBRARY_VARIANT, netlists, "fixedleak study")
    parts = own_parts(kit, corner, kept)
    written.append(write_parts(kit, corner, parts, corner_library_path(parts.name), command, digests=True))
    sample = [name for name in kit.sample if name in kept]
    written.append(write_parts(kit, corner, own_parts(kit, corner, sample),
                               sample_library_path(parts.name, built=False), command))
    if kit.kit_library is not None:
        entries, netlists = crosscheck.load_kit_cells(kit)
        record = read_run_record(kit, corner, crosscheck.result_folder(kit, corner) / "run.toml")
        kept = kept_cells(entries, record, crosscheck.VARIANT, netlists, "fixedleak kit")
        parts = kit_parts(kit, corner, kept)
        written.append(write_parts(kit, corner, parts, corner_library_path(parts.name), command, digests=True))
        sample = [name for name in kit.kit_library.sample if name in kept]
        written.append(write_parts(kit, corner, kit_parts(kit, corner, sample),
                                   sample_library_path(parts.name, built=False), command))
    return written


def sample_names(kit, names):
    own = list(kit.sample)
    kit_cells = list(kit.kit_library.sample) if kit.kit_library is not None else []
    if not names:
        return own, kit_cells
    unknown = [name for name in names if name not in own + kit_cells]
    if unknown:
        raise CornerError(f"{', '.join(unknown)} is not a sample cell of {kit.name}; the sample is "
                          f"{', '.join(own + kit_cells)}")
    return [name for name in own if name in names], [name for name in kit_cells if name in names]


def passed_sample(names, folder):
    # a state table is written only for a cell whose states pass, and is removed before each run of the cell
    return [name for name in names if (folder / f"{name}.states.csv").is_file()]


def characterise_sample(kit, corner, names=None, workers=None, command="fixedleak sample"):
    other_corner(kit, corner)
    own, kit_cells = sample_names(kit, names)
    if own:
        characterise(kit, corner, own, workers, single_devices=False, command=command, timing=True)
    if kit_cells:
        crosscheck.characterise_kit_library(kit, corner, kit_cells, workers, command)
    written = []
    # a run of some sample cells writes the library of all of them, the others from the run before
    kept = passed_sample(kit.sample, result_folder(kit, corner, LIBRARY_VARIANT))
    parts = own_parts(kit, corner, kept)
    written.append(write_parts(kit, corner, parts, sample_library_path(parts.name), command))
    if kit.kit_library is not None:
        kept = passed_sample(kit.kit_library.sample, crosscheck.result_folder(kit, corner))
        parts = kit_parts(kit, corner, kept)
        written.append(write_parts(kit, corner, parts, sample_library_path(parts.name), command))
    return written
