import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells import CellEntry, function_level, side_states
from ..decks import DECK_FOLDER, RAW_NAME, fill, instance_line, source_name, subcircuit_lines
from ..jobs import Job, run_jobs, usable_cores
from ..leakage.devices import kit_devices
from ..leakage.diffusion import apply_rule
from ..netlist import CellNetlist, Transistor
from ..rawfile import read_raw
from ..study import load_cells, run_folder

REFERENCE_CELL = "fl_inv"
FAN_OUT = 4
TOLERANCE = 0.02
# the input takes this long over its whole swing
RAMP = 100e-12
FIRST_EDGE = 100e-12
SECOND_EDGE = 1.1e-9
STOP_TIME = 2.1e-9
TIME_STEP = 0.1e-12
MAXIMUM_STEP = 1e-12
SENTINEL = -1
# a searched width lies on the kit's width grid, from BRACKET[0] to BRACKET[1] times the reference width of its type
BRACKET = (1.0, 5.0)
STEP_LIMIT = 14
# the series devices of each sized cell are searched, and the parallel ones keep the reference inverter's width
SIZED_CELLS = {"fl_nand3_sized": "nmos", "fl_nor3_sized": "pmos"}
REFERENCE_WIDTHS = ("fl_inv", "fl_buf")
REPORTED_CELLS = ("fl_inv", "fl_nand3", "fl_nand3_sized", "fl_nor3", "fl_nor3_sized")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Delays:
    rise: float
    fall: float

    @property
    def mismatch(self):
        return abs(self.rise - self.fall) / ((self.rise + self.fall) / 2)


@dataclass(frozen=True)
class SearchResult:
    cell: str
    polarity: str
    width: float
    other_width: float
    delays: Delays
    steps: tuple

    @property
    def widths(self):
        return {self.polarity: self.width, other_type(self.polarity): self.other_width}


def other_type(polarity):
    return "nmos" if polarity == "pmos" else "pmos"


def agrees(delays, tolerance=TOLERANCE):
    return delays.mismatch <= tolerance


def grid_units(width, grid):
    return int(round(width / grid))


def width_text(width, grid):
    return f"{width:.{len(f'{grid:g}'.partition('.')[2])}f}"


def describe(width, delays):
    return f"rise {delays.rise * 1e12:.3f} ps and fall {delays.fall * 1e12:.3f} ps at {width:g} µm"


def search(measure, low, high, tolerance=TOLERANCE, step_limit=STEP_LIMIT, what="the width", *, grid):
    steps = {}

    def probe(units):
        if units not in steps:
            if len(steps) == step_limit:
                raise SizingError(f"{what}: the search used its {step_limit} simulations without closing the bracket")
            steps[units] = measure(round(units * grid, 6))
        difference = steps[units].rise - steps[units].fall
        return (difference > 0) - (difference < 0)

    lower, upper = grid_units(low, grid), grid_units(high, grid)
    if lower >= upper:
        raise SizingError(f"{what}: the bracket {low:g} to {high:g} µm is empty on the {grid:g} µm grid")
    at_lower, at_upper = probe(lower), probe(upper)
    if at_lower * at_upper >= 0:
        raise SizingError(
            f"{what}: the bracket {low:g} to {high:g} µm holds no crossing of the rise and fall delays, with "
            f"{describe(lower * grid, steps[lower])} and {describe(upper * grid, steps[upper])}")
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if probe(middle) == at_lower:
            lower = middle
        else:
            upper = middle
    best = min((lower, upper), key=lambda units: (steps[units].mismatch, units))
    trail = tuple((round(units * grid, 6), steps[units]) for units in steps)
    if not agrees(steps[best], tolerance):
        raise SizingError(
            f"{what}: no width on the {grid:g} µm grid brings rise and fall within {tolerance:.0%} of their "
            f"mean; the two widths beside the crossing give {describe(lower * grid, steps[lower])} "
            f"({steps[lower].mismatch:.2%}) and {describe(upper * grid, steps[upper])} "
            f"({steps[upper].mismatch:.2%})")
    return round(best * grid, 6), steps[best], trail


