from pathlib import Path

import pandas as pd

from ..cells import output_level, state_bits, when_string
from ..decks import GMIN_STEPS, probe_name, reference_levels, source_name
from ..rawfile import RawFileError, read_raw

RELATIVE_BOUND = 0.01
SPECIFICATION_FLOOR = 1e-12
OWN_FLOOR = 1e-16
DEVICE_FLOOR = 1e-16
SPLIT_FLOOR = 1e-16
# three decades below the gate current of a minimum NMOS at threshold with tunnelling on (2.2e-19 A)
GATE_MODEL_FLOOR = 1e-22
# the unit roundoff of a double, which with the size of the solve bounds the rounding of an LU solution
UNIT_ROUNDOFF = 2.0 ** -53
GMIN_BOUND = 0.01
LEVEL_BOUND = 0.10
RESOLUTION_FLOOR = 1e-4
# the parts of the current that the sources deliver
TERMS = ("i_gate", "i_sub", "i_gidl", "i_impact", "i_junction")
FAILURE_WORDS = ("aborted", "error", "fail", "singular", "too small", "no convergence", "not converge")


class StateFailure(Exception):
    pass


def log_failures(log_path):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        return [f"log unreadable: {error}"]
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FAILURE_WORDS)]


def gmin_step(plot, path, vectors=("gmin_value",)):
    for vector in vectors:
        if vector not in plot:
            raise RawFileError(f"{path}: plot '{plot.name}' has no vector {vector} (its operating point did not run)")
    if plot.name != "Operating Point":
        raise RawFileError(f"{path}: plot '{plot.name}' is not an operating point")
    gmin = plot.scalar("gmin_value")
    step = next((step for step in GMIN_STEPS if abs(gmin - step) <= 1e-6 * step), None)
    if step is None:
        raise RawFileError(f"{path}: plot at gmin {gmin:g} is not one of the deck's sweeps")
    return step


def operating_points(plots, state_count, path, references):
    found = {}
    for plot in plots:
        step = gmin_step(plot, path, ("state_index", "gmin_value", "reference_level"))
        level = plot.scalar("reference_level")
        reference = next((known for known in references if abs(level - known) <= 1e-9), None)
        if reference is None:
            raise RawFileError(f"{path}: plot at reference {level:g} V is not one of the deck's references")
        key = (step, int(round(plot.scalar("state_index"))), reference)
        if key in found:
            raise RawFileError(f"{path}: state {key[1]} at gmin {step:g} and reference {reference:g} V appears twice")
        found[key] = plot
    for gmin in GMIN_STEPS:
        for state in range(state_count):
            for reference in references:
                if (gmin, state, reference) not in found:
                    raise RawFileError(f"{path}: no operating point for state {state} at gmin {gmin:g} "
                                       f"and reference {reference:g} V")
    return found


# ngspice resolves a current only to about 2^-52 of the conductance times voltage products on its node, so a probe
# on a node at 1.8 V read steps of 2^-60 A, and the body resistors of the kit's cards put steps of about 1e-17 A into
# every bulk current at VPB. Each current is therefore read from the solve in which its net lies nearest 0 V.
class Reading:
    def __init__(self, plots, cell, kit, corner):
        self.plots = plots
        choice = {}

        def nearest(net):
            return min(plots, key=lambda reference: (abs(plots[reference].scalar(f"v({net})")), reference))

        for device in cell.transistors:
            for terminal, net in device.terminals.items():
                choice[f"i({probe_name(device.name, terminal)})"] = nearest(net)
            model = kit.devices[device.model]
            path = model.model_path.format(instance=device.name.lower())
            for term in model.saved_terms:
                choice[f"i(@{path}[{term}])"] = nearest(device.bulk if term in model.bulk_terms else device.gate)
        for net in source_nets(cell, kit, corner):
            choice[f"i({source_name(net)})"] = nearest(net)
        self.choice = choice

    def scalar(self, name):
        return self.plots[self.choice.get(name, min(self.plots))].scalar(name)


def source_nets(cell, kit, corner):
    return list(kit.supplies(corner)) + list(cell.inputs)


def delivered_power(read, nets):
    return sum(read(f"v({net})") * -read(f"i({source_name(net)})") for net in nets)


def channel_groups(cell, kit):
    rails = {kit.power_rail, kit.ground_rail}
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in cell.transistors:
        ends = [net for net in (device.drain, device.source) if net not in rails]
        for net in ends:
            root(net)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    gates = {device.gate for device in cell.transistors}
    outputs = {}
    for device in cell.transistors:
        ends = [net for net in (device.drain, device.source) if net not in rails]
        if not ends:
            raise StateFailure(f"{cell.name}: device {device.name} joins two rails")
        group = root(ends[0])
        members = [net for net in parent if root(net) == group]
        driven = sorted(net for net in members if net in cell.outputs or net in gates)
        if len(driven) != 1:
            raise StateFailure(f"{cell.name}: device {device.name} has no single stage output among {', '.join(sorted(members))}")
        outputs[device.name] = driven[0]
    return outputs


