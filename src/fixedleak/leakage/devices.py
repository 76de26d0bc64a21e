import math
from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy.linalg import lstsq

from ..decks import DECK_FOLDER, GMIN_STEPS, RAW_NAME, fill, model_saves, probe_name, source_name, transistor_lines
from ..jobs import Job
from ..netlist import Transistor
from ..rawfile import RawFileError, read_raw
from .diffusion import apply_rule
from .direct import GATE_MODEL_FLOOR, gmin_step, log_failures, within

POLARITIES = ("nmos", "pmos")
GMIN_BOUND = 0.01
REGIONS = ("strong", "threshold", "off")
JOB_NAME = "devices"
NOT_DEFINED = ("not defined: every strong-inversion gate current of the variant is exactly 0 A, "
               "so its models carry no gate tunnelling current")

# terminal levels by region, with None for the node that a threshold device shares with its off companion
BIAS = {
    "strong": {"d": "off", "g": "on", "s": "off", "b": "off"},
    "threshold": {"d": "on", "g": "on", "s": None, "b": "off"},
    "companion": {"d": None, "g": "off", "s": "off", "b": "off"},
    "off": {"d": "on", "g": "off", "s": "off", "b": "off"},
}


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    polarity: str
    width: float
    length: float

    @property
    def key(self):
        return f"{self.polarity}_w{self.width:g}_l{self.length:g}".replace(".", "p")


@dataclass(frozen=True)
class Fit:
    polarity: str
    slope: float | None
    rms_residual: float | None
    largest_residual: float | None
    largest_size: tuple | None
    reason: str | None = None

    @property
    def defined(self):
        return self.reason is None


@dataclass(frozen=True)
class DeviceFit:
    fits: dict
    k_p: float | None
    i_unit: float | None
    i_unit_simulated: float | None
    weighting_errors: dict
    weights: dict | None
    reason: str | None = None

    @property
    def defined(self):
        return self.reason is None


def fit_grid(kit):
    return kit.fit_grid.sizes


def device_sizes(kit, further=()):
    wanted = [(polarity, width, length) for polarity in POLARITIES
              for width, length in fit_grid(kit) + [kit.fit_grid.outside]]
    wanted += list(further)
    sizes, seen = [], set()
    for polarity, width, length in wanted:
        if polarity not in POLARITIES:
            raise DeviceError(f"size {polarity} {width:g} x {length:g}: polarity is not one of {', '.join(POLARITIES)}")
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise DeviceError(f"size {polarity} {width:g} x {length:g}: W and L must be positive")
        # the deck writes sizes with %g, so sizes that print alike are one device
        size = Size(polarity, float(f"{width:g}"), float(f"{length:g}"))
        if size.key not in seen:
            seen.add(size.key)
            sizes.append(size)
    return tuple(sizes)


def kit_devices(kit):
    found = {}
    for device in kit.own_devices.values():
        if device.polarity in found:
            raise DeviceError(f"kit {kit.name} has two {device.polarity} devices, "
                              f"{found[device.polarity]} and {device.name}")
        found[device.polarity] = device.name
    missing = [polarity for polarity in POLARITIES if polarity not in found]
    if missing:
        raise DeviceError(f"kit {kit.name} has no {', '.join(missing)} device")
    return found


def device_name(region, size):
    return f"x{region}_{size.key}"


def terminal_net(region, size, terminal):
    if BIAS[region][terminal] is None:
        return f"settle_{size.key}"
    return f"{region}_{size.key}_{terminal}"


def bias_circuit(kit, corner, sizes):
    models = kit_devices(kit)
    transistors, sources = [], []
    for size in sizes:
        if size.polarity not in models:
            raise DeviceError(f"size {size.key}: kit {kit.name} has no {size.polarity} device")
        rails = {"on": corner.voltage, "off": 0.0} if size.polarity == "nmos" else {"on": 0.0, "off": corner.voltage}
        for region, levels in BIAS.items():
            nets = {terminal: terminal_net(region, size, terminal) for terminal in "dgsb"}
            transistors.append(Transistor(device_name(region, size), size.polarity, models[size.polarity],
                                          nets["d"], nets["g"], nets["s"], nets["b"], size.width, size.length, 0))
            for terminal, level in levels.items():
                if level is not None:
                    sources.append(f"{source_name(nets[terminal])} {nets[terminal]} 0 {rails[level]:g}")
    return apply_rule(transistors, kit), sources


