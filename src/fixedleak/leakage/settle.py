from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import state_bits
from ..decks import SETTLE_STOP, settle_deck, settle_reference
from ..jobs import Job, run_job
from ..rawfile import read_raw
from .direct import delivered_power, log_failures, source_nets

DECADE_START = SETTLE_STOP / 10
DRIFT_BOUND = 1e-3
STOP_TOLERANCE = 1e-6


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Settling:
    final: float
    decade_start: float
    drift: float
    points: int


def settle_job(cell, kit, corner, previous_state, state, folder, variant="shipped", models=None):
    name = f"settle_{cell.name}_{state_bits(cell.inputs, previous_state)}_{state_bits(cell.inputs, state)}"
    return Job(name, Path(folder), settle_deck(cell, kit, corner, previous_state, state, variant, models), kit)


def power_trace(plot, cell, kit, corner):
    reference = settle_reference(corner)

    def read(name):
        return plot.vector(name) + reference if name.startswith("v(") else plot.vector(name)

    time = plot.vector("time")
    power = delivered_power(read, source_nets(cell, kit, corner))
    return time, power


def last_decade(time, power, path):
    if not np.all(np.isfinite(power)):
        raise SettleError(f"{path}: p_total is not finite at {np.count_nonzero(~np.isfinite(power))} points")
    if time[0] > DECADE_START:
        raise SettleError(f"{path}: the transient starts at {time[0]:g} s, after {DECADE_START:g} s")
    final = float(power[-1])
    decade_start = float(np.interp(DECADE_START, time, power))
    if final <= 0.0:
        raise SettleError(f"{path}: p_total ends at {final:.4e} W, not a delivered power")
    drift = abs(final - decade_start) / final
    if drift >= DRIFT_BOUND:
        raise SettleError(f"{path}: p_total drifts {100 * drift:.4g}% over the last decade "
                          f"({decade_start:.6e} W at {DECADE_START:g} s, {final:.6e} W at {time[-1]:g} s), "
                          f"not below {100 * DRIFT_BOUND:g}%, so the transient has not settled")
    return Settling(final, decade_start, drift, len(time))


def read_settling(cell, kit, corner, raw_path, log_path):
    failures = log_failures(log_path)
    if failures:
        raise SettleError(f"{cell.name}: ngspice reported '{failures[0]}'; log {log_path}")
    plots = read_raw(raw_path)
    if len(plots) != 1 or plots[0].name != "Transient Analysis":
        raise SettleError(f"{raw_path}: expected one transient plot, found "
                          + ", ".join(f"'{plot.name}'" for plot in plots))
    time, power = power_trace(plots[0], cell, kit, corner)
    # an aborted transient still writes the points it reached, and ngspice exits 0
    reached = float(time[-1]) if len(time) else 0.0
    if abs(reached - SETTLE_STOP) > STOP_TOLERANCE * SETTLE_STOP:
        raise SettleError(f"{raw_path}: the transient ends at {reached:g} s, not {SETTLE_STOP:g} s; log {log_path}")
    return last_decade(time, power, raw_path)


def settle(cell, kit, corner, previous_state, state, folder, variant="shipped", models=None):
    job = settle_job(cell, kit, corner, previous_state, state, folder, variant, models)
    run_job(job)
    return read_settling(cell, kit, corner, job.raw, job.log)