def device_is_on(device, voltages, corner):
    gate = voltages[device.gate]
    return gate > corner.voltage / 2 if device.polarity == "nmos" else gate < corner.voltage / 2


def rail_bounds(cell, kit, corner, voltages, stage_outputs):
    bounds, beyond = [], []
    for output in sorted(set(stage_outputs.values())):
        stage = [device for device in cell.transistors if stage_outputs[device.name] == output]
        on = [device for device in stage if device_is_on(device, voltages, corner)]
        high = voltages[output] > corner.voltage / 2
        rail, sense = (kit.ground_rail, -1.0) if high else (kit.power_rail, 1.0)
        # the rail's group
        group, grown = {rail}, True
        while grown:
            grown = False
            for device in on:
                ends = {device.drain, device.source}
                if ends & group and not ends <= group:
                    group |= ends
                    grown = True
        # devices with one end in it, which are off
        for device in stage:
            inside = [terminal for terminal in "ds" if device.terminals[terminal] in group]
            if len(inside) == 1:
                bounds.append((device, inside[0], sense))
        # on devices of the off network's type outside it, whose gate current passes through the off devices
        beyond += [device for device in on if device.polarity == ("nmos" if high else "pmos")
                   and not {device.drain, device.source} & group]
    return bounds, beyond


def model_terms(plot, device, kit, names):
    model = kit.devices[device.model]
    path = model.model_path.format(instance=device.name.lower())
    return sum(plot.scalar(f"i(@{path}[{term}])") for term in names)


def gate_current_out_of(plot, device, kit, terminal, voltages):
    model = kit.devices[device.model]
    sign = 1.0 if device.polarity == "nmos" else -1.0
    # both models take the lower end of an NMOS channel and the higher end of a PMOS channel as the source
    reverse = sign * (voltages[device.drain] - voltages[device.source]) < 0
    role = {"d": "s", "s": "d"}.get(terminal, terminal) if reverse else terminal
    names = dict(model.terminal_gate_terms).get(terminal, ()) + dict(model.role_gate_terms).get(role, ())
    # ngspice gives a PMOS's gate terms with the sign of the device type
    return sign * model_terms(plot, device, kit, names)


# Both models report their bulk terms in the NMOS frame, so the type's sign turns them into currents out of the
# device at its bulk, as the probe reads them.
def bulk_split(plot, device, kit, voltages, probe):
    model = kit.devices[device.model]
    sign = 1.0 if device.polarity == "nmos" else -1.0
    gidl = [model_terms(plot, device, kit, (name,)) for name in model.gidl_terms]
    impact = model_terms(plot, device, kit, model.impact_terms)
    junction = probe + sign * (sum(gidl) + impact) + gate_current_out_of(plot, device, kit, "b", voltages)
    return sum(abs(value) for value in gidl), abs(impact), abs(junction)


def state_terms(plot, cell, kit, corner, stage_outputs):
    nets = sorted(cell.nets)
    voltages = {net: plot.scalar(f"v({net})") for net in nets}
    probes = {(device.name, terminal): plot.scalar(f"i({probe_name(device.name, terminal)})")
              for device in cell.transistors for terminal in "dgsb"}
    sources = source_nets(cell, kit, corner)
    delivered = {net: -plot.scalar(f"i({source_name(net)})") for net in sources}

    i_gate = sum(abs(probes[device.name, "g"]) for device in cell.transistors)
    bulk = {device.name: bulk_split(plot, device, kit, voltages, probes[device.name, "b"])
            for device in cell.transistors}
    i_gidl, i_impact, i_junction = (sum(parts[index] for parts in bulk.values()) for index in range(3))
    bounds, beyond = rail_bounds(cell, kit, corner, voltages, stage_outputs)
    i_sub = 0.0
    for device, terminal, sense in bounds:
        # the device's own gate current at that terminal is in i_gate already
        i_sub += sense * (probes[device.name, terminal] + gate_current_out_of(plot, device, kit, terminal, voltages))
    i_sub -= sum(abs(probes[device.name, "g"]) for device in beyond)
    i_supply = sum(delivered[net] for net in kit.power)
    p_total = delivered_power(plot.scalar, sources)
    # an input at 0 V takes back the gate current of an on PMOS, which the supply has delivered already
    i_delivered = sum(max(current, 0.0) for current in delivered.values())
    split_residual = i_delivered - i_gate - i_sub - i_gidl - i_impact - i_junction

    kcl = {}
    for net in sources:
        on_net = sum(probes[device.name, terminal] for device in cell.transistors
                     for terminal, joined in device.terminals.items() if joined == net)
        kcl[net] = (abs(delivered[net] - on_net), abs(delivered[net]))
    device_sums = {device.name: abs(sum(probes[device.name, terminal] for terminal in "dgsb"))
                   for device in cell.transistors}
    return {
        "voltages": voltages,
        "probes": probes,
        "i_gate": i_gate,
        "i_sub": i_sub,
        "i_gidl": i_gidl,
        "i_impact": i_impact,
        "i_junction": i_junction,
        "bulk": bulk,
        "i_supply": i_supply,
        "p_total": p_total,
        "i_delivered": i_delivered,
        "split_residual": split_residual,
        "kcl": kcl,
        "device_sums": device_sums,
    }


