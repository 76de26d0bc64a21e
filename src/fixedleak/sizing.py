import math
import re
from dataclasses import dataclass
from pathlib import Path

from .cells import CellEntry, function_level, state_levels
from .decks import DECK_FOLDER, RAW_NAME, fill, source_name
from .devices import kit_devices
from .jobs import Job, run_job, run_jobs
from .netlist import CellNetlist, Transistor
from .rawfile import read_raw
from .study import load_cells, run_folder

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
# the PMOS width is searched on this grid, in µm, from BRACKET[0] to BRACKET[1] times the NMOS width
WIDTH_GRID = 0.01
BRACKET = (1.0, 5.0)
STEP_LIMIT = 12
SIZED_NMOS = {"fl_nand3_sized": 3}
SIZED_PMOS = {"fl_inv": 1, "fl_buf": 1, "fl_nand3_sized": 1, "fl_nor3_sized": 3}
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
    width_n: float
    width_p: float
    delays: Delays
    steps: tuple

    @property
    def beta(self):
        return self.width_p / self.width_n


def agrees(delays, tolerance=TOLERANCE):
    return delays.mismatch <= tolerance


def grid_units(width):
    return int(round(width / WIDTH_GRID))


def search(measure, low, high, tolerance=TOLERANCE, step_limit=STEP_LIMIT):
    steps = {}

    def probe(units):
        if units not in steps:
            if len(steps) == step_limit:
                raise SizingError(f"the search used its {step_limit} simulations without closing the bracket")
            steps[units] = measure(round(units * WIDTH_GRID, 6))
        return steps[units].rise - steps[units].fall

    lower, upper = grid_units(low), grid_units(high)
    if lower >= upper:
        raise SizingError(f"the bracket {low:g} to {high:g} µm is empty on the {WIDTH_GRID:g} µm grid")
    at_lower, at_upper = probe(lower), probe(upper)
    if at_lower <= 0 or at_upper >= 0:
        raise SizingError(
            f"the bracket {low:g} to {high:g} µm holds no crossing of the rise and fall delays: "
            f"rise minus fall is {at_lower * 1e12:.3f} ps at {low:g} µm and {at_upper * 1e12:.3f} ps at {high:g} µm, "
            "where a wider PMOS should take it from positive to negative")
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if probe(middle) > 0:
            lower = middle
        else:
            upper = middle
    best = min((lower, upper), key=lambda units: (steps[units].mismatch, units))
    trail = tuple((round(units * WIDTH_GRID, 6), steps[units]) for units in steps)
    if not agrees(steps[best], tolerance):
        raise SizingError(
            f"no PMOS width on the {WIDTH_GRID:g} µm grid brings rise and fall within {tolerance:.0%}: "
            f"the closest, {best * WIDTH_GRID:g} µm, gives {steps[best].rise * 1e12:.3f} ps rise "
            f"and {steps[best].fall * 1e12:.3f} ps fall ({steps[best].mismatch:.2%})")
    return best * WIDTH_GRID, steps[best], trail


def reference_inverter(kit, width_n, width_p):
    names = kit_devices(kit)
    nmos, pmos = names["nmos"], names["pmos"]
    length = kit.minimum_length
    devices = (
        Transistor("XMP", "pmos", pmos, "Y", "A", kit.power_rail, kit.nwell, width_p, length, 0),
        Transistor("XMN", "nmos", nmos, "Y", "A", kit.ground_rail, kit.pwell, width_n, length, 0),
    )
    ports = ("A",) + tuple(kit.port_supplies) + ("Y",)
    return CellNetlist(REFERENCE_CELL, Path(f"{REFERENCE_CELL}.spice"), ports, ("A",), ("Y",), devices)


def subcircuit_lines(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.transistors:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.width:g} l={device.length:g}")
    lines.append(f".ends {cell.name}")
    return lines


def instance_line(name, cell, connections):
    return f"x{name} {' '.join(connections[port] for port in cell.ports)} {cell.name}"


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


