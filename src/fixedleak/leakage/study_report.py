import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pandas as pd

from . import assignment, ranking
from ..cells import read_library
from ..report import (ReportError, current_record, estimate_tables, generator_path, percent, report_folder, run_line,
                      table)
from ..study import ROOT, cell_folder, load_cells, passing_cells, read_states
from .direct import GATE_MODEL_FLOOR, TERMS

STATE_COLUMNS = ("cell", "state", "when", "i_gate", "i_sub", "i_gidl", "i_impact", "i_junction", "i_supply", "p_total",
                 "resolution", "gate_resolution")
ESTIMATE_COLUMNS = ("units", "exact_units", "estimate", "exact_estimate")
WEIGHTINGS = (("paper", "units", "estimate"), ("size-exact", "exact_units", "exact_estimate"))
TARGETS = (("gate term", "i_gate", "gate_resolution", "rank_gate"), ("p_total", "p_total", "resolution", "rank_p_total"))
PROBABILITIES = ROOT / "study" / "probabilities.toml"
GATE_ZERO = (f"not computed: the gate term is at most {GATE_MODEL_FLOOR:g} A, the floor of the gate-probe check, "
             "in every state")


def require_columns(frame, columns, what):
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise ReportError(f"{what} has no column {', '.join(missing)}")
    empty = [column for column in columns if frame[column].isna().any()]
    if empty:
        raise ReportError(f"{what} has an empty value in {', '.join(empty)}")


def gate_is_zero(values):
    return bool((values.abs() <= GATE_MODEL_FLOOR).all())


def study_frame(kit, corner, names):
    estimates, _ = estimate_tables(kit, corner, names)
    require_columns(estimates, ("cell", "state") + ESTIMATE_COLUMNS, "the estimate table")
    frames = []
    for variant in kit.variants:
        states = read_states(kit, corner, names, variant)
        require_columns(states, STATE_COLUMNS, f"the {variant} state table")
        merged = states[list(STATE_COLUMNS)].merge(estimates[["cell", "state", *ESTIMATE_COLUMNS]],
                                                   on=["cell", "state"], how="outer", indicator=True)
        unmatched = merged[merged["_merge"] != "both"]
        if len(unmatched):
            row = unmatched.iloc[0]
            side = "estimate" if row["_merge"] == "left_only" else f"{variant} state"
            raise ReportError(f"no {side} for {row.cell} state {row.state}")
        merged = merged.drop(columns="_merge")
        merged.insert(3, "variant", variant)
        frames.append(merged)
    frame = pd.concat(frames, ignore_index=True)
    for column in ("rank_p_total", "rank_gate", "rank_units", "rank_exact_units"):
        frame[column] = float("nan")
    for _, group in frame.groupby(["cell", "variant"], sort=False):
        what = f"{group.cell.iloc[0]} {group.variant.iloc[0]}"
        frame.loc[group.index, "rank_p_total"] = ranking.tied_ranks(group.p_total, group.resolution, what).ranks
        if not gate_is_zero(group.i_gate):
            frame.loc[group.index, "rank_gate"] = ranking.tied_ranks(group.i_gate, group.gate_resolution, what).ranks
        frame.loc[group.index, "rank_units"] = ranking.estimate_ranks(group.units, what).ranks
        frame.loc[group.index, "rank_exact_units"] = ranking.estimate_ranks(group.exact_units, what).ranks
    return frame


def agreements(frame):
    found = {}
    for (cell, variant), group in frame.groupby(["cell", "variant"], sort=False):
        for target, column, resolution, _ in TARGETS:
            floor = GATE_MODEL_FLOOR if column == "i_gate" else 0.0
            for weighting, units, _ in WEIGHTINGS:
                found[cell, variant, target, weighting] = ranking.agreement(
                    list(group.state), group[column], group[resolution], group[units], floor, GATE_ZERO,
                    f"{cell} {variant} {target} {weighting}")
    return found


def coefficient(value, result):
    return f"{value:.3f}" if result.reason is None else result.reason