def reference_inverter(kit, width_n, width_p):
    names = kit_devices(kit)
    nmos, pmos = names["nmos"], names["pmos"]
    length = kit.minimum_length
    devices = apply_rule((
        Transistor("XMP", "pmos", pmos, "Y", "A", kit.power_rail, kit.pmos_bulk, width_p, length, 0),
        Transistor("XMN", "nmos", nmos, "Y", "A", kit.ground_rail, kit.nmos_bulk, width_n, length, 0),
    ), kit)
    ports = ("A",) + tuple(kit.port_supplies) + ("Y",)
    return CellNetlist(REFERENCE_CELL, Path(f"{REFERENCE_CELL}.spice"), ports, ("A",), ("Y",), devices)


def delay_deck(kit, corner, cell, entry, pin, side, reference):
    supplies = kit.supplies(corner)
    rails = {net: net for net in supplies}
    levels = dict(side, **{pin: False})
    low, high = function_level(entry, levels), function_level(entry, dict(levels, **{pin: True}))
    if low == high:
        raise SizingError(f"{cell.name}: input {pin} does not move the output with the others at "
                          + " ".join(f"{name}={int(level)}" for name, level in side.items()))
    follows = high and not low
    voltage = corner.voltage
    ramp = (f"pwl(0 0 {FIRST_EDGE:g} 0 {FIRST_EDGE + RAMP:g} {voltage:g} "
            f"{SECOND_EDGE:g} {voltage:g} {SECOND_EDGE + RAMP:g} 0)")
    inputs = [f"{source_name(pin)} {pin} 0 {ramp}"]
    inputs += [f"{source_name(name)} {name} 0 {voltage if level else 0:g}" for name, level in side.items()]
    output = cell.outputs[0]
    load = []
    for index in range(1, FAN_OUT + 1):
        connections = dict(rails, A=output, Y=f"load{index}")
        load.append(instance_line(f"load{index}", reference, connections))
    subcircuits = subcircuit_lines(reference) + ([""] + subcircuit_lines(cell) if cell.name != reference.name else [])
    template = (DECK_FOLDER / "delay.sp").read_text()
    return fill(template, {
        "cell": cell.name,
        "input": pin,
        "output": output,
        "fan_out": FAN_OUT,
        "kit": kit.name,
        "corner": corner.name,
        "models": kit.model_lines(corner),
        "temperature": f"{corner.temperature:g}",
        "subcircuits": "\n".join(subcircuits),
        "supplies": "\n".join(f"{source_name(net)} {net} 0 {level:g}" for net, level in supplies.items()),
        "inputs": "\n".join(inputs),
        "cell_line": instance_line("cell", cell, dict(rails, **{port: port for port in cell.inputs + cell.outputs})),
        "load_lines": "\n".join(load),
        "sentinel": SENTINEL,
        "time_step": f"{TIME_STEP:g}",
        "stop_time": f"{STOP_TIME:g}",
        "maximum_step": f"{MAXIMUM_STEP:g}",
        "half": f"{voltage / 2:g}",
        "rise_trigger": "rise" if follows else "fall",
        "fall_trigger": "fall" if follows else "rise",
        "raw": RAW_NAME,
    })