def within(residual, reference, floor):
    return residual <= max(RELATIVE_BOUND * reference, floor)


def relative_change(first, second):
    return abs(first - second) / abs(first) if first != 0 else float("inf")


def state_checks(entry, corner, state, terms_by_gmin):
    problems = []
    expected = output_level(entry, state)
    rail = corner.voltage if expected else 0.0
    for gmin, terms in terms_by_gmin.items():
        level = terms["voltages"][entry.output]
        if abs(level - rail) > LEVEL_BOUND * corner.voltage:
            problems.append(f"output {entry.output} at {level:.4g} V, not within 10% of {rail:g} V (gmin {gmin:g})")
        for net, (residual, reference) in terms["kcl"].items():
            if not within(residual, reference, SPECIFICATION_FLOOR):
                problems.append(f"KCL at {net}: residual {residual:.3e} A above the specification's 1% or 1 pA (gmin {gmin:g})")
            elif not within(residual, reference, OWN_FLOOR):
                problems.append(f"KCL at {net}: residual {residual:.3e} A against {reference:.3e} A "
                                f"fails the own KCL bound of 1% or 1e-16 A (gmin {gmin:g})")
        for name, residual in terms["device_sums"].items():
            if residual > DEVICE_FLOOR:
                problems.append(f"device {name}: its four probe currents sum to {residual:.3e} A, "
                                f"above the own bound of 1e-16 A (gmin {gmin:g})")
        if not within(abs(terms["split_residual"]), terms["i_delivered"], SPLIT_FLOOR):
            problems.append(f"split residual {terms['split_residual']:.3e} A against {terms['i_delivered']:.3e} A "
                            f"delivered, outside 1% or 1e-16 A (gmin {gmin:g})")
        if not terms["p_total"] > 0:
            problems.append(f"p_total is {terms['p_total']:.3e} W, not a positive power (gmin {gmin:g})")
    first, second = (terms_by_gmin[gmin]["p_total"] for gmin in GMIN_STEPS)
    change = relative_change(first, second)
    if change > GMIN_BOUND:
        problems.append(f"p_total moves {100 * change:.3g}% between gmin {GMIN_STEPS[0]:g} and {GMIN_STEPS[1]:g}")
    return problems


def solve_unknowns(cell, kit, corner):
    # every net but ground and the branch of every voltage source, probes included: the least size of the solve
    probes = 4 * len(cell.transistors)
    return len(cell.nets) + probes + len(source_nets(cell, kit, corner)) + probes


def gate_floor(probes, cell, device, unknowns):
    # a current read on a net that carries much more is only as fine as the LU solve's rounding of that net, n times
    # the unit roundoff of the summed magnitudes, which at 125 °C passed 1e-22 A on a gate net carrying 63 nA
    carried = sum(abs(probes[other.name, terminal]) for other in cell.transistors
                  for terminal, net in other.terminals.items() if net == device.gate)
    return max(GATE_MODEL_FLOOR, unknowns * UNIT_ROUNDOFF * carried)


def gate_model_problems(gates, gmin, floors=None):
    problems = []
    for name, (polarity, probe, model) in gates.items():
        floor = GATE_MODEL_FLOOR if floors is None else floors[name]
        # ngspice gives a PMOS's gate terms with the sign of the device type, opposite to the probe
        expected = model if polarity == "nmos" else -model
        if not within(abs(probe - expected), abs(expected), floor):
            problems.append(f"device {name}: gate probe {probe:.3e} A against the model's own {expected:.3e} A, "
                            f"outside 1% or {floor:.3g} A (gmin {gmin:g})")
    return problems


def largest_residuals(terms):
    if not terms["kcl"] or not terms["device_sums"]:
        raise StateFailure("a state without sources or devices has no residual to report")
    kcl = max(residual for residual, _ in terms["kcl"].values())
    return kcl, max(terms["device_sums"].values())


def model_gate_current(plot, device, kit):
    return model_terms(plot, device, kit, kit.devices[device.model].gate_terms)