def agreement_rows(frame, found, target):
    rows = []
    for (cell, variant), _ in frame.groupby(["cell", "variant"], sort=False):
        paper, exact = (found[cell, variant, target, weighting] for weighting, _, _ in WEIGHTINGS)
        if paper.reason is not None and paper.reason == exact.reason:
            rows.append((cell, variant, paper.reason, "", "", "", "", ""))
            continue
        rows.append((cell, variant, coefficient(paper.tau_b, paper), coefficient(paper.rho, paper),
                     coefficient(exact.tau_b, exact), coefficient(exact.rho, exact),
                     ", ".join(paper.differing) or "none", ", ".join(exact.differing) or "none"))
    return rows


def tie_rows(frame):
    rows = []
    for (cell, variant), group in frame.groupby(["cell", "variant"], sort=False):
        for target, column, _, rank in TARGETS:
            if group[rank].isna().all():
                continue
            for value, tied in group.groupby(rank):
                if len(tied) > 1:
                    spread = (tied[column].max() - tied[column].min()) / tied[column].min()
                    rows.append((cell, variant, target, ", ".join(tied.state), f"{value:g}", f"{spread:.3%}"))
    return rows


def relative_errors(frame, voltage, variants):
    # the estimate is a gate current, so against p_total it is taken as that current drawn from the supply
    errors = {}
    for variant in variants:
        part = frame[frame.variant == variant]
        for target, column, _, _ in TARGETS:
            floor = GATE_MODEL_FLOOR if column == "i_gate" else 0.0
            zero = part[part[column].abs() <= floor]
            kept = part[part[column].abs() > floor]
            scale = 1.0 if column == "i_gate" else voltage
            for weighting, _, estimate in WEIGHTINGS:
                errors[variant, target, weighting] = ((kept[estimate] * scale - kept[column]) / kept[column],
                                                     list(zip(zero.cell, zero.state)))
    return errors


def named_states(pairs):
    by_cell = {}
    for cell, state in pairs:
        by_cell.setdefault(cell, []).append(state)
    return "; ".join(f"{cell} {', '.join(states)}" for cell, states in by_cell.items())


def error_rows(errors, target):
    rows = []
    for (variant, kind, weighting), (values, zero) in errors.items():
        if kind != target:
            continue
        if values.empty:
            rows.append((variant, weighting, 0, "", "", "", len(zero)))
            continue
        rows.append((variant, weighting, len(values), percent(values.median()), percent(values.min()),
                     percent(values.max()), len(zero)))
    return rows


def error_zero_lines(errors, target, variants):
    lines = []
    for variant in variants:
        _, zero = errors[variant, target, WEIGHTINGS[0][0]]
        if zero:
            lines.append(f"In the {variant} run the direct {target} is at most "
                         f"{GATE_MODEL_FLOOR if target == 'gate term' else 0:g} A in {len(zero)} states, so their "
                         f"relative error is not computed and they are not plotted: {named_states(zero)}.")
    return lines


def share_text(value):
    return f"{100 * value:.3g}%"


def share_row(group, term, voltage):
    shares = group[term] * voltage / group.p_total
    low, high = shares.idxmin(), shares.idxmax()
    return (f"{share_text(shares[low])} ({group.cell[low]} {group.state[low]})", share_text(shares.median()),
            f"{share_text(shares[high])} ({group.cell[high]} {group.state[high]})")


def share_rows(frame, voltage):
    rows = []
    for variant, group in frame.groupby("variant", sort=False):
        for term in TERMS:
            rows.append((variant, term, *share_row(group, term, voltage)))
    return rows


