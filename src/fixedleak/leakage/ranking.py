from dataclasses import dataclass

import numpy as np
from scipy import stats

# Estimate units are sums of a few floating-point weights, so equal counts may differ in the last bits.
ESTIMATE_TIE = 1e-9


class RankingError(Exception):
    pass


@dataclass(frozen=True)
class Ranks:
    ranks: np.ndarray
    spans: tuple


@dataclass(frozen=True)
class Agreement:
    tau_b: float | None
    rho: float | None
    reason: str | None
    differing: tuple


def checked(values, resolutions, what):
    values = np.asarray(values, dtype=float)
    resolutions = np.asarray(resolutions, dtype=float)
    if values.ndim != 1 or values.shape != resolutions.shape:
        raise RankingError(f"{what}: {values.size} values and {resolutions.size} resolutions")
    if values.size == 0:
        raise RankingError(f"{what}: no states")
    if not (np.isfinite(values).all() and np.isfinite(resolutions).all()):
        raise RankingError(f"{what}: a value or resolution is missing or not finite")
    if (resolutions < 0).any():
        raise RankingError(f"{what}: a resolution is negative")
    return values, resolutions


def tied_ranks(values, resolutions, what="ranks"):
    values, resolutions = checked(values, resolutions, what)
    order = np.argsort(values, kind="stable")
    groups, current = [], [order[0]]
    # neighbours closer than their combined resolution are tied, and a chain of such neighbours is one tie
    for previous, index in zip(order, order[1:]):
        if values[index] - values[previous] < resolutions[index] + resolutions[previous]:
            current.append(index)
        else:
            groups.append(current)
            current = [index]
    groups.append(current)
    ranks = np.empty(values.size)
    spans = [None] * values.size
    first = 1
    for group in groups:
        last = first + len(group) - 1
        for index in group:
            ranks[index] = (first + last) / 2
            spans[index] = (first, last)
        first = last + 1
    return Ranks(ranks, tuple(spans))


def estimate_ranks(units, what="estimate"):
    units = np.asarray(units, dtype=float)
    return tied_ranks(units, ESTIMATE_TIE * np.abs(units), what)


def differing_states(states, direct, estimate):
    return tuple(state for state, (low, high), (other_low, other_high) in zip(states, direct.spans, estimate.spans)
                 if high < other_low or other_high < low)


def agreement(states, values, resolutions, units, zero_floor, zero_reason, what="agreement"):
    values, resolutions = checked(values, resolutions, what)
    if len(states) != values.size or np.asarray(units).size != values.size:
        raise RankingError(f"{what}: {len(states)} states, {values.size} direct values and "
                           f"{np.asarray(units).size} estimates")
    if (np.abs(values) <= zero_floor).all():
        return Agreement(None, None, zero_reason, ())
    direct = tied_ranks(values, resolutions, what)
    estimate = estimate_ranks(units, what)
    differing = differing_states(states, direct, estimate)
    if len(set(direct.ranks)) == 1:
        return Agreement(None, None, "every state lies within the resolution of the others", differing)
    if len(set(estimate.ranks)) == 1:
        return Agreement(None, None, "the estimate gives every state the same value", differing)
    tau = stats.kendalltau(direct.ranks, estimate.ranks, variant="b").statistic
    rho = stats.spearmanr(direct.ranks, estimate.ranks).statistic
    if not (np.isfinite(tau) and np.isfinite(rho)):
        raise RankingError(f"{what}: SciPy gave tau-b {tau} and rho {rho}")
    return Agreement(float(tau), float(rho), None, differing)
