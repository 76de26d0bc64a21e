import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import arcs
from .. import study
from ..cells import CellError, function_level, read_library, state_levels
from ..checks.playback import PlaybackError, instance_lines, node_names
from ..checks.power import mapped_netlist, opensta, tcl_name
from ..decks import DECK_FOLDER, GMIN_STEPS, RAW_NAME, fill, source_name
from ..jobs import Job, run_jobs
from ..leakage.direct import log_failures
from ..library.liberty import LibertyError
from ..library.reader import read_liberty_timing
from ..verilog import VerilogError, instance_order, read_verilog
from .sta_report import ANNOTATION_BEGIN, ANNOTATION_END, NUMBER, PathEntry, PathError, TimedPath, parse_report

SETTINGS = study.ROOT / "study" / "paths.toml"
SCRIPT_TEMPLATE = study.ROOT / "sta" / "paths.tcl"
# the method's bound on |OpenSTA - ngspice| over the ngspice delay, worst over the list
BOUND = 0.10
# Side states whose values at the stage's slew and load, from their own tables or simulated there, lie within 0.1 ps
# of the slowest are tied and all legal.
# A trial of the arc deck at a 1 ps maximum step stayed within 0.05 ps of a run at 0.2 ps.
TIE = 1e-4
# where the values of the side states come from, and what a stage delay that differs from the table value means
SOURCES = {
    "record": ("the record's", "so the Liberty and the timing record come from different runs"),
    "Liberty": ("the Liberty table's", "so OpenSTA reads another table or interpolates it otherwise"),
}
# The report gives nine decimals in ns and pF. At six, the rounded slew and load put the record's value of an IHP
# fl_nand3 stage 0.012 ps from OpenSTA's. The table value, from the record or the Liberty, agrees with OpenSTA's
# stage delay within this when both read the same tables.
STAGE_AGREEMENT = 1e-5
# arrivals after read_sdf against those of the Liberty run, from the six decimals of the SDF
READBACK_AGREEMENT = 1e-5
LEVEL_BOUND = 0.01
SETTLE = 1.0
SETTLE_FACTOR = 3.0
# the transient runs past the last measurement, which ngspice refuses at the very end of the run
FINISH = 10e-12
# the transistor-level run of a path keeps the finest step of the timing decks at every point
MAXIMUM_STEP = arcs.STEP_FLOOR * 1e-12
RETRY_STEP = MAXIMUM_STEP * arcs.RETRY_SHARE
DELAY_LINE = re.compile(r"^delay\s+(\S+)\s+(\S+)$", re.MULTILINE)
REACHED_LINE = re.compile(r"^reached\s+(\S+)$", re.MULTILINE)
LEVEL_LINE = re.compile(r"^level\s+(\d+)((?:\s+\S+){4})$", re.MULTILINE)


class NoVectorError(PathError):
    def __init__(self, path, reason):
        super().__init__(f"{path.entry.name} has no legal vector: {reason}")
        self.reason = reason


@dataclass(frozen=True)
class SideChoice:
    source: str
    side_pins: tuple
    sides: tuple
    legal: tuple
    values: dict
    table_value: float


@dataclass(frozen=True)
class SideState:
    instance: str
    cell: str
    pin: str
    side_pins: tuple
    label: str
    legal: tuple
    values: dict


@dataclass(frozen=True)
class Readback:
    design: str
    sdf: Path
    annotated: int
    total: int
    difference: float


@dataclass(frozen=True)
class Measured:
    delay: float
    slew: float
    side_excursion: float


@dataclass(frozen=True)
class PathResult:
    path: TimedPath
    design: object
    vector: dict
    sides: tuple
    measured: Measured

    @property
    def sta(self):
        return self.path.arrival

    @property
    def ngspice(self):
        return self.measured.delay

    @property
    def error(self):
        return (self.sta - self.ngspice) / self.ngspice

    @property
    def passes(self):
        return abs(self.error) <= BOUND


def worst_path(results):
    return max(results, key=lambda item: (abs(item.error), -item.path.entry.number))