def measure_job(folder, name, deck):
    job = Job(name, Path(folder) / name, deck)
    run_job(job)
    return job


def size_reference(kit, corner, folder, tolerance=TOLERANCE):
    width_n = kit.minimum_width

    def measure(width_p):
        inverter = reference_inverter(kit, width_n, width_p)
        deck = delay_deck(kit, corner, inverter, inverter_function(), "A", {}, inverter)
        job = measure_job(folder, f"search_{width_p:.2f}", deck)
        delays = read_delays(job.log, job.name)
        print(f"search: PMOS {width_p:.2f} µm, rise {delays.rise * 1e12:.2f} ps, fall {delays.fall * 1e12:.2f} ps",
              flush=True)
        return delays

    width_p, delays, steps = search(measure, BRACKET[0] * width_n, BRACKET[1] * width_n, tolerance)
    return SearchResult(width_n, width_p, delays, steps)


def inverter_function():
    return CellEntry(REFERENCE_CELL, ("A",), "Y", "!A", "inv", (), None)


def rule_widths(kit, name, width_p):
    minimum = kit.minimum_width
    return (round(SIZED_NMOS.get(name, 1) * minimum, 6),
            round(SIZED_PMOS[name] * width_p, 6) if name in SIZED_PMOS else minimum)


def netlist_problems(kit, netlists, width_p):
    problems = []
    for name, netlist in netlists.items():
        expected = dict(zip(("nmos", "pmos"), rule_widths(kit, name, width_p)))
        for device in netlist.transistors:
            if abs(device.width - expected[device.polarity]) > 1e-9 or abs(device.length - kit.minimum_length) > 1e-9:
                problems.append(f"{name}: {device.name} is W {device.width:g} L {device.length:g} µm, "
                                f"the sizing rule gives W {expected[device.polarity]:g} L {kit.minimum_length:g}")
    return problems


def side_states(entry, pin):
    others = [name for name in entry.inputs if name != pin]
    found = []
    for state in range(2 ** len(others)):
        side = state_levels(others, state) if others else {}
        levels = dict(side, **{pin: False})
        if function_level(entry, levels) != function_level(entry, dict(levels, **{pin: True})):
            found.append(side)
    return found


def cell_delay_jobs(kit, corner, entries, netlists, folder):
    reference = netlists[REFERENCE_CELL]
    jobs = []
    for name in REPORTED_CELLS:
        entry, cell = entries[name], netlists[name]
        for pin in entry.inputs:
            for side in side_states(entry, pin):
                label = "".join(str(int(level)) for level in side.values())
                job_name = f"delay_{name}_{pin}" + (f"_{label}" if label else "")
                deck = delay_deck(kit, corner, cell, entry, pin, side, reference)
                jobs.append((name, pin, side, Job(job_name, Path(folder) / job_name, deck)))
    return jobs


def measure_cells(kit, corner, entries, netlists, folder, workers=None):
    jobs = cell_delay_jobs(kit, corner, entries, netlists, folder)
    run_jobs([job for *_, job in jobs], workers)
    return [(name, pin, side, read_delays(job.log, job.name)) for name, pin, side, job in jobs]


def worst_delays(delays):
    worst = {}
    for name, _, _, measured in delays:
        if name in worst:
            measured = Delays(max(worst[name].rise, measured.rise), max(worst[name].fall, measured.fall))
        worst[name] = measured
    return worst


def size_cells(kit, corner, workers=None):
    folder = run_folder(kit, corner, "sizing")
    result = size_reference(kit, corner, folder)
    entries, netlists = load_cells(kit)
    problems = netlist_problems(kit, netlists, result.width_p)
    if problems:
        raise SizingError(f"the committed netlists do not follow the measured PMOS width {result.width_p:g} µm: "
                          + "; ".join(problems))
    delays = measure_cells(kit, corner, entries, netlists, folder, workers)
    return result, netlists, delays
