import re
import subprocess
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .. import study
from ..decks import fill
from ..library.reader import read_liberty_cells
from ..verilog import Instance, instance_order, read_verilog

SCRIPT_TEMPLATE = study.ROOT / "sta" / "power.tcl"
PROBABILITY_SETS = study.ROOT / "study" / "design_probabilities.toml"
EVERY_CELL = "every_cell"
# report_power must agree with the Python sum within this, total and per instance
AGREEMENT = 1e-6
# A fault guard far above the second or less that OpenSTA takes here. A run that reaches it fails.
STA_DEADLINE = 120
STA_PROBLEM = re.compile(r"\b(Warning|Error)\b")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
GROUP_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})"
                       rf"\s+({NUMBER})\s+{NUMBER}%$")
INSTANCE_ROW = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)$")
KNOWN_LINES = (re.compile(r"^\s*$"), re.compile(r"^-+$"), re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
               re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total$"),
               re.compile(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)$"), re.compile(rf"^\s*(?:{NUMBER}%\s*){{3}}$"))


class PowerError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    design: str
    probability_set: str
    sta_total: float
    python_total: float
    instances: dict

    @property
    def total_error(self):
        return relative(self.sta_total, self.python_total)

    @property
    def worst_instance(self):
        return max(self.instances, key=lambda name: (relative(*self.instances[name]), name))

    @property
    def worst_error(self):
        return max(self.total_error, relative(*self.instances[self.worst_instance]))

    @property
    def passes(self):
        return self.worst_error <= AGREEMENT


def relative(value, reference):
    if reference == 0:
        return 0.0 if value == 0 else float("inf")
    return abs(value - reference) / abs(reference)


def every_cell_design(cells, folder):
    lines, inputs, outputs, instances = [], [], [], []
    for cell in cells.values():
        connections = {pin: f"{cell.name}_{pin}" for pin in cell.inputs + (cell.output,)}
        inputs += [connections[pin] for pin in cell.inputs]
        outputs.append(connections[cell.output])
        instances.append(Instance(f"u_{cell.name}", cell.name, connections))
    lines.append(f"module {EVERY_CELL} ({', '.join(inputs + outputs)});")
    lines += [f"  input {net};" for net in inputs] + [f"  output {net};" for net in outputs]
    for instance in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.connections.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{EVERY_CELL}.v"
    path.write_text("\n".join(lines) + "\n")
    return read_verilog(path, EVERY_CELL)


def read_probability_sets(path, designs):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PowerError(f"{path}: {error}") from None
    if not table:
        raise PowerError(f"{path}: no probability set")
    sets = {}
    for set_name, entries in table.items():
        where = f"{path}: [{set_name}]"
        if not isinstance(entries, dict) or "default" not in entries:
            raise PowerError(f"{where}: no default probability")
        chances = {}
        for design in designs.values():
            chances[design.name] = {net: probability(entries["default"], f"{where} default") for net in design.inputs}
        for key, ports in entries.items():
            if key == "default":
                continue
            if key not in designs:
                raise PowerError(f"{where} {key}: unknown design; the designs are {', '.join(designs)}")
            if not isinstance(ports, dict):
                raise PowerError(f"{where} {key}: not a table of inputs")
            for port, value in ports.items():
                if port not in designs[key].inputs:
                    raise PowerError(f"{where} {key}.{port}: unknown input of {key}")
                chances[key][port] = probability(value, f"{where} {key}.{port}")
        sets[set_name] = chances
    return sets


def probability(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PowerError(f"{where}: probability {value!r} is not a number")
    if not 0 <= value <= 1:
        raise PowerError(f"{where}: probability {value} lies outside 0 to 1")
    return float(value)


def state_chances(cell, chances):
    found = []
    for levels in product((False, True), repeat=len(cell.inputs)):
        chance = 1.0
        for level, value in zip(levels, chances):
            chance *= value if level else 1.0 - value
        found.append((dict(zip(cell.inputs, levels)), chance))
    return found


def propagate(design, cells, inputs):
    unknown = sorted(set(inputs) - set(design.inputs))
    missing = [net for net in design.inputs if net not in inputs]
    if unknown or missing:
        raise PowerError(f"{design.name}: probabilities for unknown inputs {', '.join(unknown) or 'none'} "
                         f"and none for {', '.join(missing) or 'none'}")
    nets = dict(inputs) | {"0": 0.0, "1": 1.0}
    leakage = {}
    for instance in instance_order(design, cells):
        cell = cells[instance.cell]
        chances = [nets[instance.connections[pin]] for pin in cell.inputs]
        states = state_chances(cell, chances)
        nets[instance.connections[cell.output]] = sum(chance for levels, chance in states if cell.output_level(levels))
        leakage[instance.name] = sum(chance * value for (_, chance), value in zip(states, cell.values))
    return nets, leakage


def tcl_name(text):
    return "{" + text + "}"


def activity_lines(design, cells, nets):
    # OpenSTA carries each duty through the cells' timing arcs from here, as the Python propagation does
    lines = [f"set_power_activity -input_ports [get_ports {tcl_name(net)}] -density 0 -duty {nets[net]!r}"
             for net in design.inputs]
    # OpenSTA 3.1.0 leaves the output of a cell without arcs at its default duty of 0.5, so each input pin on a
    # net that such a cell drives takes the duty found here
    unpropagated = {instance.connections[cells[instance.cell].output] for instance in design.instances
                    if not cells[instance.cell].carries_duty}
    for instance in design.instances:
        for pin in cells[instance.cell].inputs:
            net = instance.connections[pin]
            if net in unpropagated:
                lines.append(f"set_power_activity -pins [get_pins {tcl_name(instance.name + '/' + pin)}] "
                             f"-density 0 -duty {nets[net]!r}")
    return lines


def parse_report(text, design, where):
    total, rows, unread = None, {}, []
    for line in text.splitlines():
        group = GROUP_ROW.match(line.strip())
        if group:
            numbers = [float(value) for value in group.groups()[1:]]
            if numbers[0] or numbers[1]:
                raise PowerError(f"{where}: internal or switching power in '{line.strip()}', so an activity is not 0")
            if group.group(1) == "Total":
                if total is not None:
                    raise PowerError(f"{where}: two Total rows")
                total = numbers[2]
            continue
        row = INSTANCE_ROW.match(line)
        if row:
            name = row.group(5)
            numbers = [float(value) for value in row.groups()[:4]]
            if numbers[0] or numbers[1]:
                raise PowerError(f"{where}: internal or switching power at {name}, so an activity is not 0")
            if name in rows:
                raise PowerError(f"{where}: instance {name} is reported twice")
            rows[name] = numbers[2]
            continue
        if not any(pattern.match(line) for pattern in KNOWN_LINES):
            unread.append(line)
    if unread:
        raise PowerError(f"{where}: unparsed line '{unread[0]}'")
    if total is None:
        raise PowerError(f"{where}: no Total row in the report")
    names = {instance.name for instance in design.instances}
    if set(rows) != names:
        missing = sorted(names - set(rows))
        extra = sorted(set(rows) - names)
        raise PowerError(f"{where}: instances missing from the report {', '.join(missing) or 'none'}, "
                         f"not in the design {', '.join(extra) or 'none'}")
    return total, rows


def run_sta(design, liberty, lines, folder):
    folder.mkdir(parents=True, exist_ok=True)
    activities = folder / "activity.tcl"
    activities.write_text("\n".join(lines) + "\n")
    script = folder / "power.tcl"
    script.write_text(fill(SCRIPT_TEMPLATE.read_text(), {"liberty": Path(liberty).resolve(),
                                                         "netlist": Path(design.path).resolve(), "top": design.name,
                                                         "activities": activities.name}))
    log = folder / "sta.log"
    output = opensta(design, script, log, PowerError)
    return parse_report(output, design, f"{design.name}: OpenSTA log {log}")


def opensta(design, script, log, error):
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=script.parent,
                                capture_output=True, text=True, timeout=STA_DEADLINE)
    except FileNotFoundError:
        raise error("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"{design.name}: OpenSTA did not end within {STA_DEADLINE} s; script {script}") from None
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if STA_PROBLEM.search(line)]
    if result.returncode != 0 or problems:
        first = problems[0] if problems else f"exit status {result.returncode}"
        raise error(f"{design.name}: OpenSTA: {first}; log {log}")
    return result.stdout


def compare(design, cells, liberty, set_name, inputs, folder):
    nets, leakage = propagate(design, cells, inputs)
    sta_total, rows = run_sta(design, liberty, activity_lines(design, cells, nets), folder)
    return Comparison(design.name, set_name, sta_total, sum(leakage.values()),
                      {name: (rows[name], value) for name, value in leakage.items()})


def mapped_netlist(kit, corner, name):
    return study.run_folder(kit, corner, "mapping") / name / "mapped.v"


def power_designs(kit, corner, cells, folder):
    from .mapping import design_files

    designs = {EVERY_CELL: every_cell_design(cells, folder)}
    for source in design_files():
        path = mapped_netlist(kit, corner, source.stem)
        if not path.is_file():
            raise PowerError(f"no mapped netlist of {source.stem}: {path} (run fixedleak map)")
        designs[source.stem] = read_verilog(path, source.stem)
    return designs


def built_liberty(kit, corner):
    liberty = study.written_library(kit, corner)
    if not liberty.is_file():
        raise PowerError(f"no Liberty: {liberty} (run fixedleak study)")
    return liberty, read_liberty_cells(liberty)


def report_power(kit, corner, liberty, cells):
    folder = study.run_folder(kit, corner, "power")
    designs = power_designs(kit, corner, cells, folder)
    sets = read_probability_sets(PROBABILITY_SETS, designs)
    comparisons = []
    for set_name, chances in sets.items():
        for name, design in designs.items():
            comparison = compare(design, cells, liberty, set_name, chances[name], folder / f"{name}_{set_name}")
            comparisons.append(comparison)
            print(f"{name} {set_name}: OpenSTA {comparison.sta_total:.9e} W, Python {comparison.python_total:.9e} W, "
                  f"largest difference {comparison.worst_error:.2e}", flush=True)
    return designs, sets, comparisons
