from collections import Counter
from itertools import permutations

from ..cells import function_level, state_bits, state_levels


class PairError(Exception):
    pass


def pairs(entries):
    found = []
    for name, entry in entries.items():
        if entry.partner in entries and (entry.partner, name) not in found:
            found.append((name, entry.partner))
    return found


def truth_table(entry, inputs):
    return [function_level(entry, state_levels(inputs, state)) for state in range(2 ** len(inputs))]


def function_problems(entry, other):
    if set(entry.inputs) != set(other.inputs) or entry.output != other.output:
        return [f"{entry.name} and {other.name} have different pins"]
    if truth_table(entry, entry.inputs) != truth_table(other, entry.inputs):
        return [f"{entry.name} and {other.name} have different functions: {entry.function} and {other.function}"]
    return []


def network(netlist, polarity, fixed):
    edges = []
    for device in netlist.transistors:
        if device.polarity == polarity:
            edges.append((frozenset((device.drain, device.source)), device.gate, device.bulk, device.width, device.length))
    internal = sorted({net for ends, *_ in edges for net in ends} - set(fixed))
    return edges, internal


def renamed(edges, mapping):
    return Counter((frozenset(mapping.get(net, net) for net in ends), *rest) for ends, *rest in edges)


def same_network(first, second, polarity, fixed):
    edges, internal = network(first, polarity, fixed)
    other_edges, other_internal = network(second, polarity, fixed)
    if len(internal) != len(other_internal) or len(edges) != len(other_edges):
        return False
    target = Counter(edges)
    # a cell has a handful of internal nets, so every renaming is tried
    return any(renamed(other_edges, dict(zip(other_internal, order))) == target for order in permutations(internal))


def pull_up_problems(kit, first, second):
    fixed = set(first.inputs) | set(first.outputs) | set(kit.port_supplies)
    if not same_network(first, second, "pmos", fixed):
        return [f"{first.name} and {second.name} have different pull-up devices"]
    return []


def structure_problems(kit, entries, netlists):
    problems = []
    for name, partner in pairs(entries):
        problems += function_problems(entries[name], entries[partner])
        problems += pull_up_problems(kit, netlists[name], netlists[partner])
    return problems


def exchanged_state(inputs, exchange, state):
    levels = state_levels(inputs, state)
    first, second = exchange
    levels[first], levels[second] = levels[second], levels[first]
    return state_bits(inputs, sum(int(levels[pin]) << (len(inputs) - 1 - index) for index, pin in enumerate(inputs)))


def exchange_problems(entry, table, partner_table):
    if not entry.exchange:
        return []
    rows = {row.state: row for row in table.itertuples()}
    partner_rows = {row.state: row for row in partner_table.itertuples()}
    problems = []
    for state in range(2 ** len(entry.inputs)):
        bits = state_bits(entry.inputs, state)
        swapped = exchanged_state(entry.inputs, entry.exchange, state)
        if bits not in rows or swapped not in partner_rows:
            problems.append(f"{entry.name} state {bits} or {entry.partner} state {swapped} is missing")
            continue
        own, other = rows[bits], partner_rows[swapped]
        combined = own.resolution + other.resolution
        if abs(own.p_total - other.p_total) > combined:
            problems.append(f"{entry.name} state {bits} has p_total {own.p_total:.6e} W and {entry.partner} state "
                            f"{swapped} {other.p_total:.6e} W, {abs(own.p_total - other.p_total):.3e} W apart "
                            f"against a combined resolution of {combined:.3e} W")
    return problems