def read_settings(path=SETTINGS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from None
    unknown = sorted(set(table) - {"slew", "load", "path", "no_vector"})
    missing = [key for key in ("slew", "load", "path") if key not in table]
    if unknown or missing:
        raise PathError(f"{path}: unknown keys {', '.join(unknown) or 'none'}, missing {', '.join(missing) or 'none'}")
    for key in ("slew", "load"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PathError(f"{path}: {key} {value!r} is not a positive number")
    if not isinstance(table["path"], list) or not table["path"]:
        raise PathError(f"{path}: no [[path]] entry")
    items = [(item, True) for item in table["path"]] + [(item, False) for item in table.get("no_vector", [])]
    entries, seen = [], set()
    for number, (item, timed) in enumerate(items, start=1):
        keys = ("design", "from", "edge", "to")
        if not isinstance(item, dict) or set(item) != set(keys):
            found = ", ".join(sorted(item)) if isinstance(item, dict) else repr(item)
            raise PathError(f"{path}: path {number} has the keys {found}, not design, from, edge and to")
        if any(not isinstance(item[key], str) or not item[key] for key in keys):
            raise PathError(f"{path}: path {number} has a value that is not a name")
        if item["edge"] not in ("rise", "fall"):
            raise PathError(f"{path}: path {number} has the edge {item['edge']!r}, not rise or fall")
        entry = PathEntry(number, item["design"], item["from"], item["edge"], item["to"], timed)
        key = (entry.design, entry.start, entry.edge, entry.end)
        if key in seen:
            raise PathError(f"{path}: {entry.name} is listed twice")
        seen.add(key)
        entries.append(entry)
    return float(table["slew"]), float(table["load"]), entries


def check_entries(entries, designs):
    for entry in entries:
        if entry.design not in designs:
            raise PathError(f"{entry.name}: no mapped design {entry.design}")
        design = designs[entry.design]
        if entry.start not in design.inputs:
            raise PathError(f"{entry.name}: {entry.start} is not an input of {entry.design}")
        if entry.end not in design.outputs:
            raise PathError(f"{entry.name}: {entry.end} is not an output of {entry.design}")


def script_text(design, liberty, entries, slew, load, sdf, read_back):
    calls = [f"report_path {entry.number} {tcl_name(entry.start)} {entry.edge} {tcl_name(entry.end)}"
             for entry in entries]
    if read_back:
        reading = "\n".join([f"read_sdf {sdf.name}", f'puts "{ANNOTATION_BEGIN}"', "report_annotated_delay",
                             f'puts "{ANNOTATION_END}"'])
        writing = "# the read-back run writes no SDF"
    else:
        reading = "# the first run reads no SDF"
        writing = f"write_sdf -digits 6 {sdf.name}"
    return fill(SCRIPT_TEMPLATE.read_text(), {
        "liberty": Path(liberty).resolve(), "netlist": Path(design.path).resolve(), "top": design.name,
        "read_sdf": reading, "slew": f"{slew:g}", "load": f"{load:g}", "paths": "\n".join(calls), "write_sdf": writing})


def run_sta(design, script, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    return opensta(design, path, log, PathError), log


def report_paths(design, liberty, entries, slew, load, folder):
    sdf = folder / f"{design.name}.sdf"
    text, log = run_sta(design, script_text(design, liberty, entries, slew, load, sdf, False), folder, "paths")
    paths = parse_report(text, entries, f"{design.name}: OpenSTA log {log}")
    if not sdf.is_file():
        raise PathError(f"{design.name}: OpenSTA wrote no SDF; log {log}")
    text, log = run_sta(design, script_text(design, liberty, entries, slew, load, sdf, True), folder, "readback")
    return paths, check_readback(design, sdf, paths, entries, text, log)


def check_readback(design, sdf, paths, entries, text, log):
    again, (total, annotated, _) = parse_report(text, entries, f"{design.name}: OpenSTA log {log}", True)
    if annotated != total:
        raise PathError(f"{design.name}: read_sdf annotated {annotated} of {total} delays; log {log}")
    difference = max(abs(again[number].arrival - path.arrival) for number, path in paths.items())
    if difference > READBACK_AGREEMENT:
        raise PathError(f"{design.name}: the arrivals after read_sdf differ by up to {difference * 1e3:.4f} ps from "
                        f"the Liberty's; log {log}")
    return Readback(design.name, sdf, annotated, total, difference)


def path_nets(design, cells, path):
    instances = {instance.name: instance for instance in design.instances}
    net = path.entry.start
    nets = [net]
    for stage in path.stages:
        where = f"{path.entry.name}: {stage.instance}"
        instance = instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise PathError(f"{where} ({stage.cell}) is not an instance of {design.name}")
        cell = cells[stage.cell]
        if stage.pin not in cell.inputs or stage.output != cell.output:
            raise PathError(f"{where}: {stage.pin} to {stage.output} is not an arc of {stage.cell}")
        if instance.connections[stage.pin] != net:
            raise PathError(f"{where}/{stage.pin} is on {instance.connections[stage.pin]}, not on {net}")
        net = instance.connections[stage.output]
        nets.append(net)
    if net != path.entry.end:
        raise PathError(f"{path.entry.name}: the last cell drives {net}, not {path.entry.end}")
    return nets


def legal_labels(sides, values):
    slowest = max(values.values())
    return tuple(label for label in sides if slowest - values[label] <= TIE)


def side_choice(record, stage):
    arc = record["pins"].get(stage.pin)
    if arc is None:
        raise PathError(f"the timing record of {stage.cell} has no pin {stage.pin}")
    try:
        values = {label: arcs.bilinear(record["slews"], record["loads"], grid, stage.slew, stage.load)
                  for label, grid in arc["tables"][stage.table].items()}
    except arcs.TimingError as error:
        raise PathError(f"{stage.instance} ({stage.cell}) pin {stage.pin}: {error}") from None
    return legal_labels(arc["sides"], values), values


def table_delay(record, stage):
    grid, _ = arcs.slowest(record["pins"][stage.pin]["tables"][stage.table])
    return arcs.bilinear(record["slews"], record["loads"], grid, stage.slew, stage.load)


def record_choices(found, records):
    choices = {}
    for stage in dict.fromkeys(stage for path in found for stage in path.stages):
        record = records[stage.cell]
        legal, values = side_choice(record, stage)
        arc = record["pins"][stage.pin]
        choices[stage] = SideChoice("record", tuple(arc["side_pins"]), tuple(arc["sides"]), legal, values,
                                    table_delay(record, stage))
    return choices


def function_problem(entry, cell):
    if set(entry.inputs) != set(cell.inputs) or entry.output != cell.output:
        return (f"has the inputs {' '.join(cell.inputs)} and output {cell.output} in the Liberty, and "
                f"{' '.join(entry.inputs)} and {entry.output} in cells.toml")
    for state in range(2 ** len(entry.inputs)):
        levels = state_levels(entry.inputs, state)
        if cell.output_level(levels) != function_level(entry, levels):
            bits = "".join(str(int(levels[pin])) for pin in entry.inputs)
            return f"has another function in the Liberty than {entry.function} at {' '.join(entry.inputs)} {bits}"
    return None


def liberty_timing(kit, liberty, cells, designs):
    names = sorted({instance.cell for design in designs.values() for instance in design.instances})
    try:
        timing = read_liberty_timing(liberty)
        entries = read_library(study.cell_folder(kit) / "cells.toml")
    except (LibertyError, CellError) as error:
        raise PathError(str(error)) from None
    for name in names:
        if name not in timing or name not in cells:
            raise PathError(f"the Liberty {liberty} holds no cell {name}")
        if name not in entries:
            raise PathError(f"{name} is not a cell of {kit.name}'s cells.toml")
        problem = function_problem(entries[name], cells[name])
        if problem is not None:
            raise PathError(f"{name} {problem}")
    return timing, {name: entries[name] for name in names}


def liberty_value(timing, stage):
    if stage.cell not in timing:
        raise PathError(f"the Liberty holds no cell {stage.cell}")
    table = timing[stage.cell].tables.get((stage.pin, stage.table))
    if table is None:
        raise PathError(f"the Liberty has no {stage.table} table of {stage.cell} from pin {stage.pin}")
    try:
        return arcs.bilinear(table.slews, table.loads, table.values, stage.slew, stage.load)
    except arcs.TimingError as error:
        raise PathError(f"{stage.instance} ({stage.cell}) pin {stage.pin}: {error}") from None


def pin_arcs(entry, pin):
    try:
        return [arc for arc in arcs.cell_arcs(entry) if arc.pin == pin]
    except arcs.TimingError as error:
        raise PathError(str(error)) from None


def simulated_sides(kit, corner, timing, entries, netlists, stages, folder, workers=None):
    wanted = {}
    for stage in stages:
        wanted.setdefault((stage.cell, stage.pin), set()).add((stage.slew, stage.load))
    batches = []
    for (name, pin), points in sorted(wanted.items()):
        capacitance = timing[name].max_capacitance
        if capacitance is None:
            raise PathError(f"the Liberty gives {name} no max_capacitance, which sets the settling times of its "
                            "arc deck")
        points = sorted(points)
        try:
            cell = arcs.CellTiming(kit, corner, entries[name], netlists[name], Path(folder) / name)
            cell.arcs = [arc for arc in cell.arcs if arc.pin == pin]
            cell.max_capacitance = capacitance
            settles = arcs.settle_times([load for _, load in points], capacitance)
            batches.append((cell, cell.jobs(points, "paths", settles, [arcs.STEP_FLOOR] * len(points))))
        except arcs.TimingError as error:
            raise PathError(str(error)) from None
    if not batches:
        return {}
    run_jobs([job for _, jobs in batches for *_, job in jobs], workers)
    measured = {}
    for cell, jobs in batches:
        try:
            found = cell.read(jobs)
        except arcs.TimingError as error:
            raise PathError(str(error)) from None
        for arc, points in found.items():
            measured.setdefault((arc.cell, arc.pin), {})[arc.label] = points
    return {stage: {label: points[stage.slew, stage.load].table(stage.table)
                    for label, points in measured[stage.cell, stage.pin].items()} for stage in stages}


def liberty_choices(kit, corner, timing, entries, netlists, found, folder, workers=None):
    stages = list(dict.fromkeys(stage for path in found for stage in path.stages))
    table_values = {stage: liberty_value(timing, stage) for stage in stages}
    sides = {stage: pin_arcs(entries[stage.cell], stage.pin) for stage in stages}
    # an arc with one side state takes the table value, and the others are simulated at the stage's slew and load
    simulated = simulated_sides(kit, corner, timing, entries, netlists,
                                [stage for stage in stages if len(sides[stage]) > 1], folder, workers)
    choices = {}
    for stage in stages:
        labels = tuple(arc.label for arc in sides[stage])
        values = simulated.get(stage, {labels[0]: table_values[stage]})
        choices[stage] = SideChoice("Liberty", tuple(pin for pin, _ in sides[stage][0].side), labels,
                                    legal_labels(labels, values), values, table_values[stage])
    return choices


def check_stage_delays(path, choices):
    for stage in path.stages:
        choice = choices[stage]
        value = choice.table_value
        if abs(value - stage.delay) > STAGE_AGREEMENT:
            whose, meaning = SOURCES[choice.source]
            raise PathError(f"{path.entry.name}: {stage.instance} ({stage.cell}) {stage.pin} to {stage.output}: "
                            f"OpenSTA's delay {stage.delay * 1e3:.3f} ps is not {whose} {value * 1e3:.3f} ps, "
                            f"{meaning}")


def legal_sides(path, choices):
    return [choices[stage].legal for stage in path.stages]


def evaluate(design, cells, order, levels):
    levels = dict(levels) | {"0": False, "1": True}
    for instance in order:
        cell = cells[instance.cell]
        levels[instance.connections[cell.output]] = cell.output_level(
            {pin: levels[instance.connections[pin]] for pin in cell.inputs})
    return levels


def edge_levels(design, cells, path, vector):
    order = instance_order(design, cells)
    rising = path.entry.edge == "rise"
    before = evaluate(design, cells, order, dict(vector, **{path.entry.start: not rising}))
    after = evaluate(design, cells, order, dict(vector, **{path.entry.start: rising}))
    return before, after


def side_label(choice, instance, levels):
    return "".join(str(int(levels[instance.connections[pin]])) for pin in choice.side_pins)


def vector_problem(design, cells, choices, path, vector, legal):
    before, after = edge_levels(design, cells, path, vector)
    instances = {instance.name: instance for instance in design.instances}
    nets = path_nets(design, cells, path)
    edges = [path.entry.edge] + [stage.output_edge for stage in path.stages]
    for net, edge in zip(nets, edges):
        if (before[net], after[net]) != (edge == "fall", edge == "rise"):
            return "switch", f"net {net} does not {edge} with the launching edge"
    for stage, allowed in zip(path.stages, legal):
        instance = instances[stage.instance]
        side_pins = choices[stage].side_pins
        labels = {when: side_label(choices[stage], instance, levels) for when, levels in (("before", before),
                                                                                         ("after", after))}
        if labels["before"] != labels["after"]:
            return "side", (f"{stage.instance} ({stage.cell}) pin {stage.pin} moves from side state "
                            f"{labels['before']} to {labels['after']} of {' '.join(side_pins)} with the edge")
        for when, label in labels.items():
            if label not in allowed:
                return "side", (f"{stage.instance} ({stage.cell}) pin {stage.pin} sits in side state {label} of "
                                f"{' '.join(side_pins)} {when} the edge, another side state than "
                                f"{' or '.join(allowed)}, which sets its {stage.table} value")
    return None


def other_inputs(design, path):
    return [net for net in design.inputs if net != path.entry.start]


def derive_vector(design, cells, choices, path):
    legal = legal_sides(path, choices)
    others = other_inputs(design, path)
    sides = []
    for number in range(2 ** len(others)):
        vector = {net: bool((number >> (len(others) - 1 - index)) & 1) for index, net in enumerate(others)}
        problem = vector_problem(design, cells, choices, path, vector, legal)
        if problem is None:
            return vector
        if problem[0] == "side":
            sides.append(problem[1])
    tried = f"of the {2 ** len(others)} vectors of the other inputs"
    if sides:
        raise NoVectorError(path, f"{tried}, {len(sides)} {'switches' if len(sides) == 1 else 'switch'} the path, "
                                  "none of them with every cell in the side state that sets its table value. In the "
                                  f"first, {sides[0]}")
    raise NoVectorError(path, f"{tried}, none switches the path")


def check_vector(design, cells, choices, path, vector):
    legal = [choices[stage].legal for stage in path.stages]
    problem = vector_problem(design, cells, choices, path, vector, legal)
    if problem is not None:
        raise PathError(f"{path.entry.name}: the vector {vector_text(design, path, vector)} is refused: {problem[1]}")
    before, _ = edge_levels(design, cells, path, vector)
    instances = {instance.name: instance for instance in design.instances}
    sides = []
    for stage in path.stages:
        choice = choices[stage]
        sides.append(SideState(stage.instance, stage.cell, stage.pin, choice.side_pins,
                               side_label(choice, instances[stage.instance], before), choice.legal, choice.values))
    return tuple(sides)


def vector_text(design, path, vector):
    words = []
    for net in design.inputs:
        words.append(f"{net}={path.entry.edge}" if net == path.entry.start else f"{net}={int(vector[net])}")
    return " ".join(words)


def side_nets(design, path, choices):
    instances = {instance.name: instance for instance in design.instances}
    found = []
    for stage in path.stages:
        for pin in choices[stage].side_pins:
            net = instances[stage.instance].connections[pin]
            if net not in found and net not in ("0", "1"):
                found.append(net)
    return found


def path_deck(design, netlists, kit, corner, path, vector, slew, load, choices, cells):
    names = node_names(design)
    used, instances = instance_lines(design, netlists, kit)
    voltage = corner.voltage
    ramp = slew * 1e-9 / arcs.SWING
    start = arcs.FIRST_EDGE
    stop = start + ramp + (SETTLE + SETTLE_FACTOR * max(path.arrival, 0.0)) * 1e-9
    rising = path.entry.edge == "rise"
    low, high = (0.0, voltage) if rising else (voltage, 0.0)
    inputs = [f"{source_name(names[net])} {names[net]} 0 {voltage if vector[net] else 0:g}"
              for net in other_inputs(design, path)]
    node = names[path.entry.start]
    launch = f"{source_name(node)} {node} 0 pwl(0 {low:g} {start:g} {low:g} {start + ramp:g} {high:g})"
    before, after = edge_levels(design, cells, path, vector)
    on_path = path_nets(design, cells, path)
    sides = [net for net in side_nets(design, path, choices) if net not in on_path]
    watched = on_path + sides
    sentinels, levels = [], []
    for index, net in enumerate(watched):
        sentinels += [f"let {name}_{index} = {arcs.SENTINEL}" for name in ("before", "after", "lowest", "highest")]
        levels += [f"meas tran before_{index} find v({names[net]}) at={start:g}",
                   f"meas tran after_{index} find v({names[net]}) at={stop:g}",
                   f"meas tran lowest_{index} min v({names[net]}) from={start:g} to={stop:g}",
                   f"meas tran highest_{index} max v({names[net]}) from={start:g} to={stop:g}",
                   f'echo "level {index} $&before_{index} $&after_{index} $&lowest_{index} $&highest_{index}"']
    end_edge = path.end_edge
    slew_from, slew_to = (0.2 * voltage, 0.8 * voltage) if end_edge == "rise" else (0.8 * voltage, 0.2 * voltage)
    text = fill((DECK_FOLDER / "path.sp").read_text(), {
        "design": design.name,
        "number": path.entry.number,
        "start": path.entry.start,
        "edge": path.entry.edge,
        "end": path.entry.end,
        "kit": kit.name,
        "corner": corner.name,
        "models": kit.model_lines(corner),
        "temperature": f"{corner.temperature:g}",
        "gmin": f"{GMIN_STEPS[0]:g}",
        "cells": "\n".join(f".include {netlists[cell].path.resolve()}" for cell in used),
        "supplies": "\n".join(f"{source_name(net)} {net} 0 {level:g}" for net, level in kit.supplies(corner).items()),
        "inputs": "\n".join(inputs),
        "launch_time": f"{start:g}",
        "launch": launch,
        "instances": "\n".join(instances),
        "loads": "\n".join(f"cload_{names[net]} {names[net]} 0 {load * 1e-12:g}" for net in design.outputs),
        "sentinel": arcs.SENTINEL,
        "sentinels": "\n".join(sentinels),
        "time_step": f"{arcs.TIME_STEP:g}",
        "finish": f"{stop + FINISH:g}",
        "maximum_step": f"{MAXIMUM_STEP:g}",
        "retry_step": f"{RETRY_STEP:g}",
        "start_node": node,
        "end_node": names[path.entry.end],
        "half": f"{voltage / 2:g}",
        "end_edge": end_edge,
        "slew_from": f"{slew_from:g}",
        "slew_to": f"{slew_to:g}",
        "levels": "\n".join(levels),
        "raw": RAW_NAME,
    })
    expected = [(net, before[net], after[net], net in sides) for net in watched]
    return text, stop, expected


def read_path_log(log_path, path, stop, expected, voltage):
    where = f"{path.entry.name}: ngspice log {log_path}"
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise PathError(f"{where}: cannot be read: {error}") from None
    # a run that stopped with "timestep too small" at 1 ps is made again in the same deck, and the "too small" line
    # and the "simulation(s) aborted" line that ngspice prints after it stay in the log
    lines = log_failures(log_path)
    failures = [line for index, line in enumerate(lines) if "too small" not in line.lower() and not (
        index and "too small" in lines[index - 1].lower() and line.endswith("simulation(s) aborted"))]
    if failures:
        raise PathError(f"{where}: ngspice reported '{failures[0]}'")
    reached = REACHED_LINE.findall(text)
    # echo prints six significant digits
    if len(reached) != 1 or not re.fullmatch(NUMBER, reached[0]) or float(reached[0]) < (stop + FINISH) * (1 - 1e-5):
        raise PathError(f"{where}: the transient did not reach {stop + FINISH:g} s")
    delays = DELAY_LINE.findall(text)
    if len(delays) != 1 or not all(re.fullmatch(NUMBER, word) for word in delays[0]):
        raise PathError(f"{where}: no single delay line with two numbers")
    delay, slew = (float(word) for word in delays[0])
    for name, value in (("delay", delay), ("output slew", slew)):
        if value == arcs.SENTINEL:
            raise PathError(f"{where}: the {name} was not measured (its sentinel survived)")
    levels = {}
    for match in LEVEL_LINE.finditer(text):
        words = match.group(2).split()
        if int(match.group(1)) in levels or not all(re.fullmatch(NUMBER, word) for word in words):
            raise PathError(f"{where}: level line '{match.group(0).strip()}' is repeated or unread")
        levels[int(match.group(1))] = [float(word) for word in words]
    if sorted(levels) != list(range(len(expected))):
        raise PathError(f"{where}: {len(levels)} level lines for {len(expected)} nets")
    excursion = 0.0
    for index, (net, before, after, side) in enumerate(expected):
        first, last, lowest, highest = levels[index]
        for when, level, value in (("before the edge", before, first), ("at the end", after, last)):
            rail = voltage if level else 0.0
            if abs(value - rail) > LEVEL_BOUND * voltage:
                raise PathError(f"{where}: net {net} lies at {value:.4g} V {when}, not within 1% of {rail:g} V")
        if side:
            rail = voltage if before else 0.0
            distance = max(abs(lowest - rail), abs(highest - rail)) / voltage
            if distance >= 0.5:
                raise PathError(f"{where}: side input {net} crosses half the supply during the run, so a cell leaves "
                                f"its side state ({lowest:.4g} V to {highest:.4g} V)")
            excursion = max(excursion, distance)
    return Measured(delay * 1e9, slew * 1e9, excursion)


def mapped_designs(kit, corner, entries):
    designs = {}
    for name in dict.fromkeys(entry.design for entry in entries):
        path = mapped_netlist(kit, corner, name)
        if not path.is_file():
            raise PathError(f"no mapped netlist of {name}: {path} (run fixedleak map)")
        try:
            designs[name] = read_verilog(path, name)
        except VerilogError as error:
            raise PathError(str(error)) from None
    return designs


def cell_records(kit, corner, designs):
    names = sorted({instance.cell for design in designs.values() for instance in design.instances})
    try:
        return {name: arcs.read_record(study.timing_folder(kit, corner), name) for name in names}
    except arcs.TimingError as error:
        raise PathError(str(error)) from None


def run_paths(kit, corner, liberty, cells, netlists, settings=SETTINGS, workers=None, from_liberty=False):
    slew, load, entries = read_settings(settings)
    designs = mapped_designs(kit, corner, entries)
    check_entries(entries, designs)
    if from_liberty:
        timing, functions = liberty_timing(kit, liberty, cells, designs)
    else:
        records = cell_records(kit, corner, designs)
    folder = study.run_folder(kit, corner, "paths")
    paths, readbacks = {}, []
    for name, design in designs.items():
        listed = [entry for entry in entries if entry.design == name]
        found, readback = report_paths(design, liberty, listed, slew, load, folder / name)
        paths |= found
        readbacks.append(readback)
        print(f"{name}: {len(found)} paths timed, read_sdf annotated {readback.annotated} of {readback.total} delays",
              flush=True)
    jobs, plans, refused = [], [], []
    try:
        timed = [paths[entry.number] for entry in entries]
        for path in timed:
            path_nets(designs[path.entry.design], cells, path)
        if from_liberty:
            choices = liberty_choices(kit, corner, timing, functions, netlists, timed, folder / "sides", workers)
        else:
            choices = record_choices(timed, records)
        for entry in entries:
            path, design = paths[entry.number], designs[entry.design]
            check_stage_delays(path, choices)
            if not entry.timed:
                refused.append((path, no_vector_reason(design, cells, choices, path)))
                continue
            vector = derive_vector(design, cells, choices, path)
            sides = check_vector(design, cells, choices, path, vector)
            text, stop, expected = path_deck(design, netlists, kit, corner, path, vector, slew, load, choices, cells)
            job = Job(f"path_{entry.number}", folder / f"path_{entry.number}", text, kit)
            jobs.append(job)
            plans.append((path, design, vector, sides, stop, expected, job))
    except (VerilogError, PlaybackError) as error:
        raise PathError(str(error)) from None
    run_jobs(jobs, workers)
    results = []
    for path, design, vector, sides, stop, expected, job in plans:
        measured = read_path_log(job.log, path, stop, expected, corner.voltage)
        result = PathResult(path, design, vector, sides, measured)
        results.append(result)
        print(f"{path.entry.name}: OpenSTA {result.sta * 1e3:.2f} ps, ngspice {result.ngspice * 1e3:.2f} ps, "
              f"error {result.error:+.2%}", flush=True)
    return slew, load, results, refused, readbacks


def no_vector_reason(design, cells, choices, path):
    try:
        vector = derive_vector(design, cells, choices, path)
    except NoVectorError as error:
        return error.reason
    raise PathError(f"{path.entry.name} stands under [[no_vector]], but the vector "
                    f"{vector_text(design, path, vector)} is legal; list it under [[path]]")
