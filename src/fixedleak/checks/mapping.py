import json
import os
import re
import shutil
import signal
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import study
from ..decks import fill

DESIGN_FOLDER = study.ROOT / "designs"
SCRIPT_TEMPLATE = study.ROOT / "synth" / "map.ys"
ABC_PROGRAM = study.ROOT / "synth" / "abc_run.sh"
# A fault guard far above the half second or less that a mapping takes. A run that reaches it fails.
MAPPING_DEADLINE = 120
SCRIPT_NAME = "map.ys"
LOG_NAME = "yosys.log"
NETLIST_NAME = "mapped.v"
JSON_NAME = "mapped.json"
TEMPORARY_NAME = "tmp"
ABC_PREFIX = "ABC: "
# Yosys prints its own warnings as "Warning: ..." and those of a source file as "<file>:<line>: Warning: ..."
YOSYS_WARNING = re.compile(r"(?:[^\s:][^:]*:\d+: )?Warning: ")
WARNING_SUMMARY = "Warnings: "
SCRIPT_END = "End of script."
ABC_FAILURE = "ABC: execution of script"


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    design: str
    cells: dict

    @property
    def total(self):
        return sum(self.cells.values())

    def line(self):
        counts = ", ".join(f"{name} {count}" for name, count in self.cells.items())
        return f"{self.design}: {self.total} cells ({counts})"


