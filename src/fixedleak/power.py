import re
import subprocess
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

from . import study
from .cells import CellError, Parser, evaluate, state_levels
from .decks import fill

SCRIPT_TEMPLATE = study.ROOT / "sta" / "power.tcl"
PROBABILITY_SETS = study.ROOT / "study" / "design_probabilities.toml"
EVERY_CELL = "every_cell"
# report_power must agree with the Python sum within this, total and per instance
AGREEMENT = 1e-6
# A fault guard far above the second or less that OpenSTA takes here. A run that reaches it fails.
STA_DEADLINE = 120
POWER_UNITS = {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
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
class LibertyCell:
    name: str
    inputs: tuple
    output: str
    function: tuple
    values: tuple
    timed_inputs: tuple = ()

    @property
    def carries_duty(self):
        return set(self.inputs) <= set(self.timed_inputs)

    def output_level(self, levels):
        return evaluate(self.function, levels)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: dict


@dataclass(frozen=True)
class Design:
    name: str
    path: Path
    inputs: tuple
    outputs: tuple
    instances: tuple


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


def parse_tree(expression, where):
    try:
        return Parser(expression).parse()
    except CellError as error:
        raise PowerError(f"{where}: {error}") from None


def tree_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(tree_pins(child) for child in tree[1:]))


def power_unit(library, path):
    text = str(library["leakage_power_unit"] or "").strip('"')
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*(fW|pW|nW|uW|mW|W)", text)
    if not match:
        raise PowerError(f"{path}: leakage_power_unit '{text}' is not read")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def unquoted(name):
    # liberty-parser gives a quoted group name as an EscapedString, which str() returns with its quotes
    return str(name).strip('"')


def read_liberty_cells(path, text=None):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text() if text is None else text)
    except Exception as error:
        raise PowerError(f"{path}: cannot be read: {error}") from None
    unit = power_unit(library, path)
    cells = {}
    for group in library.get_groups("cell"):
        name = unquoted(group.args[0])
        where = f"{path}: cell {name}"
        pins = group.get_groups("pin")
        inputs = tuple(unquoted(pin.args[0]) for pin in pins if pin["direction"] == "input")
        outputs = [pin for pin in pins if pin["direction"] == "output"]
        if len(outputs) != 1 or outputs[0]["function"] is None:
            raise PowerError(f"{where}: needs one output pin with a function")
        function = parse_tree(str(outputs[0]["function"]).strip('"'), where)
        groups = group.get_groups("leakage_power")
        whens = []
        for leakage in groups:
            if leakage["when"] is None or leakage["value"] is None:
                raise PowerError(f"{where}: a leakage_power group has no when or no value")
            text = str(leakage["when"]).strip('"')
            tree = parse_tree(text, where)
            unknown = tree_pins(tree) - set(inputs)
            if unknown:
                raise PowerError(f"{where}: when '{text}' names {', '.join(sorted(unknown))}, which is not an input")
            whens.append((text, tree, float(leakage["value"]) * unit))
        values = []
        for state in range(2 ** len(inputs)):
            levels = state_levels(inputs, state)
            matched = [(text, value) for text, tree, value in whens if evaluate(tree, levels)]
            if len(matched) != 1:
                bits = format(state, f"0{len(inputs)}b")
                covered = ", ".join(text for text, _ in matched) or "none"
                raise PowerError(f"{where}: state {bits} of {' '.join(inputs)} is covered by {covered}, "
                                 "not by exactly one when")
            values.append(matched[0][1])
        timed = tuple(sorted({str(arc["related_pin"]).strip('"') for arc in outputs[0].get_groups("timing")}))
        cells[name] = LibertyCell(name, inputs, unquoted(outputs[0].args[0]), function, tuple(values), timed)
    if not cells:
        raise PowerError(f"{path}: holds no cell")
    return cells


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def declared_bits(statement, where):
    match = re.fullmatch(r"(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([A-Za-z_][\w$]*)", statement)
    if not match:
        raise PowerError(f"{where}: declaration '{statement}' is not read")
    kind, high, low, name = match.groups()
    if high is None:
        return kind, name, [name]
    step = -1 if int(high) >= int(low) else 1
    return kind, name, [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]


def connection_net(text, buses, where):
    text = text.strip()
    if text in ("1'b0", "1'h0"):
        return "0"
    if text in ("1'b1", "1'h1"):
        return "1"
    match = re.fullmatch(r"([A-Za-z_][\w$]*)(?:\s*\[\s*(\d+)\s*\])?", text)
    if not match:
        raise PowerError(f"{where}: connection '{text}' is not read")
    name, index = match.groups()
    if index is None:
        if name in buses:
            raise PowerError(f"{where}: connection '{text}' is a whole bus")
        return name
    return f"{name}[{index}]"


