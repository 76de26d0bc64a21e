import bisect
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import function_level, side_states
from ..decks import DECK_FOLDER, GMIN_STEPS, RAW_NAME, fill, instance_line, source_name, subcircuit_lines
from ..jobs import Job, run_jobs

# the kit's seven input slews in ns
KIT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
FIRST_LOAD = 0.0005
LOAD_POINTS = 7
SLEW_LIMIT = 1.5
LOAD_STEP = 0.0001
SWING = 0.6
RELATIVE_MISS = 0.05
ABSOLUTE_MISS = 0.002
ADDED_LIMIT = 4
# Where the check points lie, as shares of an interval. On a grid line the table is straight between two grid
# points, so a bend along that axis shows there whole, where inside the cell a bend of opposite sign along the other
# axis can cancel it. Where the delay bends sharply across a wide interval, the error peaks near a third of it.
LINE_SHARES = (0.3, 0.7)
LAST_SHARES = (0.3, 0.5, 0.7)
# Inside a cell, bends of both axes of the same sign add. Each point at 0.3 and 0.7 of both intervals is estimated
# from the errors of the four grid lines around it and simulated where the estimate passes this share of the bound.
INSIDE_SHARES = ((0.3, 0.3), (0.3, 0.7), (0.7, 0.3), (0.7, 0.7))
ESTIMATE_SHARE = 0.8
TIME_STEP = 1e-12
# the maximum step of a point in ps is 0.07 times its expected output edge, held between 1 and 5 ps
STEP_FLOOR = 1.0
STEP_CEILING = 5.0
STEP_SHARE = 0.07
# The expected output edge is the larger of the load times the cell's slowest growth of its faster output edge,
# and a fiftieth of the input slew. Over the tables of both kits no output slew under a step of 5 ps fell below
# 0.59 times this, so the step stays under an eighth of the edge that it resolves.
INPUT_SHARE = 0.02
RETRY_SHARE = 0.99
FIRST_EDGE = 50e-12
SENTINEL = -1
LEVEL_BOUND = 0.01
# doublings of a point's settling time while its output misses the level bound at the end of a window
LENGTHEN_LIMIT = 3
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# the first two loads of the max_capacitance search, in pF
SEARCH_LOADS = (0.005, 0.02)
SEARCH_EXPANSIONS = 8
# The output of the weakest cell moves by about 50 ps per fF, so 0.2 ns per fF leaves it five time constants
# to settle. Later loads of the search and the grid take their margin from the measured slope.
SEARCH_SETTLE = (1.0, 200.0)
GRID_SETTLE = 0.4
SETTLE_SLEWS = 4.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT_LINE = re.compile(rf"^point\s+(\d+)((?:\s+\S+){{8}})\s*$", re.MULTILINE)


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def label(self):
        return "".join(str(int(level)) for _, level in self.side)

    @property
    def name(self):
        return self.pin + (f"_{self.label}" if self.label else "")

    def describe(self):
        side = " ".join(f"{pin}={int(level)}" for pin, level in self.side) or "no side inputs"
        return f"{self.cell} {self.pin} to {self.output} with {side}"


@dataclass(frozen=True)
class Measurement:
    cell_rise: float
    rise_transition: float
    cell_fall: float
    fall_transition: float
    rise_capacitance: float
    fall_capacitance: float

    def table(self, name):
        return getattr(self, name)


def cell_arcs(entry):
    arcs = []
    for pin in entry.inputs:
        for side in side_states(entry, pin):
            levels = dict(side, **{pin: False})
            low = function_level(entry, levels)
            high = function_level(entry, dict(levels, **{pin: True}))
            sense = "positive_unate" if high and not low else "negative_unate"
            arcs.append(Arc(entry.name, pin, entry.output, tuple(side.items()), sense))
    senses = {}
    for arc in arcs:
        senses.setdefault(arc.pin, set()).add(arc.sense)
    binate = [pin for pin, found in senses.items() if len(found) > 1]
    if binate:
        raise TimingError(f"{entry.name}: input {', '.join(binate)} is not unate, and such arcs are not characterised")
    return arcs