def agreement_lines(kit, corner, record, frame, found, errors):
    lines = ["# Rank agreement of the estimate with the direct method", "", run_line(kit, corner, record, kit.variants, __name__), "",
             "## Method", "",
             "Each cell's states are ranked from the lowest (rank 1) by the direct gate term, by p_total and by the "
             "estimate in each weighting. Two neighbouring states whose direct values differ by less than the sum of "
             "their resolutions are tied, a chain of such neighbours is one tie, and tied states share their mean "
             "rank. The resolution of p_total is its change between the gmin sweeps, at least 1e-4 of p_total, and "
             "that of the gate term is found the same way from the gate probes. Estimates are tied where they agree "
             f"within {ranking.ESTIMATE_TIE:g} of their value. Kendall's tau-b and Spearman's rho are SciPy's, taken "
             "on these ranks. A state's rank differs when the ranks that its tie spans in the direct order and in the "
             "estimate's order do not overlap. The paper weighting counts W·L over the minimum NMOS's with one k_p, "
             "and the size-exact weighting uses each device's own single-device gate current. "
             + ("One estimate serves both variants, because it comes from the variant whose models carry gate current."
                if len(kit.variants) > 1 else
                f"The estimate comes from the {kit.variants[0]} run, whose models carry gate current.")
             + (" On this kit `option gmin` does not reach the channels of the PSP cards, so the gmin sweeps are not "
                "informative and every resolution is the floor of 1e-4 of its value." if kit.model_family == "psp103"
                else ""), ""]
    header = ["cell", "variant", "tau-b, paper", "rho, paper", "tau-b, size-exact", "rho, size-exact",
              "states whose rank differs, paper", "states whose rank differs, size-exact"]
    for target, _, _, _ in TARGETS:
        lines += [f"## Agreement with {'the ' if target == 'gate term' else ''}{target}", "",
                  table(header, agreement_rows(frame, found, target)), ""]
    lines += ["## Ties within the resolution", "",
              "Each tie of more than one state, with its mean rank and its spread, the largest over the smallest "
              "value less one.", ""]
    ties = tie_rows(frame)
    lines += [table(["cell", "variant", "ranked by", "states", "mean rank", "spread"], ties) if ties
              else "No two states are tied.", ""]
    lines += ["## Parts of p_total", "",
              "Each direct term of a state, taken as a current from the "
              f"{corner.voltage:g} V supply, over the state's p_total: the gate term, the channel current of the off "
              "network, gate-induced drain and source leakage, impact ionisation and the junction diodes, the last "
              "three as the model reports them at each device's bulk. The lowest and highest name their cell and "
              "state.", "",
              table(["variant", "term", "lowest", "median", "highest"], share_rows(frame, corner.voltage)), ""]
    lines += ["## Error of the estimate", "",
              "The relative error of a state is the estimate less the direct value, over the direct value. Against "
              f"p_total the estimate is taken as a current drawn from the {corner.voltage:g} V supply. error_gate.png "
              "and error_total.png show these errors over every cell and state.", ""]
    for target, _, _, _ in TARGETS:
        lines += [f"### {target}", "",
                  table(["variant", "weighting", "states plotted", "median", "smallest", "largest",
                         "states not computed"], error_rows(errors, target)), ""]
        lines += [line for item in error_zero_lines(errors, target, kit.variants) for line in (item, "")]
    return lines


def histogram(path, errors, target, title, caption, variants):
    figure, axes = plt.subplots(1, len(variants), figsize=(10, 4.2), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, variant in zip(axes, variants):
        shown = [(weighting, 100 * errors[variant, target, weighting][0]) for weighting, _, _ in WEIGHTINGS
                 if not errors[variant, target, weighting][0].empty]
        _, zero = errors[variant, target, WEIGHTINGS[0][0]]
        floor = f"at most {GATE_MODEL_FLOOR:g} A" if target == "gate term" else "zero"
        if shown:
            low = min(values.min() for _, values in shown)
            high = max(values.max() for _, values in shown)
            bins = np.linspace(low, high if high > low else low + 1, 25)
            for weighting, values in shown:
                axis.hist(values, bins=bins, alpha=0.6, label=f"{weighting} ({len(values)} states)")
            axis.legend(fontsize=8)
            axis.set_xlabel("relative error (%)" + (f", {len(zero)} states with the direct value {floor} not plotted"
                                                    if zero else ""))
        else:
            axis.text(0.5, 0.5, f"no state plotted:\nthe direct {target} is {floor}\nin all {len(zero)} states",
                      ha="center", va="center", transform=axis.transAxes)
            axis.set_xticks([])
        axis.set_title(f"{variant} variant")
    axes[0].set_ylabel("states")
    figure.suptitle(title)
    figure.text(0.01, 0.01, textwrap.fill(caption, 190), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 0.95))
    figure.savefig(path, dpi=100, metadata={"Description": caption, "Software": generator_path(__name__)})
    plt.close(figure)


