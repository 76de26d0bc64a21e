import itertools
import re
from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import ranking
from .. import report
from ..report import ReportError, generator_path, report_folder, table
from .direct import GATE_MODEL_FLOOR
from .study_report import TARGETS, WEIGHTINGS, agreements, coefficient, gate_is_zero, require_columns, share_row

COLUMNS = ("cell", "state", "variant", "i_gate", "p_total", "resolution", "gate_resolution", "units", "exact_units")
NUMBERS = ("i_gate", "p_total", "resolution", "gate_resolution", "units", "exact_units")
RUN = re.compile(r"# Made by `(?P<command>[^`]+)` at commit (?P<commit>.+?) on (?P<date>\S+), kit (?P<kit>\S+), "
                 r"corner (?P<corner>\S+) \(")
ABSENT = "cell not in this corner's states.csv"


@dataclass(frozen=True)
class CornerStates:
    corner: object
    path: object
    command: str
    commit: str
    date: str
    frame: pd.DataFrame


def states_path(kit, corner):
    return report_folder(kit, corner) / "states.csv"


def corners_path(kit):
    return report.REPORTS / f"{kit.name}_corners.md"


def read_corner(kit, corner):
    path = states_path(kit, corner)
    if not path.is_file():
        raise ReportError(f"no states.csv of corner {corner.name}: {path} (run fixedleak study --kit {kit.name} "
                          f"--corner {corner.name})")
    with open(path) as source:
        run = RUN.match(source.readline())
        if run is None:
            raise ReportError(f"{path}: the first line does not name the run that made the file")
        if (run["kit"], run["corner"]) != (kit.name, corner.name):
            raise ReportError(f"{path}: the first line names kit {run['kit']} and corner {run['corner']}, not kit "
                              f"{kit.name} and corner {corner.name}")
        try:
            frame = pd.read_csv(source, dtype={"cell": str, "state": str, "variant": str})
        except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
            raise ReportError(f"{path}: {error}") from None
    require_columns(frame, COLUMNS, str(path))
    for column in NUMBERS:
        values = pd.to_numeric(frame[column], errors="coerce")
        wrong = ~np.isfinite(values.to_numpy(dtype=float))
        if wrong.any():
            row = frame[wrong].iloc[0]
            raise ReportError(f"{path}: {column} of {row.cell} state {row.state} ({row.variant}) is not a finite "
                              f"number: {row[column]}")
        frame[column] = values.astype(float)
    found = set(frame.variant)
    if found != set(kit.variants):
        raise ReportError(f"{path}: the variants are {', '.join(sorted(found))}, not those of kit {kit.name}, "
                          f"{', '.join(kit.variants)}")
    repeated = frame[frame.duplicated(["cell", "variant", "state"])]
    if len(repeated):
        row = repeated.iloc[0]
        raise ReportError(f"{path}: {row.cell} state {row.state} ({row.variant}) is given twice")
    if (frame.p_total <= 0).any():
        row = frame[frame.p_total <= 0].iloc[0]
        raise ReportError(f"{path}: p_total of {row.cell} state {row.state} ({row.variant}) is not positive")
    return CornerStates(corner, path, run["command"], run["commit"], run["date"], frame)


def cell_variants(kit, corners):
    cells = list(dict.fromkeys(cell for states in corners for cell in states.frame.cell))
    return [(cell, variant) for variant in kit.variants for cell in cells]


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_rows(corners):
    return [(states.corner.name, f"{states.corner.temperature:g} °C", f"{states.corner.voltage:g} V",
             f"`{states.command}`", states.commit, states.date) for states in corners]


def gate_share_rows(kit, corners):
    rows = []
    for states in corners:
        for variant in kit.variants:
            group = states.frame[states.frame.variant == variant]
            rows.append((states.corner.name, variant, *share_row(group, "i_gate", states.corner.voltage)))
    return rows


def gate_floor_lines(kit, corners):
    lines = []
    for variant in kit.variants:
        below = [states.corner.name for states in corners
                 if gate_is_zero(states.frame[states.frame.variant == variant].i_gate)]
        if below:
            lines.append(f"In the {variant} variant at {listed(below)} the gate term is at most "
                         f"{GATE_MODEL_FLOOR:g} A, the floor of the gate-probe check, in every state, so its share "
                         "there is below what the probes resolve.")
    return lines


def tau_rows(kit, corners, found, target):
    rows, uniform = [], {}
    for cell, variant in cell_variants(kit, corners):
        results = [found_here.get((cell, variant, target, weighting)) for found_here in found
                   for weighting, _, _ in WEIGHTINGS]
        reasons = {None if result is None else result.reason for result in results}
        if len(reasons) == 1 and None not in reasons:
            uniform.setdefault((variant, reasons.pop()), []).append(cell)
            continue
        for weighting, _, _ in WEIGHTINGS:
            values = []
            for found_here in found:
                result = found_here.get((cell, variant, target, weighting))
                values.append(ABSENT if result is None else coefficient(result.tau_b, result))
            rows.append((cell, variant, weighting, *values))
    # a row that gives one reason everywhere would repeat it in every column, so it becomes a sentence
    lines = [f"Tau-b of {listed(cells)} in the {variant} variant is not computed at any corner in either "
             f"weighting, because {reason.removeprefix('not computed: ')}."
             for (variant, reason), cells in uniform.items()]
    return rows, lines