def grid_loads(max_capacitance):
    if max_capacitance <= FIRST_LOAD:
        raise TimingError(f"max_capacitance {max_capacitance * 1e3:g} fF is not above the first load of "
                          f"{FIRST_LOAD * 1e3:g} fF")
    ratio = max_capacitance / FIRST_LOAD
    return tuple(float(f"{FIRST_LOAD * ratio ** (index / (LOAD_POINTS - 1)):.6g}") for index in range(LOAD_POINTS))


def settle_times(loads, max_capacitance):
    # a 20% to 80% edge of 1.5 ns at max_capacitance is 1.39 time constants, so four such slews leave it within 1%
    return [GRID_SETTLE + SETTLE_SLEWS * SLEW_LIMIT * load / max_capacitance for load in loads]


def maximum_step(slew, load, edge_slope=None):
    if not slew > 0 or not load > 0:
        raise TimingError(f"no maximum step for slew {slew!r} ns and load {load!r} pF")
    if edge_slope is not None and not edge_slope > 0:
        raise TimingError(f"an output edge that grows by {edge_slope!r} ns per pF gives no maximum step")
    expected = max(INPUT_SHARE * slew, 0.0 if edge_slope is None else edge_slope * load)
    return float(f"{min(max(STEP_SHARE * expected * 1e3, STEP_FLOOR), STEP_CEILING):.6g}")


def arc_deck(cell, arc, kit, corner, points, settles, steps):
    if not points:
        raise TimingError(f"{arc.describe()}: a deck without points")
    if len(steps) != len(points) or len(settles) != len(points):
        raise TimingError(f"{arc.describe()}: {len(points)} points with {len(settles)} settling times and "
                          f"{len(steps)} steps")
    supplies = kit.supplies(corner)
    voltage = corner.voltage
    rails = {net: net for net in supplies}
    follows = arc.sense == "positive_unate"
    first, second = ("rise", "fall") if follows else ("fall", "rise")
    edges = {"rise": (0.2 * voltage, 0.8 * voltage), "fall": (0.8 * voltage, 0.2 * voltage)}
    source = source_name(arc.pin)
    inputs = [f"{source} {arc.pin} 0 pulse(0 {voltage:g} {FIRST_EDGE:g} 1p 1p 1n 1)"]
    inputs += [f"{source_name(pin)} {pin} 0 {voltage if level else 0:g}" for pin, level in arc.side]
    template = (DECK_FOLDER / "arc.sp").read_text()
    return fill(template, {
        "cell": cell.name,
        "pin": arc.pin,
        "output": arc.output,
        "side": " ".join(f"{pin}={int(level)}" for pin, level in arc.side) or "no side inputs",
        "kit": kit.name,
        "corner": corner.name,
        "models": kit.model_lines(corner),
        "temperature": f"{corner.temperature:g}",
        "gmin": f"{GMIN_STEPS[0]:g}",
        "subcircuit": "\n".join(subcircuit_lines(cell)),
        "supplies": "\n".join(f"{source_name(net)} {net} 0 {level:g}" for net, level in supplies.items()),
        "inputs": "\n".join(inputs),
        "cell_line": instance_line("cell", cell, dict(rails, **{port: port for port in cell.inputs + cell.outputs})),
        "slews": " ".join(f"{slew:g}" for slew, _ in points),
        "loads": " ".join(f"{load:g}" for _, load in points),
        "settles": " ".join(f"{settle:g}" for settle in settles),
        "steps": " ".join(f"{step:g}" for step in steps),
        "point_count": len(points),
        "swing": f"{SWING:g}",
        "start": f"{FIRST_EDGE:g}",
        "source": source,
        "voltage": f"{voltage:g}",
        "sentinel": SENTINEL,
        "time_step": f"{TIME_STEP:g}",
        "retry_share": f"{RETRY_SHARE:g}",
        "half": f"{voltage / 2:g}",
        "first_output": first,
        "second_output": second,
        "first_from": f"{edges[first][0]:g}",
        "first_to": f"{edges[first][1]:g}",
        "first_rail": f"{voltage if follows else 0:g}",
        "second_rail": f"{0 if follows else voltage:g}",
        "level_bound": f"{LEVEL_BOUND * voltage:g}",
        "lengthen_limit": LENGTHEN_LIMIT,
        "second_from": f"{edges[second][0]:g}",
        "second_to": f"{edges[second][1]:g}",
        "raw": RAW_NAME,
    })


