import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import study
from ..decks import DECK_FOLDER, GMIN_STEPS, RAW_NAME, fill, source_name
from ..jobs import Job, run_jobs
from ..leakage.direct import log_failures
from ..rawfile import RawFileError, read_raw
from ..verilog import VerilogError, instance_order, read_verilog
from .power import mapped_netlist

SETTINGS = study.ROOT / "study" / "playback.toml"
OPERATING_POINT = "Operating Point"
# the method's limits
BOUND = 0.05
MINIMUM_CELLS = 20
MINIMUM_VECTORS = 16
LEVEL_BOUND = 0.10


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Playback:
    bits: str
    simulated: float
    tables: float

    @property
    def error(self):
        return (self.tables - self.simulated) / self.simulated


@dataclass(frozen=True)
class Result:
    design: str
    inputs: tuple
    seed: int
    vectors: tuple

    @property
    def worst(self):
        return max(self.vectors, key=lambda item: (abs(item.error), item.bits))

    @property
    def median(self):
        return statistics.median(abs(item.error) for item in self.vectors)

    @property
    def passes(self):
        return abs(self.worst.error) <= BOUND


def read_settings(path=SETTINGS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    unknown = sorted(set(table) - {"design", "count", "seed"})
    missing = [key for key in ("design", "count", "seed") if key not in table]
    if unknown or missing:
        raise PlaybackError(f"{path}: unknown keys {', '.join(unknown) or 'none'}, missing {', '.join(missing) or 'none'}")
    for key in ("count", "seed"):
        if isinstance(table[key], bool) or not isinstance(table[key], int):
            raise PlaybackError(f"{path}: {key} {table[key]!r} is not a whole number")
    if table["count"] < MINIMUM_VECTORS:
        raise PlaybackError(f"{path}: count {table['count']} is below the method's minimum of "
                            f"{MINIMUM_VECTORS} vectors")
    return table["design"], table["count"], table["seed"]


def draw_vectors(inputs, count, seed):
    if count > 2 ** len(inputs):
        raise PlaybackError(f"{count} vectors asked of {len(inputs)} inputs, which have {2 ** len(inputs)}")
    numbers = np.random.default_rng(seed).choice(2 ** len(inputs), size=count, replace=False)
    return [{net: bool((int(number) >> (len(inputs) - 1 - index)) & 1) for index, net in enumerate(inputs)}
            for number in numbers]


def check_vectors(design, vectors):
    if not vectors:
        raise PlaybackError(f"{design.name}: the vector list is empty")
    for number, vector in enumerate(vectors, start=1):
        unknown = sorted(set(vector) - set(design.inputs))
        if unknown:
            raise PlaybackError(f"{design.name}: vector {number} names {', '.join(unknown)}, which is not an input")
        missing = [net for net in design.inputs if net not in vector]
        if missing:
            raise PlaybackError(f"{design.name}: vector {number} gives no level for {', '.join(missing)}")
        odd = [net for net, level in vector.items() if not isinstance(level, bool)]
        if odd:
            raise PlaybackError(f"{design.name}: vector {number} gives {odd[0]} the level {vector[odd[0]]!r}")


def bit_string(design, vector):
    return "".join("1" if vector[net] else "0" for net in design.inputs)


def simulate(design, cells, vector):
    levels = dict(vector) | {"0": False, "1": True}
    total = 0.0
    for instance in instance_order(design, cells):
        cell = cells[instance.cell]
        pins = {pin: levels[instance.connections[pin]] for pin in cell.inputs}
        state = sum(int(pins[pin]) << (len(cell.inputs) - 1 - index) for index, pin in enumerate(cell.inputs))
        levels[instance.connections[cell.output]] = cell.output_level(pins)
        total += cell.values[state]
    return levels, total


def node(net):
    return "n_" + re.sub(r"\W", "_", net).lower()


def node_names(design):
    nets = set(design.inputs) | {net for instance in design.instances for net in instance.connections.values()}
    names = {net: node(net) for net in nets - {"0", "1"}}
    if len(set(names.values())) != len(names):
        raise PlaybackError(f"{design.name}: two nets take the same node name")
    return names


def instance_lines(design, netlists, kit):
    names = node_names(design)
    constants = {"0": kit.ground_rail, "1": kit.power_rail}
    used = sorted({instance.cell for instance in design.instances})
    missing = [cell for cell in used if cell not in netlists]
    if missing:
        raise PlaybackError(f"{design.name}: no cell netlist for {', '.join(missing)}")
    instances = []
    for instance in design.instances:
        ports = []
        for port in netlists[instance.cell].ports:
            net = instance.connections.get(port)
            ports.append(port if net is None else constants.get(net) or names[net])
        instances.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance.name).lower()} {' '.join(ports)} {instance.cell}")
    return used, instances