def p_total_ranks(frame):
    ranks = {}
    for (cell, variant), group in frame.groupby(["cell", "variant"], sort=False):
        tied = ranking.tied_ranks(group.p_total, group.resolution, f"{cell} {variant} p_total")
        ranks[cell, variant] = dict(zip(group.state, tied.ranks))
    return ranks


def reversed_pairs(first, other):
    # states tied at either corner share a rank there, so their pair never counts as reversed
    order = sorted(first, key=lambda state: (first[state], state))
    return [(low, high) for low, high in itertools.combinations(order, 2)
            if first[low] < first[high] and other[low] > other[high]]


def order_changes(kit, corners):
    first = p_total_ranks(corners[0].frame)
    changes = {}
    for states in corners[1:]:
        ranks = p_total_ranks(states.frame)
        for key in cell_variants(kit, corners):
            if key not in first or key not in ranks:
                changes[states.corner.name, *key] = None
                continue
            if set(first[key]) != set(ranks[key]):
                raise ReportError(f"{key[0]} ({key[1]}) has states {', '.join(sorted(ranks[key]))} in "
                                  f"{states.path} and {', '.join(sorted(first[key]))} in {corners[0].path}")
            changes[states.corner.name, *key] = (reversed_pairs(first[key], ranks[key]), len(first[key]))
    return changes


def change_rows(changes):
    rows = []
    for (corner, cell, variant), found in changes.items():
        if found is None:
            rows.append((cell, variant, corner, "not compared", f"{cell} is not in the states.csv of both corners"))
            continue
        pairs, count = found
        rows.append((cell, variant, corner, f"{len(pairs)} of {count * (count - 1) // 2}",
                     ", ".join(f"{low} < {high}" for low, high in pairs) or "none"))
    return rows


def change_lines(kit, corners, changes):
    lines = []
    for states in corners[1:]:
        parts = []
        for variant in kit.variants:
            found = [value for (corner, _, kind), value in changes.items()
                     if corner == states.corner.name and kind == variant and value is not None]
            reversed_count = sum(len(pairs) for pairs, _ in found)
            total = sum(count * (count - 1) // 2 for _, count in found)
            parts.append(f"{reversed_count} of {total} pairs in the {variant} variant")
        lines.append(f"From {corners[0].corner.name} to {states.corner.name}, {' and '.join(parts)} change order.")
    return lines


def corners_lines(kit, corners):
    first = corners[0].corner.name
    names = [states.corner.name for states in corners]
    found = [agreements(states.frame) for states in corners]
    lines = [f"# State leakage of {kit.name} across its corners", "",
             f"The file is generated by {generator_path(__name__)} from the states.csv of each corner of kit "
             f"{kit.name}, under reports/{kit.name}_<corner>/, in the order of the kit record. The runs below made "
             "them.", "",
             "## Runs", "",
             table(["corner", "temperature", "supply", "command", "commit", "date"], run_rows(corners)), "",
             "## Method", "",
             "Each figure is defined as in \"Rank agreement of the estimate with the direct method\", the report "
             "beside each states.csv. The share of the gate term is i_gate, taken as a current from the corner's "
             "supply, over the state's p_total. Kendall's tau-b is SciPy's, on the ranks of each cell's states by the "
             "direct value and by the estimate in each weighting, where states whose direct values lie within the sum "
             "of their resolutions are tied. Where tau-b is not computed the table, or a sentence below it, gives the "
             "reason. A pair of states changes order when its order by p_total at a corner is the reverse of its "
             f"order at {first}, the kit's first corner. A pair tied within the resolution at either corner keeps its "
             "order.", "",
             "## Share of the gate term in p_total", "",
             "The lowest and highest name their cell and state.", "",
             table(["corner", "variant", "lowest", "median", "highest"], gate_share_rows(kit, corners)), ""]
    lines += [line for item in gate_floor_lines(kit, corners) for line in (item, "")]
    lines += ["## Rank agreement of the estimate", ""]
    for target, _, _, _ in TARGETS:
        rows, reasons = tau_rows(kit, corners, found, target)
        lines += [f"### Tau-b against {'the ' if target == 'gate term' else ''}{target}", ""]
        if rows:
            lines += [table(["cell", "variant", "weighting", *names], rows), ""]
        lines += [line for item in reasons for line in (item, "")]
    lines += ["## States whose order changes", ""]
    if len(corners) == 1:
        return lines + [f"The kit has one corner, {first}, so no order is compared.", ""]
    changes = order_changes(kit, corners)
    lines += [" ".join(change_lines(kit, corners, changes)), "",
              f"Each reversed pair is written in its order at {first}, the lower state first.", "",
              table(["cell", "variant", "corner", "reversed", "pairs"], change_rows(changes)), ""]
    return lines


def write_corners(kit):
    corners = [read_corner(kit, corner) for corner in kit.corners.values()]
    text = "\n".join(corners_lines(kit, corners)) + "\n"
    path = corners_path(kit)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", flush=True)
    return path