def read_arc_log(log_path, arc, points, voltage):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise TimingError(f"{arc.describe()}: cannot read the log: {error}") from None
    found = {}
    for match in POINT_LINE.finditer(text):
        index = int(match.group(1))
        words = match.group(2).split()
        if index in found or index >= len(points):
            raise TimingError(f"{arc.describe()}: the log holds point {index} twice or past the deck's "
                              f"{len(points)}; log {log_path}")
        if not all(re.fullmatch(NUMBER, word) for word in words):
            raise TimingError(f"{arc.describe()}: point {index} has an unread value in '{match.group(0).strip()}'; "
                              f"log {log_path}")
        found[index] = [float(word) for word in words]
    missing = [index for index in range(len(points)) if index not in found]
    if missing:
        raise TimingError(f"{arc.describe()}: no measurement of point {missing[0]} (slew {points[missing[0]][0]:g} ns, "
                          f"load {points[missing[0]][1] * 1e3:g} fF); log {log_path}")
    follows = arc.sense == "positive_unate"
    names = ("delay", "transition", "charge", "level")
    result = {}
    for index, point in enumerate(points):
        values = found[index]
        where = f"{arc.describe()} at slew {point[0]:g} ns and load {point[1] * 1e3:g} fF"
        for edge, chunk in (("first", values[:4]), ("second", values[4:])):
            for name, value in zip(names, chunk):
                if value == SENTINEL:
                    raise TimingError(f"{where}: the {edge} edge's {name} was not measured (its sentinel survived); "
                                      f"log {log_path}")
        first_rail = voltage if follows else 0.0
        for edge, level, rail in (("first", values[3], first_rail), ("second", values[7], voltage - first_rail)):
            if abs(level - rail) > LEVEL_BOUND * voltage:
                raise TimingError(f"{where}: the output ends the {edge} edge at {level:.4g} V, not within 1% of "
                                  f"{rail:g} V; log {log_path}")
        rise_charge, fall_charge = -values[2], values[6]
        if rise_charge <= 0 or fall_charge <= 0:
            raise TimingError(f"{where}: the input took no charge ({rise_charge:.3g} C rising, {fall_charge:.3g} C "
                              f"falling); log {log_path}")
        first = (values[0] * 1e9, values[1] * 1e9)
        second = (values[4] * 1e9, values[5] * 1e9)
        rise, fall = (first, second) if follows else (second, first)
        result[point] = Measurement(rise[0], rise[1], fall[0], fall[1], rise_charge / voltage * 1e12,
                                    fall_charge / voltage * 1e12)
    return result


def bilinear(slews, loads, values, slew, load):
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise TimingError(f"slew {slew:g} and load {load:g} lie outside the table")
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] * (1 - down) + values[row][column + 1] * down
    high = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return low * (1 - across) + high * across


def misses_bound(table, simulated):
    return abs(table - simulated) > max(RELATIVE_MISS * abs(simulated), ABSOLUTE_MISS)


def between(first, second, share):
    return float(f"{first + (second - first) * share:.6g}")


def line_shares(grid, interval):
    return LAST_SHARES if interval == len(grid) - 2 else LINE_SHARES


def inside_points(slews, loads):
    return {(between(slews[row], slews[row + 1], across), between(loads[column], loads[column + 1], down)):
            (row, column, across, down)
            for row in range(len(slews) - 1) for column in range(len(loads) - 1) for across, down in INSIDE_SHARES}


def check_points(slews, loads):
    points = {(between(slews[row], slews[row + 1], 0.5), between(loads[column], loads[column + 1], 0.5))
              for row in range(len(slews) - 1) for column in range(len(loads) - 1)}
    for row in range(len(slews) - 1):
        points |= {(between(slews[row], slews[row + 1], share), load)
                   for share in line_shares(slews, row) for load in loads}
    for column in range(len(loads) - 1):
        points |= {(slew, between(loads[column], loads[column + 1], share))
                   for share in line_shares(loads, column) for slew in slews}
    return sorted(points)


@dataclass(frozen=True)
class Miss:
    arc: str
    table: str
    point: tuple
    table_value: float
    simulated: float

    @property
    def error(self):
        return abs(self.table_value - self.simulated)

    @property
    def relative(self):
        return self.error / abs(self.simulated) if self.simulated else math.inf

    @property
    def share(self):
        return self.error / max(RELATIVE_MISS * abs(self.simulated), ABSOLUTE_MISS)


