import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..cells import CellError, Parser, evaluate, state_levels
from ..timing.arcs import TABLES
from .liberty import LibertyError

POWER_UNITS = {"fW": 1e-15, "pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}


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
class LibertyTable:
    slews: tuple
    loads: tuple
    values: tuple


@dataclass(frozen=True)
class LibertyTiming:
    name: str
    max_capacitance: float | None
    tables: dict


def parse_tree(expression, where):
    try:
        return Parser(expression).parse()
    except CellError as error:
        raise LibertyError(f"{where}: {error}") from None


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
        raise LibertyError(f"{path}: leakage_power_unit '{text}' is not read")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def unquoted(name):
    # liberty-parser gives a quoted group name as an EscapedString, which str() returns with its quotes
    return str(name).strip('"')


def parsed_library(path, text=None):
    try:
        return parse_liberty(Path(path).read_text() if text is None else text)
    except Exception as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from None


def read_liberty_cells(path, text=None):
    path = Path(path)
    library = parsed_library(path, text)
    unit = power_unit(library, path)
    cells = {}
    for group in library.get_groups("cell"):
        name = unquoted(group.args[0])
        where = f"{path}: cell {name}"
        pins = group.get_groups("pin")
        inputs = tuple(unquoted(pin.args[0]) for pin in pins if pin["direction"] == "input")
        outputs = [pin for pin in pins if pin["direction"] == "output"]
        if len(outputs) != 1 or outputs[0]["function"] is None:
            raise LibertyError(f"{where}: needs one output pin with a function")
        output = unquoted(outputs[0].args[0])
        function = parse_tree(str(outputs[0]["function"]).strip('"'), where)
        groups = group.get_groups("leakage_power")
        whens = []
        for leakage in groups:
            if leakage["when"] is None or leakage["value"] is None:
                raise LibertyError(f"{where}: a leakage_power group has no when or no value")
            text = str(leakage["when"]).strip('"')
            tree = parse_tree(text, where)
            # a when may name the output too, as the IHP kit's do ("A&!Y"), which holds where the function agrees
            unknown = tree_pins(tree) - set(inputs) - {output}
            if unknown:
                raise LibertyError(f"{where}: when '{text}' names {', '.join(sorted(unknown))}, which is neither an "
                                   "input nor the output")
            whens.append((text, tree, float(leakage["value"]) * unit))
        values = []
        for state in range(2 ** len(inputs)):
            levels = state_levels(inputs, state)
            levels[output] = evaluate(function, levels)
            matched = [(text, value) for text, tree, value in whens if evaluate(tree, levels)]
            if len(matched) != 1:
                bits = format(state, f"0{len(inputs)}b")
                covered = ", ".join(text for text, _ in matched) or "none"
                raise LibertyError(f"{where}: state {bits} of {' '.join(inputs)} is covered by {covered}, "
                                 "not by exactly one when")
            values.append(matched[0][1])
        timed = tuple(sorted({str(arc["related_pin"]).strip('"') for arc in outputs[0].get_groups("timing")}))
        cells[name] = LibertyCell(name, inputs, output, function, tuple(values), timed)
    if not cells:
        raise LibertyError(f"{path}: holds no cell")
    return cells


def check_units(library, path):
    # the timed paths work in ns and pF, so a library in other units is refused rather than scaled
    time = unquoted(library["time_unit"] or "")
    load = library["capacitive_load_unit"]
    try:
        load_read = load is not None and len(load) == 2 and float(load[0]) == 1 and str(load[1]).lower() == "pf"
    except (TypeError, ValueError):
        load_read = False
    if time != "1ns" or not load_read:
        raise LibertyError(f"{path}: time_unit '{time}' and capacitive_load_unit {load} are not 1ns and (1, pf)")


def table_axis(group, name, where):
    if group[name] is None:
        raise LibertyError(f"{where}: has no {name}")
    try:
        rows = group.get_array(name)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: {name} is not read: {error}") from None
    if rows.shape[0] != 1 or rows.shape[1] < 2 or any(second <= first for first, second in zip(rows[0], rows[0][1:])):
        raise LibertyError(f"{where}: {name} is not one rising list of two or more numbers")
    return tuple(float(value) for value in rows[0])


def read_table(group, where):
    slews = table_axis(group, "index_1", where)
    loads = table_axis(group, "index_2", where)
    if group["values"] is None:
        raise LibertyError(f"{where}: has no values")
    try:
        rows = group.get_array("values")
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: values are not read: {error}") from None
    if rows.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: {rows.shape[0]} by {rows.shape[1]} values for {len(slews)} slews and "
                           f"{len(loads)} loads")
    return LibertyTable(slews, loads, tuple(tuple(float(value) for value in row) for row in rows))


def read_liberty_timing(path, text=None):
    path = Path(path)
    library = parsed_library(path, text)
    check_units(library, path)
    cells = {}
    for group in library.get_groups("cell"):
        name = unquoted(group.args[0])
        where = f"{path}: cell {name}"
        outputs = [pin for pin in group.get_groups("pin") if pin["direction"] == "output"]
        if len(outputs) != 1:
            raise LibertyError(f"{where}: needs one output pin")
        tables = {}
        for arc in outputs[0].get_groups("timing"):
            if arc["related_pin"] is None:
                raise LibertyError(f"{where}: a timing group has no related_pin")
            pin = unquoted(arc["related_pin"])
            for table in arc.groups:
                if table.group_name not in TABLES:
                    continue
                if (pin, table.group_name) in tables:
                    raise LibertyError(f"{where}: two {table.group_name} tables from pin {pin}")
                tables[pin, table.group_name] = read_table(table, f"{where}: {table.group_name} from pin {pin}")
        capacitance = outputs[0]["max_capacitance"]
        cells[name] = LibertyTiming(name, None if capacitance is None else float(capacitance), tables)
    if not cells:
        raise LibertyError(f"{path}: holds no cell")
    return cells
