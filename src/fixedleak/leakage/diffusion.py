from collections import defaultdict
from dataclasses import replace

from .structure import groups_of

RELATIVE_BOUND = 1e-6


class DiffusionError(Exception):
    pass


def end_diffusion(width, extension):
    return width * extension, 2 * (width + extension)


def shared_diffusion(width, extension):
    # each device takes its half of the strip between the two gates, and half of the strip's whole perimeter
    return width * extension, width + 2 * extension


def components(devices):
    groups = groups_of({net for device in devices for net in (device.drain, device.source)}, devices)
    found = defaultdict(list)
    for device in devices:
        found[groups[device.drain]].append(device)
    return list(found.values())


def first_appearance(devices):
    order = {}
    for device in devices:
        for net in (device.drain, device.source):
            order.setdefault(net, len(order))
    return order


def trails(devices, rails):
    # Hierholzer's walk over the diffusion graph, with nets as vertices and devices as edges. Odd vertices are
    # paired by added links, and the walk is cut at each link, so every trail is a row of abutted devices.
    order = first_appearance(devices)
    degree = defaultdict(int)
    for device in devices:
        if device.drain == device.source:
            raise DiffusionError(f"device {device.name} has its drain and source on one net, {device.drain}")
        degree[device.drain] += 1
        degree[device.source] += 1
    odd = sorted((net for net in degree if degree[net] % 2), key=order.get)
    edges = [(device.drain, device.source, device) for device in devices]
    edges += [(odd[index], odd[index + 1], None) for index in range(0, len(odd), 2)]
    incident = defaultdict(list)
    for number, (first, second, _) in enumerate(edges):
        incident[first].append(number)
        incident[second].append(number)
    if odd:
        start = odd[0]
    else:
        start = min(degree, key=lambda net: (net not in rails, order[net]))
    used = set()
    stack, walk = [(start, None)], []
    while stack:
        net, arrived_by = stack[-1]
        free = [number for number in incident[net] if number not in used]
        if free:
            number = free[0]
            used.add(number)
            first, second, _ = edges[number]
            stack.append((second if first == net else first, number))
        else:
            walk.append(stack.pop())
    walk.reverse()
    steps = walk[1:]
    links = [index for index, (_, number) in enumerate(steps) if edges[number][2] is None]
    # start after a link, so that the closed walk is cut into as few trails as there are links
    if links:
        steps = steps[links[0] + 1:] + steps[:links[0] + 1]
    found, current = [], [steps[-1][0]]
    for net, number in steps:
        device = edges[number][2]
        if device is None:
            found.append(current)
            current = [net]
        else:
            current += [device, net]
    found.append(current)
    return [trail for trail in found if len(trail) > 1]


def rule_geometry(devices, kit):
    geometry = {}
    rails = set(kit.power) | set(kit.ground)
    for polarity in ("nmos", "pmos"):
        typed = [device for device in devices if device.polarity == polarity]
        for component in components(typed):
            for trail in trails(component, rails):
                count = len(trail) // 2
                for index in range(count):
                    before, device, after = trail[2 * index: 2 * index + 3]
                    sides = {}
                    for net, shared in ((before, index > 0), (after, index < count - 1)):
                        if shared and kit.shared_diffusion is not None:
                            sides[net] = shared_diffusion(device.width, kit.shared_diffusion)
                        else:
                            sides[net] = end_diffusion(device.width, kit.end_diffusion)
                    drain, source = sides[device.drain], sides[device.source]
                    geometry[device.name] = (drain[0], source[0], drain[1], source[1])
    return geometry


def apply_rule(devices, kit):
    geometry = rule_geometry(devices, kit)
    return tuple(replace(device.with_geometry(geometry[device.name]), unit=kit.netlist_micrometres) for device in devices)


def geometry_problems(cell, kit):
    expected = rule_geometry(cell.transistors, kit)
    problems = []
    for device in cell.transistors:
        want = expected[device.name]
        if any(abs(have - value) > RELATIVE_BOUND * value for have, value in zip(device.geometry, want)):
            problems.append(f"{cell.path}:{device.line}: {device.name} has ad={device.drain_area:g} "
                            f"as={device.source_area:g} pd={device.drain_perimeter:g} ps={device.source_perimeter:g}, "
                            f"the diffusion rule gives ad={want[0]:g} as={want[1]:g} pd={want[2]:g} ps={want[3]:g}")
    return problems