def grid_table(values, slews, loads, table):
    return [[values[slew, load][table] for load in loads] for slew in slews]


def simulated_value(points, point, table):
    if point not in points:
        raise TimingError(f"no simulated value at {point[0]:g} ns and {point[1] * 1e3:g} fF")
    return points[point][table]


def estimated_points(values, slews, loads):
    # the sum of the line errors, each straight across the cell from the line on one side to the line on the other
    found = set()
    inside = inside_points(slews, loads)
    for arc, points in values.items():
        for table in TABLES:
            grid = grid_table(points, slews, loads, table)

            def error(slew, load):
                return bilinear(slews, loads, grid, slew, load) - simulated_value(points, (slew, load), table)

            for point, (row, column, across, down) in inside.items():
                slew, load = point
                estimate = ((1 - down) * error(slew, loads[column]) + down * error(slew, loads[column + 1])
                            + (1 - across) * error(slews[row], load) + across * error(slews[row + 1], load))
                value = bilinear(slews, loads, grid, *point)
                if abs(estimate) > ESTIMATE_SHARE * max(RELATIVE_MISS * abs(value - estimate), ABSOLUTE_MISS):
                    found.add(point)
    return found


def check_errors(values, slews, loads, checks):
    found = []
    for arc, points in values.items():
        for table in TABLES:
            grid = grid_table(points, slews, loads, table)
            for point in checks:
                found.append(Miss(arc, table, point, bilinear(slews, loads, grid, *point),
                                  simulated_value(points, point, table)))
    return found


def worst_errors(errors):
    worst = {}
    for error in errors:
        key = (error.arc, error.table)
        if key not in worst or (error.share, error.point) > (worst[key].share, worst[key].point):
            worst[key] = error
    return worst


def refinement(slews, loads, limit=ADDED_LIMIT):
    slews, loads = list(slews), list(loads)
    values = {}
    added = {"slew": 0, "load": 0}
    before = None

    def known():
        return set().union(*(set(points) for points in values.values())) if values else set()

    while True:
        wanted = [(slew, load) for slew in slews for load in loads] + check_points(slews, loads)
        needed = [point for point in wanted if point not in known()]
        if needed:
            found = yield needed
            for arc, points in found.items():
                values.setdefault(arc, {}).update(points)
        estimated = sorted(estimated_points(values, slews, loads) - known())
        if estimated:
            found = yield estimated
            for arc, points in found.items():
                values.setdefault(arc, {}).update(points)
        simulated = known()
        checks = check_points(slews, loads) + sorted(point for point in inside_points(slews, loads)
                                                     if point in simulated)
        errors = check_errors(values, slews, loads, checks)
        if before is None:
            before = errors
        misses = sorted((error for error in errors if misses_bound(error.table_value, error.simulated)),
                        key=lambda error: (-error.share, error.arc, error.table, error.point))
        if not misses:
            break
        inserted = False
        for axis, grid in (("slew", slews), ("load", loads)):
            if added[axis] >= limit:
                continue
            coordinate = next((miss.point[0 if axis == "slew" else 1] for miss in misses
                               if miss.point[0 if axis == "slew" else 1] not in grid), None)
            if coordinate is not None:
                bisect.insort(grid, coordinate)
                added[axis] += 1
                inserted = True
        if not inserted:
            break
    return {"slews": slews, "loads": loads, "values": values, "before": before, "after": errors,
            "added": added, "misses": misses}