def states_csv(path, frame, caption):
    columns = ["cell", "state", "when", "variant", "i_gate", "i_sub", "i_gidl", "i_impact", "i_junction", "i_supply",
               "p_total",
               "resolution", "gate_resolution", "units", "estimate", "exact_units", "exact_estimate", "rank_p_total",
               "rank_gate", "rank_units", "rank_exact_units"]
    with open(path, "w") as output:
        output.write(f"# {caption}\n")
        frame[columns].to_csv(output, index=False, float_format="%.6e")


def probability_lines(name, cells, entries):
    rows = [(cell, ", ".join(f"{pin} {cells[cell][pin]:g}" for pin in entries[cell].inputs)) for cell in cells]
    return [f"## Set {name}", "", table(["cell", "probability of 1 on each input"], rows), ""]


def signal_label(signals):
    return " ".join(signal.lower() for signal in signals)


def assignment_figures(frame, cell, variants):
    figures = []
    for variant in variants:
        rows = frame[(frame.cell == cell) & (frame.variant == variant)]
        figures.append(assignment.Figure(f"p_total, {variant} (W)", dict(zip(rows.state, rows.p_total)),
                                         dict(zip(rows.state, rows.resolution))))
        if not gate_is_zero(frame[frame.variant == variant].i_gate):
            figures.append(assignment.Figure(f"gate term, {variant} (A)", dict(zip(rows.state, rows.i_gate)),
                                             dict(zip(rows.state, rows.gate_resolution))))
    rows = frame[(frame.cell == cell) & (frame.variant == variants[0])]
    for weighting, units, _ in WEIGHTINGS:
        values = dict(zip(rows.state, rows[units]))
        figures.append(assignment.Figure(f"estimate, {weighting} (units)", values,
                                         {state: ranking.ESTIMATE_TIE * abs(value) for state, value in values.items()}))
    return figures


READING_NAMES = {"words": "own words", "on_level": "on level"}


def rule_text(value):
    return "does not apply" if value is None else "yes" if value else "no"


def stack_text(entry, stacks):
    parts = []
    for group, stack in zip(entry.interchangeable, stacks):
        parts.append(f"{', '.join(group)}: " + (f"{stack.polarity.upper()} stack, {' over '.join(stack.pins)}"
                                                if stack else "no series stack"))
    return "; ".join(parts)