def read_verilog(path, top=None):
    path = Path(path)
    try:
        text = strip_comments(path.read_text())
    except OSError as error:
        raise PowerError(f"cannot read the netlist: {error}") from None
    modules = re.findall(r"\bmodule\s+([A-Za-z_][\w$]*)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise PowerError(f"{path}: holds {len(modules)} modules, not one")
    name, header, body = modules[0]
    if top is not None and name != top:
        raise PowerError(f"{path}: module {name} is not {top}")
    ports = [port.strip() for port in header.split(",") if port.strip()]
    kinds, buses, aliases, instances = {}, set(), {}, []
    inputs, outputs = [], []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        where = f"{path}: module {name}"
        first = statement.split()[0]
        if first in ("input", "output", "wire"):
            kind, base, bits = declared_bits(statement, where)
            if len(bits) > 1 or "[" in bits[0]:
                buses.add(base)
            if kind == "wire":
                continue
            if base in kinds:
                raise PowerError(f"{where}: port {base} is declared twice")
            kinds[base] = kind
            (inputs if kind == "input" else outputs).extend(bits)
            continue
        if first == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise PowerError(f"{where}: '{statement}' is not read")
            aliases[connection_net(match.group(1), buses, where)] = connection_net(match.group(2), buses, where)
            continue
        match = re.fullmatch(r"([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise PowerError(f"{where}: statement '{' '.join(statement.split())}' is not read")
        cell, instance, body_text = match.groups()
        connections = {}
        for item in (part.strip() for part in body_text.split(",")):
            pin = re.fullmatch(r"\.([A-Za-z_]\w*)\s*\((.*)\)", item, flags=re.S)
            if not pin:
                raise PowerError(f"{where}: instance {instance}: connection '{item}' is not by name")
            if pin.group(1) in connections:
                raise PowerError(f"{where}: instance {instance}: pin {pin.group(1)} is connected twice")
            if not pin.group(2).strip():
                raise PowerError(f"{where}: instance {instance}: pin {pin.group(1)} is left open")
            connections[pin.group(1)] = connection_net(pin.group(2), buses, f"{where}: instance {instance}")
        instances.append(Instance(instance, cell, connections))
    missing = [port for port in ports if port not in kinds]
    if missing:
        raise PowerError(f"{path}: port {', '.join(missing)} has no direction")
    if aliases:
        raise PowerError(f"{path}: assign statements are not read ({', '.join(sorted(aliases))})")
    if not instances:
        raise PowerError(f"{path}: module {name} holds no instance")
    return Design(name, path, tuple(inputs), tuple(outputs), tuple(instances))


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


def checked_instances(design, cells):
    for instance in design.instances:
        where = f"{design.path}: instance {instance.name}"
        if instance.cell not in cells:
            raise PowerError(f"{where}: cell {instance.cell} is not in the Liberty")
        cell = cells[instance.cell]
        expected = set(cell.inputs) | {cell.output}
        if set(instance.connections) != expected:
            raise PowerError(f"{where}: pins {', '.join(sorted(instance.connections))} are not those of "
                             f"{cell.name} ({', '.join(sorted(expected))})")


def instance_order(design, cells):
    checked_instances(design, cells)
    drivers = {}
    for instance in design.instances:
        net = instance.connections[cells[instance.cell].output]
        if net in drivers or net in design.inputs or net in ("0", "1"):
            raise PowerError(f"{design.path}: net {net} has more than one driver")
        drivers[net] = instance
    order, state = [], {}

    def visit(instance, trail):
        if state.get(instance.name) == "done":
            return
        if state.get(instance.name) == "open":
            raise PowerError(f"{design.path}: a combinational loop runs through {', '.join(trail + [instance.name])}")
        state[instance.name] = "open"
        for pin in cells[instance.cell].inputs:
            net = instance.connections[pin]
            if net in design.inputs or net in ("0", "1"):
                continue
            if net not in drivers:
                raise PowerError(f"{design.path}: net {net} at {instance.name}/{pin} has no driver")
            visit(drivers[net], trail + [instance.name])
        state[instance.name] = "done"
        order.append(instance)

    for instance in design.instances:
        visit(instance, [])
    return order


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
    liberty = study.library_path(kit, corner)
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
