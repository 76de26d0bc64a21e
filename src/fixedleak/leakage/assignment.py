import tomllib
from dataclasses import dataclass
from itertools import permutations, product
from pathlib import Path

from ..cells import state_bits


class AssignmentError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    values: dict
    resolutions: dict


@dataclass(frozen=True)
class Expected:
    signals: tuple
    value: float
    chances: dict


@dataclass(frozen=True)
class Choice:
    figure: str
    ordered: tuple
    preference: bool
    saving: float
    rule_picks_best: dict

    @property
    def best(self):
        return self.ordered[0]

    @property
    def worst(self):
        return self.ordered[-1]


@dataclass(frozen=True)
class Stack:
    polarity: str
    pins: tuple


READINGS = ("words", "on_level")
SUM_TIE = 1e-12


def read_probabilities(path, entries):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AssignmentError(f"{path}: {error}") from None
    if not table:
        raise AssignmentError(f"{path}: no probability set")
    wanted = [name for name, entry in entries.items() if entry.interchangeable]
    sets = {}
    for set_name, cells in table.items():
        if not isinstance(cells, dict):
            raise AssignmentError(f"{path}: {set_name} is not a table of cells")
        for cell, pins in cells.items():
            where = f"{path}: [{set_name}] {cell}"
            if cell not in entries:
                raise AssignmentError(f"{where}: unknown cell; known cells: {', '.join(entries)}")
            if not entries[cell].interchangeable:
                raise AssignmentError(f"{where}: the cell has no interchangeable pins")
            if not isinstance(pins, dict):
                raise AssignmentError(f"{where}: not a table of pins")
            inputs = entries[cell].inputs
            for pin, probability in pins.items():
                if pin not in inputs:
                    raise AssignmentError(f"{where}.{pin}: unknown pin; the cell's inputs are {', '.join(inputs)}")
                if isinstance(probability, bool) or not isinstance(probability, (int, float)):
                    raise AssignmentError(f"{where}.{pin}: probability {probability!r} is not a number")
                if not 0 <= probability <= 1:
                    raise AssignmentError(f"{where}.{pin}: probability {probability} lies outside 0 to 1")
            missing = [pin for pin in inputs if pin not in pins]
            if missing:
                raise AssignmentError(f"{where}: no probability for {', '.join(missing)}")
        left_out = [name for name in wanted if name not in cells]
        if left_out:
            raise AssignmentError(f"{path}: [{set_name}] gives no probabilities for {', '.join(left_out)}")
        sets[set_name] = {cell: {pin: float(value) for pin, value in pins.items()} for cell, pins in cells.items()}
    return sets


def assignments(entry):
    # an assignment lists the signal on each input in the cell's pin order; signal X is the one stated for pin X
    choices = []
    for orders in product(*(permutations(group) for group in entry.interchangeable)):
        signals = dict(zip(entry.inputs, entry.inputs))
        for group, order in zip(entry.interchangeable, orders):
            signals.update(zip(group, order))
        choices.append(tuple(signals[pin] for pin in entry.inputs))
    return choices


def state_probabilities(inputs, signals, probabilities):
    result = {}
    for state in range(2 ** len(inputs)):
        bits = state_bits(inputs, state)
        chance = 1.0
        for bit, signal in zip(bits, signals):
            chance *= probabilities[signal] if bit == "1" else 1.0 - probabilities[signal]
        result[bits] = chance
    return result


def expected(inputs, signals, probabilities, figure):
    chances = state_probabilities(inputs, signals, probabilities)
    missing = [bits for bits in chances if bits not in figure.values or bits not in figure.resolutions]
    if missing:
        raise AssignmentError(f"{figure.name}: no value for state {', '.join(missing)}")
    return Expected(signals, sum(chance * figure.values[bits] for bits, chance in chances.items()), chances)


def margin_resolution(first, second, figure):
    # only the states whose probability differs between the two assignments can move their difference
    return sum(abs(chance - second.chances[bits]) * figure.resolutions[bits] for bits, chance in first.chances.items())


def within(first, second, figure):
    if first.signals == second.signals:
        return True
    difference = abs(first.value - second.value)
    # equal state probabilities give a zero resolution, and their sums may still differ in the last bits
    if difference <= SUM_TIE * max(abs(first.value), abs(second.value)):
        return True
    return difference < margin_resolution(first, second, figure)


def choose(entry, probabilities, figure, picks):
    found = sorted((expected(entry.inputs, signals, probabilities, figure) for signals in assignments(entry)),
                   key=lambda item: item.value)
    best = found[0]
    preference = len(found) > 1 and not within(best, found[1], figure)
    rule = {}
    for reading, signals in picks.items():
        if signals is None:
            rule[reading] = None
            continue
        rule[reading] = any(within(item, best, figure) for item in found if item.signals in signals)
    return Choice(figure.name, tuple(found), preference, found[-1].value - best.value, rule)


def stack_depths(netlist, kit, polarity, output):
    depth = {output: 0}
    frontier = [output]
    rails = set(kit.power) | set(kit.ground)
    devices = [device for device in netlist.transistors if device.polarity == polarity]
    while frontier:
        reached = []
        for net in frontier:
            if net in rails:
                continue
            for device in devices:
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if here == net and there not in depth:
                        depth[there] = depth[net] + 1
                        reached.append(there)
        frontier = reached
    return {device.name: min(depth.get(device.drain, len(depth)), depth.get(device.source, len(depth)))
            for device in devices}


def group_stack(netlist, kit, entry, group):
    found = []
    for polarity in ("nmos", "pmos"):
        depths = stack_depths(netlist, kit, polarity, entry.output)
        gated = {pin: [depths[device.name] for device in netlist.transistors
                       if device.polarity == polarity and device.gate == pin] for pin in group}
        if all(len(levels) == 1 for levels in gated.values()) and len({levels[0] for levels in gated.values()}) == len(group):
            found.append(Stack(polarity, tuple(sorted(group, key=lambda pin: gated[pin][0]))))
    if len(found) > 1:
        raise AssignmentError(f"{netlist.name}: pins {', '.join(group)} are stacked in both networks")
    return found[0] if found else None


def rule_assignments(entry, stacks, probabilities):
    # section 5, guideline 4: the signal with the highest probability goes to the top of the stack
    picks = {}
    for reading in READINGS:
        if any(stack is None for stack in stacks):
            picks[reading] = None
            continue
        allowed = set()
        for signals in assignments(entry):
            placed = dict(zip(entry.inputs, signals))
            keep = True
            for stack in stacks:
                chances = [probabilities[placed[pin]] for pin in stack.pins]
                if reading == "on_level" and stack.polarity == "pmos":
                    chances = [1.0 - chance for chance in chances]
                keep = keep and all(upper >= lower for upper, lower in zip(chances, chances[1:]))
            if keep:
                allowed.add(signals)
        picks[reading] = allowed
    return picks


def cell_choices(entry, netlist, kit, probabilities, figures):
    stacks = [group_stack(netlist, kit, entry, group) for group in entry.interchangeable]
    picks = rule_assignments(entry, stacks, probabilities)
    return stacks, picks, [choose(entry, probabilities, figure, picks) for figure in figures]