def assignment_lines(kit, corner, record, frame, entries, netlists, sets):
    cells = [name for name in entries if entries[name].interchangeable]
    lines = ["# Pin assignment for stated signal probabilities", "", run_line(kit, corner, record, kit.variants, __name__), "",
             "## Method", "",
             "Each probability set in study/probabilities.toml gives the probability of 1 on each input of each cell "
             "with interchangeable pins. Signal x is the signal stated for pin X, and an assignment lists the signal "
             "on each input in the cell's pin order, so `b a` puts signal b on pin A. Every permutation within each "
             "interchangeable group is an assignment. Inputs are independent, so the probability of a state is the "
             "product of p or 1 − p over the inputs, and the expected value of a figure is the sum over states of "
             "that probability times the state's value. Two assignments differ only through the states whose "
             "probability differs between them, so the resolution of their difference is the sum over states of "
             "that difference in probability times the state's resolution. Where the best assignment beats the next "
             "by less than this resolution, there is no preference. The saving is the worst expected value less the "
             "best.", "",
             "The rule of section 5, guideline 4, of \"Design Techniques for Gate-Leakage Reduction in CMOS "
             "Circuits\" puts the signal with the highest probability on the top-most transistor of the stack and the "
             "others below it in descending order. Read in its own words, the probability is that of 1 for an NMOS "
             "and a PMOS stack alike. Read by the device's on level, a PMOS stack takes the probability of 0 instead. "
             "The rule picks the best when one of the assignments it allows is the best or lies within the "
             "resolution of their difference. For fl_nand2_atop the two assignments are the two pin orders, and `b a` on fl_nand2_atop is "
             "fl_nand2_btop.", "",
             table(["cell", "stacks of the interchangeable pins, top first"],
                   [(cell, stack_text(entries[cell], [assignment.group_stack(netlists[cell], kit, entries[cell], group)
                                                      for group in entries[cell].interchangeable]))
                    for cell in cells]), ""]
    for name, probabilities in sets.items():
        lines += probability_lines(name, {cell: probabilities[cell] for cell in cells}, entries)
        summary, listing, header = [], [], None
        for cell in cells:
            entry = entries[cell]
            figures = assignment_figures(frame, cell, kit.variants)
            _, picks, choices = assignment.cell_choices(entry, netlists[cell], kit, probabilities[cell], figures)
            for choice in choices:
                summary.append((cell, choice.figure, signal_label(choice.best.signals), f"{choice.best.value:.4e}",
                                signal_label(choice.worst.signals), f"{choice.worst.value:.4e}",
                                f"{choice.saving:.3e} ({100 * choice.saving / choice.worst.value:.3g}%)"
                                if choice.worst.value else "0",
                                "yes" if choice.preference else "no preference",
                                rule_text(choice.rule_picks_best["words"]),
                                rule_text(choice.rule_picks_best["on_level"])))
            values = {item.signals: [] for item in choices[0].ordered}
            for choice in choices:
                for item in choice.ordered:
                    values[item.signals].append(f"{item.value:.4e}")
            header = ["cell", "signals", *[choice.figure for choice in choices]]
            for signals in assignment.assignments(entry):
                marks = [READING_NAMES[reading] for reading in assignment.READINGS
                         if picks[reading] is not None and signals in picks[reading]]
                label = signal_label(signals) + (f" (rule, {' and '.join(marks)})" if marks else "")
                listing.append((cell, label, *values[signals]))
        lines += ["### Best and worst", "",
                  table(["cell", "figure", "best", "expected", "worst", "expected", "saving", "preference",
                         "rule picks the best, own words", "rule picks the best, on level"], summary), "",
                  "### Every assignment", "", table(header, listing), ""]
    return lines


def write_study(kit, corner, names=None, cells=None):
    entries, netlists = load_cells(kit, names) if cells is None else cells
    record = current_record(kit, corner, netlists)
    passing = set.intersection(*(set(passing_cells(entries, record, variant)) for variant in kit.variants))
    names = [name for name in entries if name in passing]
    if not names:
        raise ReportError("no cell passes in every variant, so no study report is written")
    frame = study_frame(kit, corner, names)
    found = agreements(frame)
    errors = relative_errors(frame, corner.voltage, kit.variants)
    library = read_library(cell_folder(kit) / "cells.toml") if cells is None else entries
    sets = assignment.read_probabilities(PROBABILITIES, library)
    kept = {name: entries[name] for name in names}
    folder = report_folder(kit, corner)
    folder.mkdir(parents=True, exist_ok=True)
    caption = run_line(kit, corner, record, kit.variants, __name__)
    written = [folder / name for name in ("states.csv", "agreement.md", "assignment.md", "error_gate.png",
                                          "error_total.png")]
    agreement_text = "\n".join(agreement_lines(kit, corner, record, frame, found, errors)) + "\n"
    assignment_text = "\n".join(assignment_lines(kit, corner, record, frame, kept,
                                                 {name: netlists[name] for name in names}, sets)) + "\n"
    states_csv(written[0], frame, caption)
    written[1].write_text(agreement_text)
    written[2].write_text(assignment_text)
    histogram(written[3], errors, "gate term", "Relative error of the estimate against the direct gate term", caption,
              kit.variants)
    histogram(written[4], errors, "p_total", "Relative error of the estimate against p_total", caption, kit.variants)
    for path in written:
        print(f"wrote {path}", flush=True)
    return written
