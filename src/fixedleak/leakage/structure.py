from dataclasses import dataclass

import pandas as pd

from ..cells import state_bits, state_levels


class StructureError(Exception):
    pass


TURN_ON = {"nmos": True, "pmos": False}

CHANNELS = {
    ("nmos", "low"): "strong",
    ("nmos", "floating"): "strong",
    ("nmos", "high"): "threshold",
    ("pmos", "high"): "strong",
    ("pmos", "floating"): "strong",
    ("pmos", "low"): "threshold",
}


@dataclass(frozen=True)
class DeviceState:
    name: str
    polarity: str
    on: bool
    group: str | None
    channel: str
    width: float
    length: float
    weight: float
    exact_weight: float | None


@dataclass(frozen=True)
class StateEstimate:
    cell: str
    state: str
    devices: tuple
    units: float
    exact_units: float | None


def area_weight(device, kit, k_p):
    area = device.width * device.length / (kit.minimum_width * kit.minimum_length)
    return area if device.polarity == "nmos" else k_p * area


def groups_of(nets, devices):
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        parent[root(device.drain)] = root(device.source)
    members = {}
    for net in nets:
        members.setdefault(root(net), set()).add(net)
    return {net: frozenset(members[root(net)]) for net in nets}


def group_level(group, kit, where):
    high = group & set(kit.power)
    low = group & set(kit.ground)
    if high and low:
        raise StructureError(f"{where}: contention, group {', '.join(sorted(group))} holds power and ground")
    return "high" if high else "low" if low else "floating"


def channel_states(netlist, kit, state):
    where = f"{netlist.name}: state {state_bits(netlist.inputs, state)}"
    channel_nets = {net for device in netlist.transistors for net in (device.drain, device.source)}
    reached = sorted(channel_nets & set(netlist.inputs))
    if reached:
        raise StructureError(f"{where}: input {', '.join(reached)} is on a channel terminal, and pass gates are outside this analysis")
    levels = {net: True for net in kit.power}
    levels.update({net: False for net in kit.ground})
    levels.update(state_levels(netlist.inputs, state))

    # stages in order from the inputs
    # Groups only merge as more gates get levels, so a level once given stands, and a merge of
    # opposite levels shows up as contention.
    while True:
        on = [device for device in netlist.transistors
              if device.gate in levels and levels[device.gate] == TURN_ON[device.polarity]]
        groups = groups_of(netlist.nets, on)
        drive = {net: group_level(group, kit, where) for net, group in groups.items()}
        found = {net: drive[net] == "high" for net in groups if net not in levels and drive[net] != "floating"}
        if not found:
            break
        levels.update(found)

    # refuse what has no level
    for device in netlist.transistors:
        if device.gate not in levels:
            if len(groups[device.gate]) > 1:
                raise StructureError(f"{where}: gate net {device.gate} of {device.name} floats")
            raise StructureError(f"{where}: gate net {device.gate} of {device.name} is never driven")
    for output in netlist.outputs:
        if drive[output] == "floating":
            raise StructureError(f"{where}: floating output {output}")

    switched = {device.name for device in on}
    result = {}
    for device in netlist.transistors:
        if device.name in switched:
            group = drive[device.drain]
            result[device.name] = (True, group, CHANNELS[device.polarity, group])
        else:
            result[device.name] = (False, None, "off")
    return result


def estimate(netlist, kit, state, k_p, sizes=None):
    bits = state_bits(netlist.inputs, state)
    classified = channel_states(netlist, kit, state)
    records = []
    for device in netlist.transistors:
        on, group, channel = classified[device.name]
        strong = channel == "strong"
        weight = area_weight(device, kit, k_p) if strong else 0.0
        exact_weight = None
        if sizes is not None:
            size = (device.polarity, device.width, device.length)
            if strong and size not in sizes:
                raise StructureError(f"{netlist.name}: state {bits}: no strong-inversion ratio for "
                                     f"{device.polarity} {device.width:g} x {device.length:g} ({device.name})")
            exact_weight = sizes[size] if strong else 0.0
        records.append(DeviceState(device.name, device.polarity, on, group, channel,
                                   device.width, device.length, weight, exact_weight))
    units = sum(record.weight for record in records)
    exact_units = None if sizes is None else sum(record.exact_weight for record in records)
    return StateEstimate(netlist.name, bits, tuple(records), units, exact_units)


def cell_estimates(netlist, kit, k_p, sizes=None):
    states, devices = [], []
    for state in range(2 ** len(netlist.inputs)):
        result = estimate(netlist, kit, state, k_p, sizes)
        row = {"cell": result.cell, "state": result.state, "units": result.units}
        if sizes is not None:
            row["exact_units"] = result.exact_units
        states.append(row)
        for record in result.devices:
            row = {"cell": result.cell, "state": result.state, "device": record.name, "polarity": record.polarity,
                   "on": record.on, "group": record.group, "channel": record.channel, "weight": record.weight}
            if sizes is not None:
                row["exact_weight"] = record.exact_weight
            devices.append(row)
    return pd.DataFrame(states), pd.DataFrame(devices)