def capacitance_search(limit=SLEW_LIMIT, step=LOAD_STEP, first=SEARCH_LOADS, expansions=SEARCH_EXPANSIONS):
    # the output slew grows about linearly with the load, so two loads give a first guess and a bracket
    found = yield [(load, SEARCH_SETTLE[0] + SEARCH_SETTLE[1] * load) for load in first]
    slope = (found[first[1]] - found[first[0]]) / (first[1] - first[0])
    if not slope > 0:
        raise TimingError(f"the output slew does not grow from {first[0] * 1e3:g} to {first[1] * 1e3:g} fF")
    guess = max(first[1] + (limit - found[first[1]]) / slope, 2 * step)

    def ask(loads):
        return [(load, SEARCH_SETTLE[0] + SETTLE_SLEWS * slope * load) for load in loads]

    low, high = guess * 0.8, guess * 1.25
    for _ in range(expansions):
        found = yield ask([low, high])
        if found[low] > limit:
            low, high = low * 0.64, low
        elif found[high] <= limit:
            low, high = high, high * 1.5625
        else:
            break
    else:
        raise TimingError(f"no bracket of the {limit:g} ns output slew after {expansions} widenings, "
                          f"last {low * 1e3:g} to {high * 1e3:g} fF")
    low = math.floor(round(low / step, 6))
    high = math.ceil(round(high / step, 6))
    if low < 1:
        raise TimingError(f"the output slew reaches {limit:g} ns below {step * 1e3:g} fF")
    while high - low > 1:
        probes = sorted({low + (high - low) * part // 4 for part in (1, 2, 3)} - {low, high})
        loads = [round(probe * step, 10) for probe in probes]
        found = yield ask(loads)
        passing = [probe for probe, load in zip(probes, loads) if found[load] <= limit]
        failing = [probe for probe, load in zip(probes, loads) if found[load] > limit]
        if passing and failing and max(passing) > min(failing):
            raise TimingError(f"the output slew does not grow with the load between {low * step * 1e3:g} and "
                              f"{high * step * 1e3:g} fF")
        low = max(passing, default=low)
        high = min(failing, default=high)
    return round(low * step, 10)


def run_generators(generators, measure):
    # each generator asks for points; every request of a round runs in one pool
    results, requests = {}, {}
    for key, generator in generators.items():
        try:
            requests[key] = next(generator)
        except StopIteration as stop:
            results[key] = stop.value
    round_number = 0
    while requests:
        answers = measure(requests, round_number)
        round_number += 1
        for key in list(requests):
            try:
                requests[key] = generators[key].send(answers[key])
            except StopIteration as stop:
                results[key] = stop.value
                del requests[key]
    return results


def slowest(sides):
    labels = list(sides)
    rows = len(sides[labels[0]])
    values, winners = [], []
    for row in range(rows):
        row_values, row_winners = [], []
        for column in range(len(sides[labels[0]][row])):
            label = max(labels, key=lambda label: (sides[label][row][column], label))
            row_values.append(sides[label][row][column])
            row_winners.append(label)
        values.append(row_values)
        winners.append(row_winners)
    return values, winners


class CellTiming:
    def __init__(self, kit, corner, entry, netlist, folder):
        self.kit, self.corner, self.entry, self.netlist = kit, corner, entry, netlist
        self.folder = Path(folder)
        self.arcs = cell_arcs(entry)
        self.max_capacitance = None
        self.edge_slope = None
        self.measurements = {arc: {} for arc in self.arcs}

    def jobs(self, points, round_number, settles, steps=None):
        if steps is None:
            steps = [maximum_step(slew, load, self.edge_slope) for slew, load in points]
        jobs = []
        for arc in self.arcs:
            name = f"{self.entry.name}_{arc.name}_{round_number}"
            deck = arc_deck(self.netlist, arc, self.kit, self.corner, points, settles, steps)
            jobs.append((arc, points, Job(name, self.folder / name, deck, self.kit)))
        return jobs

    def read(self, jobs):
        found = {}
        for arc, points, job in jobs:
            measured = read_arc_log(job.log, arc, points, self.corner.voltage)
            self.measurements[arc].update(measured)
            found[arc] = measured
        return found

    def worst_slews(self, found):
        loads = {load for measured in found.values() for _, load in measured}
        return {load: max(max(measured[SLEW_LIMIT, load].rise_transition, measured[SLEW_LIMIT, load].fall_transition)
                          for measured in found.values()) for load in loads}

    def fastest_growth(self, found, loads):
        # the slower output edge sets max_capacitance, while the faster one sets the step
        low, high = loads
        growth = [(measured[SLEW_LIMIT, high].table(table) - measured[SLEW_LIMIT, low].table(table)) / (high - low)
                  for measured in found.values() for table in ("rise_transition", "fall_transition")]
        slope = min(growth)
        if not slope > 0:
            raise TimingError(f"{self.entry.name}: an output slew does not grow from {low * 1e3:g} to "
                              f"{high * 1e3:g} fF, so no maximum step follows from it")
        return slope

    def slowest_points(self, found):
        by_pin = {}
        for arc, measured in found.items():
            by_pin.setdefault(arc.pin, {})[arc.label] = measured
        result = {}
        for pin, sides in by_pin.items():
            points = set.intersection(*(set(measured) for measured in sides.values()))
            result[pin] = {point: {table: max(measured[point].table(table) for measured in sides.values())
                                   for table in TABLES} for point in points}
        return result


def characterise_timing(kit, corner, entries, netlists, folder, workers=None):
    cells = {name: CellTiming(kit, corner, entries[name], netlists[name], Path(folder) / name) for name in netlists}

    def search_measure(requests, round_number):
        batches = {name: cells[name].jobs([(SLEW_LIMIT, load) for load, _ in asked], f"search{round_number}",
                                          [settle for _, settle in asked]) for name, asked in requests.items()}
        run_jobs([job for jobs in batches.values() for *_, job in jobs], workers)
        answers = {}
        for name, jobs in batches.items():
            found = cells[name].read(jobs)
            if round_number == 0:
                cells[name].edge_slope = cells[name].fastest_growth(found, SEARCH_LOADS)
            answers[name] = cells[name].worst_slews(found)
        return answers

    capacitances = run_generators({name: capacitance_search() for name in cells}, search_measure)
    grids = {}
    for name, cell in cells.items():
        cell.max_capacitance = capacitances[name]
        grids[name] = (list(KIT_SLEWS), list(grid_loads(cell.max_capacitance)))
        print(f"{name}: max_capacitance {cell.max_capacitance * 1e3:.1f} fF, faster output edge "
              f"{cell.edge_slope:.4g} ps per fF", flush=True)

    def grid_measure(requests, round_number):
        batches = {name: cells[name].jobs(points, f"grid{round_number}",
                                          settle_times([load for _, load in points], cells[name].max_capacitance))
                   for name, points in requests.items()}
        run_jobs([job for jobs in batches.values() for *_, job in jobs], workers)
        return {name: cells[name].slowest_points(cells[name].read(jobs)) for name, jobs in batches.items()}

    refined = run_generators({name: refinement(*grids[name]) for name in cells}, grid_measure)
    return {name: cell_record(cells[name], refined[name]) for name in cells}


def cell_record(cell, refined):
    slews, loads = refined["slews"], refined["loads"]
    record = {"cell": cell.entry.name, "max_capacitance": cell.max_capacitance, "edge_slope": cell.edge_slope,
              "slews": slews, "loads": loads,
              "added": refined["added"], "pins": {}}
    left = {miss.arc for miss in refined["misses"]}
    before, after = worst_errors(refined["before"]), worst_errors(refined["after"])
    first = (slews[0], loads[0])
    for pin in cell.entry.inputs:
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        sides = {arc.label: cell.measurements[arc] for arc in arcs}
        tables = {}
        for table in TABLES:
            tables[table] = {label: [[measured[slew, load].table(table) for load in loads] for slew in slews]
                             for label, measured in sides.items()}
        capacitance = {edge: max(measured[first].table(f"{edge}_capacitance") for measured in sides.values())
                       for edge in ("rise", "fall")}
        worst = [miss for miss in refined["misses"] if miss.arc == pin]
        record["pins"][pin] = {
            "sense": arcs[0].sense,
            "sides": [arc.label for arc in arcs],
            "side_pins": [side_pin for side_pin, _ in arcs[0].side],
            "tables": tables,
            "rise_capacitance": capacitance["rise"],
            "fall_capacitance": capacitance["fall"],
            "left_out": pin in left,
            "worst_miss": None if not worst else error_record(max(worst, key=lambda miss: (miss.share, miss.point))),
            "before": {table: error_record(before[pin, table]) for table in TABLES},
            "after": {table: error_record(after[pin, table]) for table in TABLES},
        }
    return record


def error_record(miss):
    return {"table": miss.table, "slew": miss.point[0], "load": miss.point[1], "table_value": miss.table_value,
            "simulated": miss.simulated, "error": miss.error, "relative": miss.relative, "share": miss.share}


def write_records(records, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in records.items():
        (folder / f"{name}.timing.json").write_text(json.dumps(record, indent=1) + "\n")


def read_record(folder, name):
    path = Path(folder) / f"{name}.timing.json"
    if not path.is_file():
        raise TimingError(f"no timing record of {name}: {path} (run fixedleak study)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TimingError(f"{path}: {error}") from None
