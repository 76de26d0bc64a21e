import re
from pathlib import Path

from .cells import state_bits, state_levels

DECK_FOLDER = Path(__file__).resolve().parents[2] / "decks"
GMIN_STEPS = (1e-18, 1e-20)
RAW_NAME = "states.raw"
EDGE_START = 1e-9
EDGE_TIME = 100e-12
# the first step scales with the time step, and a time step of 10 ps stopped at t = 0 with "timestep too small"
SETTLE_TIME_STEP = 1e-9
SETTLE_MAXIMUM_STEP = 1e-3
SETTLE_STOP = 100e-3


class DeckError(Exception):
    pass


def fill(template, values):
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise DeckError(f"template field {{{{{key}}}}} has no value")
        return str(values[key])

    text = re.sub(r"\{\{(\w+)\}\}", replace, template)
    return text


def subcircuit_lines(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.transistors:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"{device.parameters()}")
    lines += [capacitor.deck_line() for capacitor in cell.capacitors]
    lines.append(f".ends {cell.name}")
    return lines


def instance_line(name, cell, connections):
    return f"x{name} {' '.join(connections[port] for port in cell.ports)} {cell.name}"


def source_name(net):
    return f"vsrc_{net}".lower()


def probe_name(device, terminal):
    return f"vprobe_{device}_{terminal}".lower()


def probe_node(device, terminal):
    return f"probe_{device}_{terminal}".lower()


def device_lines(cell):
    return transistor_lines(cell.transistors) + [capacitor.deck_line() for capacitor in cell.capacitors]


def transistor_lines(transistors):
    lines = []
    for device in transistors:
        nodes = " ".join(probe_node(device.name, terminal) for terminal in "dgsb")
        lines.append(f"{device.name.lower()} {nodes} {device.model} {device.parameters()}")
        for terminal, net in device.terminals.items():
            lines.append(f"{probe_name(device.name, terminal)} {net} {probe_node(device.name, terminal)} 0")
    return lines


def model_saves(transistors, kit):
    saves = []
    for device in transistors:
        model = kit.devices[device.model]
        path = model.model_path.format(instance=device.name.lower())
        saves.extend(f"@{path}[{quantity}]" for quantity in model.saved_terms)
    return ".save " + " ".join(saves)


def reference_levels(corner):
    return (0.0, corner.voltage)


def settle_reference(corner):
    return corner.voltage


def level_lines(cell, kit, corner):
    lines = []
    for net, level in kit.supplies(corner).items():
        lines.append(f"      let level_{net.lower()} = {level:g} - $reference")
        lines.append(f"      alter {source_name(net)} dc = $&level_{net.lower()}")
    count = len(cell.inputs)
    for index, pin in enumerate(cell.inputs):
        weight = 2 ** (count - 1 - index)
        lines.append(f"      let level_{pin.lower()} = {corner.voltage:g} * "
                     f"(floor(state / {weight}) - 2 * floor(state / {2 * weight})) - $reference")
        lines.append(f"      alter {source_name(pin)} dc = $&level_{pin.lower()}")
    return lines


def common_fields(cell, kit, corner, variant, models):
    supplies = kit.supplies(corner)
    return {
        "cell": cell.name,
        "kit": kit.name,
        "corner": corner.name,
        "variant": variant,
        "models": models if models is not None else kit.model_lines(corner),
        "temperature": f"{corner.temperature:g}",
        "supplies": "\n".join(f"{source_name(net)} {net} 0 {level:g}" for net, level in supplies.items()),
        "devices": "\n".join(device_lines(cell)),
        "raw": RAW_NAME,
    }


def states_deck(cell, kit, corner, variant="shipped", models=None):
    sources = [f"{source_name(pin)} {pin} 0 0" for pin in cell.inputs]
    template = (DECK_FOLDER / "states.sp").read_text()
    return fill(template, common_fields(cell, kit, corner, variant, models) | {
        "first_gmin": f"{GMIN_STEPS[0]:g}",
        "abstol": f"{kit.state_abstol:g}",
        "gmin_steps": " ".join(f"{step:g}" for step in GMIN_STEPS),
        "inputs": "\n".join(sources),
        "saves": model_saves(cell.transistors, kit),
        "state_count": 2 ** len(cell.inputs),
        "references": " ".join(f"{level:g}" for level in reference_levels(corner)),
        "levels": "\n".join(level_lines(cell, kit, corner)),
    })


def input_source(pin, before, after, voltage, reference=0.0):
    start, end = ((voltage if level else 0.0) - reference for level in (before, after))
    if start == end:
        return f"{source_name(pin)} {pin} 0 {start:g}"
    edge = f"{EDGE_START:g} {start:g} {EDGE_START + EDGE_TIME:g} {end:g}"
    return f"{source_name(pin)} {pin} 0 pwl(0 {start:g} {edge})"


def settle_deck(cell, kit, corner, previous_state, state, variant="shipped", models=None):
    if previous_state == state:
        raise DeckError(f"{cell.name}: settling from state {state_bits(cell.inputs, state)} to itself steps no input")
    before = state_levels(cell.inputs, previous_state)
    after = state_levels(cell.inputs, state)
    # the transient is solved with 0 V at the power rail, where every source that delivers power sits, for the
    # resolution that direct.Reading explains
    reference = settle_reference(corner)
    sources = [input_source(pin, before[pin], after[pin], corner.voltage, reference) for pin in cell.inputs]
    supplies = [f"{source_name(net)} {net} 0 {level - reference:g}" for net, level in kit.supplies(corner).items()]
    saves = [f"v({net.lower()})" for net in sorted(cell.nets)]
    saves += [f"i({source_name(net)})" for net in list(kit.supplies(corner)) + list(cell.inputs)]
    template = (DECK_FOLDER / "settle.sp").read_text()
    return fill(template, common_fields(cell, kit, corner, variant, models) | {
        "previous_state": state_bits(cell.inputs, previous_state),
        "state": state_bits(cell.inputs, state),
        "gmin": f"{GMIN_STEPS[0]:g}",
        "supplies": "\n".join(supplies),
        "inputs": "\n".join(sources),
        "saves": " ".join(saves),
        "time_step": f"{SETTLE_TIME_STEP:g}",
        "stop_time": f"{SETTLE_STOP:g}",
        "maximum_step": f"{SETTLE_MAXIMUM_STEP:g}",
    })