DELAY_LINE = re.compile(r"^delays\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def read_delays(log_path, name):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise SizingError(f"{name}: cannot read the log: {error}") from None
    found = DELAY_LINE.findall(text)
    if len(found) != 1:
        raise SizingError(f"{name}: the log holds {len(found)} delay lines, not one; log {log_path}")
    try:
        rise, fall = (float(value) for value in found[0])
    except ValueError:
        raise SizingError(f"{name}: cannot read the delay line 'delays {' '.join(found[0])}'; log {log_path}") from None
    for label, value in (("rise", rise), ("fall", fall)):
        if value == SENTINEL:
            raise SizingError(f"{name}: the output {label} was not measured (its sentinel survived); log {log_path}")
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: output {label} delay {value:g} s is not a positive time; log {log_path}")
    return Delays(rise, fall)


def crossing(times, values, level, rising, after):
    for index in range(len(times) - 1):
        if times[index + 1] <= after:
            continue
        first, second = values[index], values[index + 1]
        if (first < level <= second) if rising else (first > level >= second):
            share = (level - first) / (second - first)
            moment = times[index] + share * (times[index + 1] - times[index])
            if moment >= after:
                return moment
    raise SizingError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")


def waveform_delays(raw_path, pin, output, voltage, follows=False):
    plot = read_raw(raw_path)[-1]
    times = plot.vector("time").real
    source, target = plot.vector(f"v({pin})").real, plot.vector(f"v({output})").real
    half = voltage / 2
    first = crossing(times, source, half, True, 0.0)
    second = crossing(times, source, half, False, first)
    rise_at = crossing(times, target, half, True, first if follows else second)
    fall_at = crossing(times, target, half, False, second if follows else first)
    return Delays(rise_at - (first if follows else second), fall_at - (second if follows else first))


def search_prefix(width, grid):
    return f"search_{width_text(width, grid)}"


def inverter_measure(kit, corner, folder):
    def measure(width_p):
        inverter = reference_inverter(kit, kit.minimum_width, width_p)
        jobs = delay_jobs(kit, corner, inverter_function(), inverter, inverter, folder,
                          search_prefix(width_p, kit.width_grid))
        delays = measured(jobs)[0][3]
        print(f"search {REFERENCE_CELL}: PMOS {width_text(width_p, kit.width_grid)} µm, "
              f"rise {delays.rise * 1e12:.2f} ps, fall {delays.fall * 1e12:.2f} ps", flush=True)
        return delays

    return measure


def size_reference(kit, corner, folder, tolerance=TOLERANCE):
    width_n = kit.minimum_width
    width_p, delays, steps = search(inverter_measure(kit, corner, folder), BRACKET[0] * width_n,
                                    BRACKET[1] * width_n, tolerance, what=f"{REFERENCE_CELL} PMOS",
                                    grid=kit.width_grid)
    return SearchResult(REFERENCE_CELL, "pmos", width_p, width_n, delays, steps)


def inverter_function():
    return CellEntry(REFERENCE_CELL, ("A",), "Y", "!A", "inv", (), None)


def resized(cell, widths, kit):
    devices = tuple(replace(device, width=widths[device.polarity]) for device in cell.transistors)
    return replace(cell, transistors=apply_rule(devices, kit))


def delay_jobs(kit, corner, entry, cell, reference, folder, prefix="delay"):
    jobs = []
    for pin in entry.inputs:
        for side in side_states(entry, pin):
            label = "".join(str(int(level)) for level in side.values())
            name = f"{prefix}_{cell.name}_{pin}" + (f"_{label}" if label else "")
            deck = delay_deck(kit, corner, cell, entry, pin, side, reference)
            jobs.append((cell.name, pin, side, Job(name, Path(folder) / name, deck, kit)))
    return jobs


def measured(jobs, workers=None):
    run_jobs([job for *_, job in jobs], workers)
    return [(name, pin, side, read_delays(job.log, job.name)) for name, pin, side, job in jobs]


def worst_delays(delays):
    worst = {}
    for name, _, _, found in delays:
        if name in worst:
            found = Delays(max(worst[name].rise, found.rise), max(worst[name].fall, found.fall))
        worst[name] = found
    return worst


def reference_widths(reference):
    return {device.polarity: device.width for device in reference.transistors}


def cell_measure(kit, corner, entry, cell, reference, folder, workers=None):
    polarity = SIZED_CELLS[cell.name]
    fixed = reference_widths(reference)[other_type(polarity)]

    def measure(width):
        trial = resized(cell, {polarity: width, other_type(polarity): fixed}, kit)
        jobs = delay_jobs(kit, corner, entry, trial, reference, folder, search_prefix(width, kit.width_grid))
        worst = worst_delays(measured(jobs, workers))[cell.name]
        print(f"search {cell.name}: {polarity.upper()} {width_text(width, kit.width_grid)} µm, "
              f"worst rise {worst.rise * 1e12:.2f} ps, worst fall {worst.fall * 1e12:.2f} ps", flush=True)
        return worst

    return measure


def size_cell(kit, corner, entry, cell, reference, folder, workers=None, tolerance=TOLERANCE):
    polarity = SIZED_CELLS[cell.name]
    widths = reference_widths(reference)
    low, high = (factor * widths[polarity] for factor in BRACKET)
    width, delays, steps = search(cell_measure(kit, corner, entry, cell, reference, folder, workers), low, high,
                                  tolerance, what=f"{cell.name} {polarity.upper()}", grid=kit.width_grid)
    return SearchResult(cell.name, polarity, width, widths[other_type(polarity)], delays, steps)


def searched_widths(results):
    inverter = results[REFERENCE_CELL].widths
    widths = {name: inverter for name in REFERENCE_WIDTHS}
    widths.update({name: results[name].widths for name in SIZED_CELLS if name in results})
    return widths


def netlist_problems(kit, netlists, widths):
    problems = []
    for name, netlist in netlists.items():
        expected = widths.get(name, {"nmos": kit.minimum_width, "pmos": kit.minimum_width})
        for device in netlist.transistors:
            want = expected[device.polarity]
            if abs(device.width - want) > 1e-9 or abs(device.length - kit.minimum_length) > 1e-9:
                problems.append(f"{name}: {device.name} is W {device.width:g} L {device.length:g} µm, "
                                f"the sizing gives W {want:g} L {kit.minimum_length:g}")
    return problems


def reported_delays(kit, corner, entries, netlists, folder, results, workers):
    # a searched cell's decks at its found width are the search's own, and are kept from it
    jobs = [job for name in REPORTED_CELLS
            for job in delay_jobs(kit, corner, entries[name], netlists[name], netlists[REFERENCE_CELL], folder,
                                  search_prefix(results[name].width, kit.width_grid) if name in results else "delay")]
    return measured(jobs, workers)


def corner_delays(kit, corner, workers=None):
    # a cell has one netlist, so at every corner but the first the widths are those found there and are only measured
    entries, netlists = load_cells(kit)
    return {}, netlists, reported_delays(kit, corner, entries, netlists, run_folder(kit, corner, "sizing"), {},
                                         workers or usable_cores())


def size_cells(kit, corner, workers=None):
    if not kit.is_first(corner):
        return corner_delays(kit, corner, workers)
    folder = run_folder(kit, corner, "sizing")
    workers = workers or usable_cores()
    results = {REFERENCE_CELL: size_reference(kit, corner, folder)}
    entries, netlists = load_cells(kit)
    inverter = results[REFERENCE_CELL]
    reference = reference_inverter(kit, inverter.other_width, inverter.width)
    # the two searches run side by side and share the cores
    share = max(1, workers // len(SIZED_CELLS))
    with ThreadPoolExecutor(max_workers=len(SIZED_CELLS)) as pool:
        futures = {name: pool.submit(size_cell, kit, corner, entries[name], netlists[name], reference, folder, share)
                   for name in SIZED_CELLS}
        results.update({name: future.result() for name, future in futures.items()})
    problems = netlist_problems(kit, netlists, searched_widths(results))
    if problems:
        raise SizingError("the committed netlists do not hold the searched widths: " + "; ".join(problems))
    return results, netlists, reported_delays(kit, corner, entries, netlists, folder, results, workers)