def device_deck(kit, corner, variant, models, sizes):
    if not sizes:
        raise DeviceError("the device deck needs at least one size")
    transistors, sources = bias_circuit(kit, corner, sizes)
    template = (DECK_FOLDER / "device.sp").read_text()
    return fill(template, {
        "kit": kit.name,
        "corner": corner.name,
        "variant": variant,
        "models": models,
        "temperature": f"{corner.temperature:g}",
        "first_gmin": f"{GMIN_STEPS[0]:g}",
        "abstol": f"{kit.device_abstol:g}",
        "gmin_steps": " ".join(f"{step:g}" for step in GMIN_STEPS),
        "bias": "\n".join(sources),
        "devices": "\n".join(transistor_lines(transistors)),
        "saves": model_saves(transistors, kit),
        "raw": RAW_NAME,
    })


def device_job(kit, corner, variant, models, run_folder, sizes):
    return Job(JOB_NAME, run_folder / JOB_NAME, device_deck(kit, corner, variant, models, sizes), kit)


def gmin_points(plots, path):
    found = {}
    for plot in plots:
        step = gmin_step(plot, path)
        if step in found:
            raise RawFileError(f"{path}: gmin {step:g} appears twice")
        found[step] = plot
    for step in GMIN_STEPS:
        if step not in found:
            raise RawFileError(f"{path}: no operating point at gmin {step:g}")
    return found


def region_terms(plot, region, size, device):
    voltages = {terminal: plot.scalar(f"v({terminal_net(region, size, terminal)})") for terminal in "dgs"}
    name = device_name(region, size)
    path = device.model_path.format(instance=name)
    probe = plot.scalar(f"i({probe_name(name, 'g')})")
    model = sum(plot.scalar(f"i(@{path}[{term}])") for term in device.gate_terms)
    # ngspice gives a PMOS's gate terms with the sign of the device type, opposite to the probe
    expected = model if size.polarity == "nmos" else -model
    if not within(abs(probe - expected), abs(expected), GATE_MODEL_FLOOR):
        raise DeviceError(f"{name}: gate probe {probe:.3e} A against the model's own {expected:.3e} A, outside 1% "
                          f"or {GATE_MODEL_FLOOR:g} A (gmin {plot.scalar('gmin_value'):g})")
    return {
        "i_gate": abs(probe),
        "i_gate_model": abs(expected),
        "i_drain": plot.scalar(f"i({probe_name(name, 'd')})"),
        "v_gs": voltages["g"] - voltages["s"],
        "v_ds": voltages["d"] - voltages["s"],
    }


def read_devices(kit, raw_path, log_path, sizes):
    failures = [f"ngspice reported '{line}'; log {log_path}" for line in log_failures(log_path)]
    if failures:
        raise DeviceError("\n".join(failures))
    points = gmin_points(read_raw(raw_path), raw_path)
    models = {polarity: kit.devices[name] for polarity, name in kit_devices(kit).items()}
    rows = []
    for size in sizes:
        for region in REGIONS:
            first, second = (region_terms(points[step], region, size, models[size.polarity]) for step in GMIN_STEPS)
            rows.append({
                "polarity": size.polarity,
                "width": size.width,
                "length": size.length,
                "region": region,
                **first,
                "gate_gmin_change": abs(first["i_gate"] - second["i_gate"]),
            })
    return pd.DataFrame(rows)


def describe(polarity, size):
    return f"{polarity} W {size[0]:g} L {size[1]:g}"


