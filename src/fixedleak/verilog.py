import re
from dataclasses import dataclass
from pathlib import Path


class VerilogError(Exception):
    pass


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


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def declared_bits(statement, where):
    match = re.fullmatch(r"(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([A-Za-z_][\w$]*)", statement)
    if not match:
        raise VerilogError(f"{where}: declaration '{statement}' is not read")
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
        raise VerilogError(f"{where}: connection '{text}' is not read")
    name, index = match.groups()
    if index is None:
        if name in buses:
            raise VerilogError(f"{where}: connection '{text}' is a whole bus")
        return name
    return f"{name}[{index}]"


def read_verilog(path, top=None):
    path = Path(path)
    try:
        text = strip_comments(path.read_text())
    except OSError as error:
        raise VerilogError(f"cannot read the netlist: {error}") from None
    modules = re.findall(r"\bmodule\s+([A-Za-z_][\w$]*)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise VerilogError(f"{path}: holds {len(modules)} modules, not one")
    name, header, body = modules[0]
    if top is not None and name != top:
        raise VerilogError(f"{path}: module {name} is not {top}")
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
                raise VerilogError(f"{where}: port {base} is declared twice")
            kinds[base] = kind
            (inputs if kind == "input" else outputs).extend(bits)
            continue
        if first == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise VerilogError(f"{where}: '{statement}' is not read")
            aliases[connection_net(match.group(1), buses, where)] = connection_net(match.group(2), buses, where)
            continue
        match = re.fullmatch(r"([A-Za-z_][\w$]*)\s+([A-Za-z_][\w$]*)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise VerilogError(f"{where}: statement '{' '.join(statement.split())}' is not read")
        cell, instance, body_text = match.groups()
        connections = {}
        for item in (part.strip() for part in body_text.split(",")):
            pin = re.fullmatch(r"\.([A-Za-z_]\w*)\s*\((.*)\)", item, flags=re.S)
            if not pin:
                raise VerilogError(f"{where}: instance {instance}: connection '{item}' is not by name")
            if pin.group(1) in connections:
                raise VerilogError(f"{where}: instance {instance}: pin {pin.group(1)} is connected twice")
            if not pin.group(2).strip():
                raise VerilogError(f"{where}: instance {instance}: pin {pin.group(1)} is left open")
            connections[pin.group(1)] = connection_net(pin.group(2), buses, f"{where}: instance {instance}")
        instances.append(Instance(instance, cell, connections))
    missing = [port for port in ports if port not in kinds]
    if missing:
        raise VerilogError(f"{path}: port {', '.join(missing)} has no direction")
    if aliases:
        raise VerilogError(f"{path}: assign statements are not read ({', '.join(sorted(aliases))})")
    if not instances:
        raise VerilogError(f"{path}: module {name} holds no instance")
    return Design(name, path, tuple(inputs), tuple(outputs), tuple(instances))


def checked_instances(design, cells):
    for instance in design.instances:
        where = f"{design.path}: instance {instance.name}"
        if instance.cell not in cells:
            raise VerilogError(f"{where}: cell {instance.cell} is not in the Liberty")
        cell = cells[instance.cell]
        expected = set(cell.inputs) | {cell.output}
        if set(instance.connections) != expected:
            raise VerilogError(f"{where}: pins {', '.join(sorted(instance.connections))} are not those of "
                             f"{cell.name} ({', '.join(sorted(expected))})")


def instance_order(design, cells):
    checked_instances(design, cells)
    drivers = {}
    for instance in design.instances:
        net = instance.connections[cells[instance.cell].output]
        if net in drivers or net in design.inputs or net in ("0", "1"):
            raise VerilogError(f"{design.path}: net {net} has more than one driver")
        drivers[net] = instance
    order, state = [], {}

    def visit(instance, trail):
        if state.get(instance.name) == "done":
            return
        if state.get(instance.name) == "open":
            raise VerilogError(f"{design.path}: a combinational loop runs through {', '.join(trail + [instance.name])}")
        state[instance.name] = "open"
        for pin in cells[instance.cell].inputs:
            net = instance.connections[pin]
            if net in design.inputs or net in ("0", "1"):
                continue
            if net not in drivers:
                raise VerilogError(f"{design.path}: net {net} at {instance.name}/{pin} has no driver")
            visit(drivers[net], trail + [instance.name])
        state[instance.name] = "done"
        order.append(instance)

    for instance in design.instances:
        visit(instance, [])
    return order