def playback_deck(design, netlists, kit, corner, vectors):
    names = node_names(design)
    used, instances = instance_lines(design, netlists, kit)
    levels, alters = [], []
    for net in design.inputs:
        values = " ".join(f"{corner.voltage if vector[net] else 0.0:g}" for vector in vectors)
        levels.append(f"compose level_{names[net]} values {values}")
        alters.append(f"  let level = level_{names[net]}[vector]")
        alters.append(f"  alter {source_name(names[net])} dc = $&level")
    template = (DECK_FOLDER / "playback.sp").read_text()
    return fill(template, {
        "design": design.name,
        "kit": kit.name,
        "corner": corner.name,
        "models": kit.model_lines(corner),
        "temperature": f"{corner.temperature:g}",
        "gmin": f"{GMIN_STEPS[0]:g}",
        "abstol": f"{kit.state_abstol:g}",
        "cells": "\n".join(f".include {netlists[cell].path.resolve()}" for cell in used),
        "supplies": "\n".join(f"{source_name(net)} {net} 0 {level:g}" for net, level in kit.supplies(corner).items()),
        "inputs": "\n".join(f"{source_name(names[net])} {names[net]} 0 0" for net in design.inputs),
        "instances": "\n".join(instances),
        "levels": "\n".join(levels),
        "alters": "\n".join(alters),
        "vector_count": len(vectors),
        "raw": RAW_NAME,
    })


def simulated_powers(job, design, kit, corner, vectors, expected):
    failures = log_failures(job.log)
    if failures:
        raise PlaybackError(f"{design.name}: ngspice reported '{failures[0]}'; log {job.log}")
    plots = read_raw(job.raw)
    points = sum(plot.name == OPERATING_POINT for plot in plots)
    others = [number for number, plot in enumerate(plots, start=1) if plot.name != OPERATING_POINT]
    if others:
        raise PlaybackError(f"{job.raw}: {points} operating points for {len(vectors)} vectors, and plot {others[0]} "
                            f"is '{plots[others[0] - 1].name}'")
    if points != len(vectors):
        raise PlaybackError(f"{job.raw}: {points} operating points for {len(vectors)} vectors")
    names = node_names(design)
    sources = {net: net for net in kit.supplies(corner)} | {names[net]: net for net in design.inputs}
    powers = []
    for number, (plot, levels) in enumerate(zip(plots, expected, strict=True)):
        try:
            index = int(round(plot.scalar("vector_index")))
            if index != number:
                raise PlaybackError(f"{job.raw}: operating point {number} holds vector {index}")
            for net, level in levels.items():
                if net in names:
                    voltage = plot.scalar(f"v({names[net]})")
                    rail = corner.voltage if level else 0.0
                    if abs(voltage - rail) > LEVEL_BOUND * corner.voltage:
                        raise PlaybackError(f"{design.name}: vector {bit_string(design, vectors[number])}: net {net} "
                                            f"at {voltage:.4g} V, not within 10% of {rail:g} V; log {job.log}")
            powers.append(sum(plot.scalar(f"v({name})") * -plot.scalar(f"i({source_name(name)})")
                              for name in sources))
        except RawFileError as error:
            raise PlaybackError(str(error)) from None
    return powers


def mapped_design(kit, corner, name):
    path = mapped_netlist(kit, corner, name)
    if not path.is_file():
        raise PlaybackError(f"no mapped netlist of {name}: {path} (run fixedleak map)")
    design = read_verilog(path, name)
    if len(design.instances) < MINIMUM_CELLS:
        raise PlaybackError(f"{name} has {len(design.instances)} cells, below the method's minimum of {MINIMUM_CELLS}")
    return design


def play_back(kit, corner, cells, netlists, settings=SETTINGS, workers=None):
    name, count, seed = read_settings(settings)
    design = mapped_design(kit, corner, name)
    vectors = draw_vectors(design.inputs, count, seed)
    check_vectors(design, vectors)
    try:
        expected = [simulate(design, cells, vector) for vector in vectors]
    except VerilogError as error:
        raise PlaybackError(str(error)) from None
    job = Job(f"playback_{name}", study.run_folder(kit, corner, "playback") / name,
              playback_deck(design, netlists, kit, corner, vectors), kit)
    run_jobs([job], workers)
    powers = simulated_powers(job, design, kit, corner, vectors, [levels for levels, _ in expected])
    played = zip(vectors, powers, expected, strict=True)
    result = Result(name, design.inputs, seed, tuple(Playback(bit_string(design, vector), power, tables)
                                                     for vector, power, (_, tables) in played))
    worst = result.worst
    print(f"playback {name}: {len(vectors)} vectors, worst error {worst.error:+.3%} at {worst.bits}, "
          f"median {result.median:.3%}", flush=True)
    return result