def library_cells(path):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise MappingError(f"{path}: cannot be read: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        pins = cell.get_groups("pin")
        inputs = tuple(pin.args[0] for pin in pins if pin["direction"] == "input")
        functions = tuple(str(pin["function"]).strip('"') for pin in pins if pin["direction"] == "output")
        cells[cell.args[0]] = (inputs, functions)
    if not cells:
        raise MappingError(f"{path}: holds no cell")
    return cells


def has_buffer(cells):
    return any(len(inputs) == 1 and functions == inputs for inputs, functions in cells.values())


def design_files(folder=None):
    folder = Path(folder or DESIGN_FOLDER)
    designs = sorted(folder.glob("*.v"))
    if not designs:
        raise MappingError(f"no designs under {folder}")
    return designs


def log_warnings(path):
    lines = Path(path).read_text(errors="replace").splitlines()
    if not any(line.startswith(SCRIPT_END) for line in lines):
        raise MappingError(f"{path}: the log has no '{SCRIPT_END}' line, so Yosys did not finish")
    warnings = [line for line in lines if not line.startswith(ABC_PREFIX) and YOSYS_WARNING.match(line)]
    # a warning without a prefix shows only in the count at the end
    warnings += [line for line in lines if line.startswith(WARNING_SUMMARY)]
    return warnings


def netlist_cells(path, top):
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        if top not in modules:
            raise MappingError(f"{path}: holds no module {top}")
        counts = Counter(cell["type"] for cell in modules[top].get("cells", {}).values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{path}: cannot be read as a Yosys JSON netlist: {error!r}") from None
    return dict(sorted(counts.items()))


def check_run(name, folder, library, cells):
    folder = Path(folder)
    log = folder / LOG_NAME
    missing = [path.name for path in (log, folder / NETLIST_NAME, folder / JSON_NAME) if not path.is_file()]
    if missing:
        raise MappingError(f"mapping of {name} failed: {', '.join(missing)} missing; log {log}")
    warnings = log_warnings(log)
    if warnings:
        raise MappingError(f"mapping of {name} failed: the log holds Yosys warnings: {' | '.join(warnings)}; log {log}")
    counts = netlist_cells(folder / JSON_NAME, name)
    unknown = [cell for cell in counts if cell not in cells]
    if unknown:
        raise MappingError(f"mapping of {name} failed: the netlist holds {', '.join(unknown)}, not a cell of "
                           f"{library}; log {log}")
    if not counts:
        raise MappingError(f"mapping of {name} failed: the netlist holds no cell; log {log}")
    return Mapping(name, counts)


def stop_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


def map_design(design, library, folder, *, abc=ABC_PROGRAM, deadline=MAPPING_DEADLINE):
    design, library, folder = Path(design).resolve(), Path(library).resolve(), Path(folder).resolve()
    abc = Path(abc).resolve()
    name = design.stem
    log = folder / LOG_NAME
    for path in (design, library, abc):
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found")
    if not os.access(abc, os.X_OK):
        raise MappingError(f"mapping of {name} failed: {abc} is not executable; log {log} not written")
    # Yosys puts the program after -exe into a shell command line in quotes of its own
    if any(character.isspace() or character in "\"'$`\\" for character in str(abc)):
        raise MappingError(f"mapping of {name} failed: the ABC program's path {abc} holds a space or a quote, "
                           f"which the shell command line of Yosys would split; log {log} not written")
    cells = library_cells(library)
    if shutil.which("yosys") is None:
        raise MappingError(f"mapping of {name} failed: yosys is not on PATH; log {log} not written")
    # clear earlier outputs
    folder.mkdir(parents=True, exist_ok=True)
    for path in (log, folder / NETLIST_NAME, folder / JSON_NAME):
        path.unlink(missing_ok=True)
    temporary = folder / TEMPORARY_NAME
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir()
    script = fill(SCRIPT_TEMPLATE.read_text(), {"design": design, "top": name, "liberty": library, "abc": abc,
                                                "netlist": folder / NETLIST_NAME, "json": folder / JSON_NAME})
    (folder / SCRIPT_NAME).write_text(script)
    # Yosys caches the Liberty that it hands to ABC under TMPDIR, keyed by path and fresh by whole seconds of
    # mtime, so a library rewritten within a second of an earlier run would map onto the old cells.
    environment = dict(os.environ, TMPDIR=str(temporary))
    # Every ABC run inherits the pipes of Yosys, so the deadline stops the whole process group. Killing Yosys
    # alone would leave communicate waiting on a pipe that ABC still holds.
    process = subprocess.Popen(["yosys", "-l", LOG_NAME, "-s", SCRIPT_NAME], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        _, stderr = process.communicate(timeout=deadline)
    except subprocess.TimeoutExpired:
        stop_group(process)
        raise MappingError(f"mapping of {name} failed: yosys did not finish within the deadline of {deadline} s "
                           f"and was stopped with its ABC runs; log {log}") from None
    except BaseException:
        stop_group(process)
        raise
    if process.returncode != 0:
        errors = [line for line in stderr.splitlines() if line.strip()]
        reason = errors[-1] if errors else "no message"
        if ABC_FAILURE in reason and not has_buffer(cells):
            reason += "; the library has no buffer cell, without which the ABC of Yosys 0.69 crashes"
        raise MappingError(f"mapping of {name} failed: yosys exited with {process.returncode} ({reason}); log {log}")
    shutil.rmtree(temporary, ignore_errors=True)
    return check_run(name, folder, library, cells)


def written_libraries(kit, corner, built_sample=True):
    from ..library import crosscheck

    names = [study.library_name(kit, corner)]
    if kit.kit_library is not None:
        names.append(crosscheck.library_name(kit, corner))
    if kit.is_first(corner):
        return [study.library_path(kit, corner)] + [study.BUILD / "lib" / f"{name}.lib" for name in names[1:]]
    return ([study.corner_library_path(name) for name in names]
            + [study.sample_library_path(name, built_sample) for name in names])


def mapping_folder(kit, corner, library):
    # the designs mapped onto the own full library are the ones that power and paths read
    folder = study.run_folder(kit, corner, "mapping")
    if Path(library).stem == study.library_name(kit, corner) and Path(library).parent.name != "sample":
        return folder
    committed = Path(library).parent.name == "sample" and study.ROOT / "lib" in Path(library).parents
    where = "committed_" if committed else ""
    return folder / f"{where}{Path(library).parent.name}_{Path(library).stem}"


def map_designs(kit, corner, design_folder=None, libraries=None, built_sample=True):
    libraries = written_libraries(kit, corner, built_sample) if libraries is None else libraries
    mappings = []
    for library in libraries:
        if not Path(library).is_file():
            raise FileNotFoundError(f"no library {library}; run fixedleak study, kit or sample first")
        folder = mapping_folder(kit, corner, library)
        mappings += [(Path(library), map_design(design, library, folder / design.stem))
                     for design in design_files(design_folder)]
    return mappings
