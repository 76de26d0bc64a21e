import tomllib
from dataclasses import dataclass
from pathlib import Path

from .netlist import read_cell


class CellError(Exception):
    pass


@dataclass(frozen=True)
class CellEntry:
    name: str
    inputs: tuple
    output: str
    function: str
    footprint: str
    interchangeable: tuple
    partner: str | None
    exchange: tuple = ()


def read_library(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
    entries = {}
    for name, entry in table.items():
        unknown = set(entry) - {"inputs", "output", "function", "footprint", "interchangeable", "partner",
                                "exchange"}
        if unknown:
            raise CellError(f"{path}: [{name}] has unknown keys {', '.join(sorted(unknown))}")
        for key in ("inputs", "output", "function", "footprint"):
            if key not in entry:
                raise CellError(f"{path}: [{name}] has no {key}")
        cell = CellEntry(name, tuple(entry["inputs"]), entry["output"], entry["function"], entry["footprint"],
                         tuple(tuple(group) for group in entry.get("interchangeable", [])), entry.get("partner"),
                         tuple(entry.get("exchange", ())))
        used = function_inputs(cell.function)
        if used - set(cell.inputs):
            raise CellError(f"{path}: [{name}] function uses {', '.join(sorted(used - set(cell.inputs)))}, not an input")
        entries[name] = cell
    for cell in entries.values():
        if cell.partner is not None and cell.partner not in entries:
            raise CellError(f"{path}: [{cell.name}] partner {cell.partner} is not in the library")
        if cell.exchange and (cell.partner is None or len(cell.exchange) != 2 or set(cell.exchange) - set(cell.inputs)):
            raise CellError(f"{path}: [{cell.name}] exchange needs a partner and two of its inputs")
    return entries


def load_netlist(entry, kit, folder):
    return read_cell(Path(folder) / f"{entry.name}.spice", kit, entry.inputs, (entry.output,))


def tokens(expression):
    index = 0
    while index < len(expression):
        char = expression[index]
        if char.isspace():
            index += 1
        elif char in "!&|^()'*+":
            yield char
            index += 1
        elif char.isalnum() or char == "_":
            end = index
            while end < len(expression) and (expression[end].isalnum() or expression[end] == "_"):
                end += 1
            yield expression[index:end]
            index = end
        else:
            raise CellError(f"function '{expression}': unexpected character '{char}'")


class Parser:
    def __init__(self, expression):
        self.expression = expression
        self.items = list(tokens(expression))
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise CellError(f"function '{self.expression}': ends too early")
        self.position += 1
        return item

    def parse(self):
        tree = self.parse_or()
        if self.peek() is not None:
            raise CellError(f"function '{self.expression}': unexpected '{self.peek()}'")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        item = self.take()
        if item == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise CellError(f"function '{self.expression}': missing ')'")
            return tree
        if item in ("0", "1"):
            return ("const", item == "1")
        if item[0].isalpha() or item[0] == "_":
            return ("pin", item)
        raise CellError(f"function '{self.expression}': unexpected '{item}'")


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def function_inputs(expression):
    found = set()

    def walk(tree):
        if tree[0] == "pin":
            found.add(tree[1])
        elif tree[0] != "const":
            for child in tree[1:]:
                walk(child)

    walk(Parser(expression).parse())
    return found


def state_levels(inputs, state):
    count = len(inputs)
    if not 0 <= state < 2 ** count:
        raise CellError(f"state {state} is outside 0 to {2 ** count - 1}")
    return {pin: bool((state >> (count - 1 - index)) & 1) for index, pin in enumerate(inputs)}


def state_bits(inputs, state):
    return format(state, f"0{len(inputs)}b")


def when_string(inputs, state):
    levels = state_levels(inputs, state)
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in inputs)


def output_level(entry, state):
    return function_level(entry, state_levels(entry.inputs, state))


def function_level(entry, levels):
    return evaluate(Parser(entry.function).parse(), levels)


def side_states(entry, pin):
    others = [name for name in entry.inputs if name != pin]
    found = []
    for state in range(2 ** len(others)):
        side = state_levels(others, state) if others else {}
        levels = dict(side, **{pin: False})
        if function_level(entry, levels) != function_level(entry, dict(levels, **{pin: True})):
            found.append(side)
    return found