def fit_line(polarity, sizes, currents):
    sizes = [(float(width), float(length)) for width, length in sizes]
    currents = [float(current) for current in currents]
    if len(sizes) != len(currents):
        raise DeviceError(f"{polarity}: {len(sizes)} sizes against {len(currents)} currents")
    if len(set(sizes)) < 2:
        raise DeviceError(f"{polarity}: the fit needs at least two sizes, found {len(set(sizes))}")
    for size, current in zip(sizes, currents):
        if not math.isfinite(current) or current < 0:
            raise DeviceError(f"{describe(polarity, size)}: strong-inversion gate current {current:g} A "
                              "is not a finite magnitude")
    zero = [size for size, current in zip(sizes, currents) if current == 0]
    if len(zero) == len(sizes):
        return Fit(polarity, None, None, None, None, NOT_DEFINED)
    if zero:
        raise DeviceError(f"{polarity}: strong-inversion gate current is exactly 0 A at "
                          f"{', '.join(describe(polarity, size) for size in zero)} but not at the other sizes")
    areas = np.array([[width * length] for width, length in sizes])
    measured = np.array(currents)
    solution, _, _, _ = lstsq(areas, measured)
    slope = float(solution[0])
    relative = (measured - slope * areas[:, 0]) / measured
    largest = int(np.argmax(np.abs(relative)))
    return Fit(polarity, slope, float(np.sqrt(np.mean(relative ** 2))), float(relative[largest]), sizes[largest])


def strong_currents(table):
    strong = table[table.region == "strong"]
    return {(row.polarity, float(row.width), float(row.length)): float(row.i_gate) for row in strong.itertuples()}


def simulated(currents, polarity, size):
    key = (polarity, *size)
    if key not in currents:
        raise DeviceError(f"no strong-inversion row for {describe(polarity, size)}")
    return currents[key]


def size_exact_weights(table, kit):
    currents = strong_currents(table)
    unit = simulated(currents, "nmos", (kit.minimum_width, kit.minimum_length))
    if not (math.isfinite(unit) and unit > 0):
        raise DeviceError(f"the minimum NMOS draws {unit:g} A in strong inversion, so no size has a ratio to it")
    return {key: current / unit for key, current in currents.items()}


def gmin_moves(table):
    if "gate_gmin_change" not in table:
        raise DeviceError("the device table has no gate_gmin_change column")
    strong = table[table.region == "strong"]
    moved = strong[strong.gate_gmin_change > GMIN_BOUND * strong.i_gate]
    return [f"{describe(row.polarity, (row.width, row.length))} moves by {row.gate_gmin_change:.3e} A "
            f"of {row.i_gate:.3e} A between the gmin sweeps" for row in moved.itertuples()]


def fit_devices(table, kit):
    currents = strong_currents(table)
    if not currents:
        raise DeviceError("the device table has no strong-inversion row")
    moved = gmin_moves(table)
    if moved:
        raise DeviceError("strong-inversion gate current depends on gmin by more than 1%: " + "; ".join(moved))
    for key, value in currents.items():
        if not math.isfinite(value) or value < 0:
            raise DeviceError(f"{describe(key[0], key[1:])}: strong-inversion gate current {value:g} A "
                              "is not a finite magnitude")
    if all(value == 0 for value in currents.values()):
        fits = {polarity: Fit(polarity, None, None, None, None, NOT_DEFINED) for polarity in POLARITIES}
        return DeviceFit(fits, None, None, None, {polarity: None for polarity in POLARITIES}, None, NOT_DEFINED)
    zero = [key for key, value in currents.items() if value == 0]
    if zero:
        raise DeviceError("strong-inversion gate current is exactly 0 A at "
                          f"{', '.join(describe(key[0], key[1:]) for key in zero)} but not at the other sizes")
    fits, weighting_errors = {}, {}
    outside = kit.fit_grid.outside
    for polarity in POLARITIES:
        grid = fit_grid(kit)
        fit = fit_line(polarity, grid, [simulated(currents, polarity, size) for size in grid])
        fits[polarity] = fit
        line = fit.slope * outside[0] * outside[1]
        weighting_errors[polarity] = (simulated(currents, polarity, outside) - line) / line
    minimum = (kit.minimum_width, kit.minimum_length)
    return DeviceFit(
        fits=fits,
        k_p=fits["pmos"].slope / fits["nmos"].slope,
        i_unit=fits["nmos"].slope * minimum[0] * minimum[1],
        i_unit_simulated=simulated(currents, "nmos", minimum),
        weighting_errors=weighting_errors,
        weights=size_exact_weights(table, kit),
    )