def analyse(cell, entry, kit, corner, raw_path, log_path):
    states, devices, failures = state_tables(cell, entry, kit, corner, raw_path, log_path)
    if failures:
        raise StateFailure("\n".join(failures))
    return states, devices


def state_tables(cell, entry, kit, corner, raw_path, log_path):
    state_count = 2 ** len(entry.inputs)
    failures = [f"{cell.name}: ngspice reported '{line}'; log {log_path}" for line in log_failures(log_path)]
    if failures:
        raise StateFailure("\n".join(failures))
    references = reference_levels(corner)
    plots = operating_points(read_raw(raw_path), state_count, raw_path, references)
    points = {(gmin, state): Reading({reference: plots[gmin, state, reference] for reference in references}, cell, kit,
                                       corner)
              for gmin in GMIN_STEPS for state in range(state_count)}
    stage_outputs = channel_groups(cell, kit)
    unknowns = solve_unknowns(cell, kit, corner)
    rows, devices = [], []
    for state in range(state_count):
        terms = {gmin: state_terms(points[gmin, state], cell, kit, corner, stage_outputs) for gmin in GMIN_STEPS}
        bits = state_bits(entry.inputs, state)
        problems = state_checks(entry, corner, state, terms)
        for gmin in GMIN_STEPS:
            gates = {device.name: (device.polarity, terms[gmin]["probes"][device.name, "g"],
                                   model_gate_current(points[gmin, state], device, kit)) for device in cell.transistors}
            floors = {device.name: gate_floor(terms[gmin]["probes"], cell, device, unknowns)
                      for device in cell.transistors}
            problems += gate_model_problems(gates, gmin, floors)
        for problem in problems:
            failures.append(f"{cell.name}: state {bits}: {problem}; log {log_path}")
        primary = terms[GMIN_STEPS[0]]
        first, second = (terms[gmin]["p_total"] for gmin in GMIN_STEPS)
        gate_first, gate_second = (terms[gmin]["i_gate"] for gmin in GMIN_STEPS)
        kcl_residual, device_residual = largest_residuals(primary)
        rows.append({
            "cell": cell.name,
            "state": bits,
            "when": when_string(entry.inputs, state),
            "output": int(output_level(entry, state)),
            "v_output": primary["voltages"][entry.output],
            "i_gate": primary["i_gate"],
            "i_sub": primary["i_sub"],
            "i_gidl": primary["i_gidl"],
            "i_impact": primary["i_impact"],
            "i_junction": primary["i_junction"],
            "i_supply": primary["i_supply"],
            "i_delivered": primary["i_delivered"],
            "p_total": first,
            "split_residual": primary["split_residual"],
            "kcl_residual": kcl_residual,
            "kcl_specification_ok": all(within(r, ref, SPECIFICATION_FLOOR) for r, ref in primary["kcl"].values()),
            "kcl_own_ok": all(within(r, ref, OWN_FLOOR) for r, ref in primary["kcl"].values()),
            "device_residual": device_residual,
            "gmin_change": relative_change(first, second),
            "resolution": max(abs(first - second), RESOLUTION_FLOOR * abs(first)),
            "gate_resolution": max(abs(gate_first - gate_second), RESOLUTION_FLOOR * abs(gate_first)),
        })
        voltages = primary["voltages"]
        point = points[GMIN_STEPS[0], state]
        for device in cell.transistors:
            model = kit.devices[device.model]
            probes = {terminal: primary["probes"][device.name, terminal] for terminal in "dgsb"}
            devices.append({
                "cell": cell.name,
                "state": bits,
                "device": device.name,
                "polarity": device.polarity,
                "on": device_is_on(device, voltages, corner),
                "v_gs": voltages[device.gate] - voltages[device.source],
                "v_ds": voltages[device.drain] - voltages[device.source],
                "i_d": probes["d"],
                "i_g": probes["g"],
                "i_s": probes["s"],
                "i_b": probes["b"],
                "i_gidl": primary["bulk"][device.name][0],
                "i_impact": primary["bulk"][device.name][1],
                "i_junction": primary["bulk"][device.name][2],
                "i_gidl_model": model_terms(point, device, kit, model.gidl_terms[:1]),
                "i_gisl_model": model_terms(point, device, kit, model.gidl_terms[1:]),
                "i_impact_model": model_terms(point, device, kit, model.impact_terms),
                "i_junction_model": model_terms(point, device, kit, model.junction_terms),
                "i_g_model": model_gate_current(point, device, kit),
                "i_g_drain_model": gate_current_out_of(point, device, kit, "d", voltages),
                "i_g_source_model": gate_current_out_of(point, device, kit, "s", voltages),
            })
    return pd.DataFrame(rows), pd.DataFrame(devices), failures
