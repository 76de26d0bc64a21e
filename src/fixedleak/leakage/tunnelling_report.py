from collections import Counter

from . import devices
from ..decks import GMIN_STEPS
from ..report import (ReportError, amps, current_record, estimate_tables, largest_row, per_device_tables, percent,
                      ratio, run_line, table, volts, write_report)
from ..study import estimate_fit, load_cells, passing_cells, read_device_tables, read_states
from .tunnelling import PSP_GATE_PARAMETERS, cell_bins, overlay_changes, psp_bindings

COEFFICIENTS = ("toxe", "aigc", "bigc", "cigc", "aigsd", "bigsd", "cigsd", "aigbacc", "bigbacc", "cigbacc",
                "aigbinv", "bigbinv", "cigbinv", "eigbinv", "nigc", "nigbinv", "nigbacc", "dlcig")
# the PSP channel and overlap pre-factors, of which a card that carries gate current has at least one above zero
PRE_FACTORS = ("iginvlw", "igovw")


def coefficient_lines(bins):
    cards = {}
    for row in bins:
        cards.setdefault(row["card"], row["parameters"])
    names = sorted(cards)
    lines = ["", "Gate-current coefficients of these cards as shipped. The overlay changes none of them except the "
             "exponents that the next section lists.", ""]
    lines.append(table(["key", *names], [(key, *(cards[name].get(key, "absent") for name in names))
                                         for key in COEFFICIENTS]))
    return lines


def bins_section(kit, bins):
    rows = {}
    for row in bins:
        key = (row["model"], row["w"], row["l"], row["card"], row["igcmod"], row["igbmod"])
        rows.setdefault(key, set()).add(row["cell"])
    lines = ["## Bins and their flags", "",
             "Each device binds one card of the kit's model file, chosen by its W and L as ngspice 45 chooses it. "
             "The flags are read from that card as shipped.", ""]
    lines.append(table(["device", "W (µm)", "L (µm)", "card", "igcmod", "igbmod", "cells"],
                       [(model, f"{width:g}", f"{length:g}", card, f"{igcmod:g}", f"{igbmod:g}", ", ".join(sorted(cells)))
                        for (model, width, length, card, igcmod, igbmod), cells in sorted(rows.items())]))
    return lines + coefficient_lines(bins)


def overlay_section(kit):
    _, changes = overlay_changes(kit)
    binding = kit.resolve(kit.model_binding)
    counts = Counter((change.device, change.key, change.old, change.new) for change in changes)
    lines = ["## The tunnelling overlay", "",
             f"The tunnelling variant runs the same model section with {binding.name} replaced by a copy written "
             f"under build/models/ at run time. In the copy, every card of the kit's devices has igcmod and igbmod "
             "set to 1, and every gate-current exponent that BSIM4 refuses at zero with its switch on is set to its "
             "BSIM4 default. These are all the changes.", ""]
    lines.append(table(["device", "key", "shipped", "overlay", "cards changed"],
                       [(device, key, old, new, count) for (device, key, old, new), count in sorted(counts.items())]))
    return lines


def size_list(values):
    texts = [f"{value:.2f}" for value in values]
    return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " and " + texts[-1]


def fit_section(kit, tables, fits, source):
    grid = kit.fit_grid
    lines = ["## Single devices, k_p and I_unit", "",
             f"Each device type is biased in strong inversion, at threshold and off, at W {size_list(grid.widths)} µm "
             f"and L {size_list(grid.lengths)} µm. The strong-inversion gate current of each type is fitted as a line "
             f"through the origin in W·L. The size outside the fit grid, W {grid.outside[0]:.2f} µm by "
             f"L {grid.outside[1]:.2f} µm, is simulated too, and the relative distance of its current from "
             "the line is the error of W·L weighting. That error is a study result with no bound. It measures the "
             "paper's assumption that gate current follows W·L, not the project's fit.", ""]
    rows = []
    for variant in kit.variants:
        fit = fits[variant]
        if fit.defined:
            rows.append((variant, f"{fit.k_p:.4g}", amps(fit.i_unit), amps(fit.i_unit_simulated)))
        else:
            rows.append((variant, fit.reason, "not defined", "not defined"))
    lines.append(table(["variant", "k_p", "I_unit, fitted (A)", "I_unit, simulated (A)"], rows))
    lines += ["", table(["variant", "type", "slope (A/µm²)", "RMS residual", "largest residual",
                         "error of W·L weighting"],
                        [(variant, polarity, f"{fits[variant].fits[polarity].slope:.4g}",
                          percent(fits[variant].fits[polarity].rms_residual),
                          f"{percent(fits[variant].fits[polarity].largest_residual)} at W "
                          f"{fits[variant].fits[polarity].largest_size[0]:g} L {fits[variant].fits[polarity].largest_size[1]:g}",
                          percent(fits[variant].weighting_errors[polarity]))
                         for variant in kit.variants if fits[variant].defined for polarity in devices.POLARITIES])]
    # the bias is that of the variant that k_p and I_unit come from
    minimum = tables[source]
    minimum = minimum[(minimum.width == kit.minimum_width) & (minimum.length == kit.minimum_length)]
    lines += ["", f"Gate current of a minimum device (W {kit.minimum_width:g} µm, L {kit.minimum_length:g} µm) "
                  "in each region, with its bias:", ""]
    rows = []
    for row in minimum.itertuples():
        currents = []
        for variant in kit.variants:
            other = tables[variant]
            match = other[(other.polarity == row.polarity) & (other.width == row.width)
                          & (other.length == row.length) & (other.region == row.region)]
            if len(match) != 1:
                raise ReportError(f"no {variant} row for {row.polarity} {row.region} at the minimum size")
            currents.append(amps(match.iloc[0].i_gate))
        rows.append((row.polarity, row.region, volts(row.v_gs), volts(row.v_ds), *currents))
    lines.append(table(["type", "region", "V_GS (V)", "V_DS (V)", *(f"I_G {variant} (A)" for variant in kit.variants)],
                       rows))
    return lines


def gate_section(states):
    merged = states["shipped"].merge(states["tunnelling"], on=["cell", "state"], suffixes=("_shipped", "_tunnelling"))
    rows = [(row.cell, row.state, amps(row.i_gate_shipped), amps(row.i_gate_tunnelling), f"{row.p_total_shipped:.4e}",
             f"{row.p_total_tunnelling:.4e}", f"{row.resolution_shipped:.2e}")
            for row in merged.itertuples()]
    lines = ["## Gate term of every state", "",
             "The gate term is the sum over devices of the magnitude of the gate probe current. p_total is the power "
             "of every source at the state's operating point, and the resolution is its change between the gmin "
             "sweeps of the shipped run, at least 1e-4 of p_total.", ""]
    lines.append(table(["cell", "state", "gate term shipped (A)", "gate term tunnelling (A)", "p_total shipped (W)",
                        "p_total tunnelling (W)", "resolution (W)"], rows))
    return lines, merged


def estimate_section(estimates, states, source):
    merged = estimates.merge(states[source][["cell", "state", "i_gate"]], on=["cell", "state"])
    lines = ["## Estimate of every state", "",
             "Units count the strongly inverted devices, each weighted by its W·L over the minimum NMOS's and by k_p "
             "for a PMOS. The size-exact units weight each device by its own single-device gate current over the "
             "minimum NMOS's. The absolute estimate is the units times I_unit. The direct gate term is from the "
             f"{source} run.", ""]
    lines.append(table(["cell", "state", "units", "estimate (A)", "size-exact units", "size-exact estimate (A)",
                        "direct gate term (A)", "estimate over direct", "size-exact over direct"],
                       [(row.cell, row.state, f"{row.units:.4g}", amps(row.estimate), f"{row.exact_units:.4g}",
                         amps(row.exact_estimate), amps(row.i_gate), ratio(row.estimate, row.i_gate),
                         ratio(row.exact_estimate, row.i_gate))
                        for row in merged.itertuples()]))
    return lines


def channel_section(channels, per_device, source, voltage):
    merged = channels.merge(per_device[source], on=["cell", "state", "device"], suffixes=("", "_direct"))
    if len(merged) != len(channels):
        raise ReportError("the classifier's devices and the direct run's devices differ")
    lines = ["## Channel state and bias of every device", "",
             f"The channel state is the classifier's. V_GS, V_DS and the gate probe current are from the {source} "
             f"run, with the sign of an NMOS (a PMOS in strong inversion shows V_GS near −{voltage:g} V).", ""]
    lines.append(table(["cell", "state", "device", "channel", "V_GS (V)", "V_DS (V)", "I_G (A)"],
                       [(row.cell, row.state, row.device, row.channel, volts(row.v_gs), volts(row.v_ds),
                         amps(abs(row.i_g))) for row in merged.itertuples()]))
    return lines


def shared_coefficients(bins):
    cards = {}
    for row in bins:
        cards.setdefault(row["polarity"], {})[row["card"]] = row["parameters"]
    if set(cards) != {"nmos", "pmos"}:
        return []
    return [key for key in COEFFICIENTS
            if len({parameters.get(key) for group in cards.values() for parameters in group.values()}) == 1]


def summary_section(kit, bins, tables, fits, merged):
    flags = sorted({(row["igcmod"], row["igbmod"]) for row in bins})
    shipped_devices = tables["shipped"].i_gate.abs().max()
    shipped_states = merged.i_gate_shipped.abs().max()
    fit = fits["tunnelling"]
    lines = ["## Summary", ""]
    lines.append(f"As shipped, the bins that the cells bind carry (igcmod, igbmod) = "
                 f"{', '.join(f'({igcmod:g}, {igbmod:g})' for igcmod, igbmod in flags)}. "
                 f"The largest gate probe current is {amps(shipped_devices)} A over the single-device runs and "
                 f"{amps(shipped_states)} A over every state of every cell. The fit of k_p and I_unit for the shipped "
                 f"models is {'defined' if fits['shipped'].defined else 'not defined'}.")
    if not fit.defined:
        return lines
    largest = largest_row(merged, merged.i_gate_tunnelling)
    change = (merged.p_total_tunnelling - merged.p_total_shipped).abs()
    worst = largest_row(merged, change / merged.p_total_shipped)
    inside = int(change.le(merged.resolution_shipped).sum())
    errors = [f"{percent(fit.weighting_errors[polarity])} for the {polarity.upper()}"
              for polarity in devices.POLARITIES]
    shared = shared_coefficients(bins)
    outside = f"W {kit.fit_grid.outside[0]:.2f} µm by L {kit.fit_grid.outside[1]:.2f} µm"
    lines += ["", f"With the overlay, a minimum NMOS in strong inversion draws {amps(fit.i_unit_simulated)} A of gate "
              f"current. The fitted I_unit is {amps(fit.i_unit)} A and k_p is {fit.k_p:.3g}. The error of W·L "
              f"weighting at {outside}, outside the fit grid, is {' and '.join(errors)}, positive where the "
              "simulated gate current lies above the fitted line. It is a study result with no bound."]
    if shared:
        lines += ["", f"The NMOS and PMOS cards that the cells bind carry the same {', '.join(shared)}. k_p here "
                  "is what these shared coefficients give with each type's own oxide thickness and bias."]
    lines += ["", f"The largest gate term is {amps(largest.i_gate_tunnelling)} A, in {largest.cell} state "
              f"{largest.state}, whose p_total is {largest.p_total_tunnelling:.4e} W. p_total differs between the "
              f"variants by at most {percent((change / merged.p_total_shipped).max())} "
              f"({worst.cell} state {worst.state}). In {inside} of {len(merged)} states the difference lies inside "
              "the shipped run's resolution, so the gate term is read from the gate probes and not from p_total."]
    return lines


def card_text(text):
    if text is None:
        return "absent"
    text = text.strip().strip("'{}").strip()
    return text if is_number(text) else f"`{text}`"


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def psp_cards_section(kit, bindings):
    binding = kit.resolve(kit.model_binding)
    cards, sizes = {}, {}
    for row in bindings:
        card = row["card"]
        cards.setdefault(card.name, card)
        key = (row["model"], row["w"], row["l"], card.name)
        sizes.setdefault(key, (set(), row["values"]))[0].add(row["cell"])
    files = sorted({card.path.name for card in cards.values()})
    names = sorted(cards)
    lines = ["## Model cards and their gate-current parameters", "",
             f"Each device is an instance of its subcircuit in {binding.name}, which chooses a PSP 103 card by its "
             "`.if` branches on the instance's parameters. The branches are taken here as ngspice takes them, for "
             f"the W, L and diffusion geometry of each device. The cards are in {' and '.join(files)}, which the "
             "subcircuits include.", ""]
    lines.append(table(["device", "W (µm)", "L (µm)", "card", "cells"],
                       [(model, f"{width:g}", f"{length:g}", name, ", ".join(sorted(cells)))
                        for (model, width, length, name), (cells, _) in sorted(sizes.items())]))
    lines += ["", "These are the parameters of PSP 103.6 that set the gate current when the card selects the "
                  "global geometry model (swgeo 1), with their values as the cards give them. The default is the one "
                  "in the PSP 103.6 model code that the kit ships, which applies where a card gives no value.", ""]
    lines.append(table(["parameter", "meaning", "default", *names],
                       [(key, meaning, default, *(card_text(cards[name].text(key)) for name in names))
                        for key, (meaning, default) in PSP_GATE_PARAMETERS.items()]))
    symmetric = all(values.get("swjunasym", 0.0) == 0 for _, (_, values) in sizes.items())
    if symmetric:
        lines += ["", "swjunasym is 0 in every card, so the drain side takes the source side's values, and igovdw, "
                      "toxovdo, lovd and novdo do not act."]
    expressions = [key for key in PSP_GATE_PARAMETERS
                   if any(cards[name].text(key) is not None and not is_number(cards[name].text(key).strip("'{} "))
                          for name in names)]
    if expressions:
        lines += ["", f"{', '.join(expressions)} are expressions in the instance's parameters and the model section's "
                      ".param values. Their value at each size that the cells bind is:", ""]
        lines.append(table(["device", "W (µm)", "L (µm)", *expressions],
                           [(model, f"{width:g}", f"{length:g}",
                             *(f"{values[key]:.5g}" if key in values else "absent" for key in expressions))
                            for (model, width, length, _), (_, values) in sorted(sizes.items())]))
    return lines


def line_rows(single, fit, kit):
    strong = single[single.region == "strong"]
    grid = set(devices.fit_grid(kit))
    rows = []
    for polarity in devices.POLARITIES:
        slope = fit.fits[polarity].slope
        for width, length in devices.fit_grid(kit) + [kit.fit_grid.outside]:
            match = strong[(strong.polarity == polarity) & (strong.width == width) & (strong.length == length)]
            if len(match) != 1:
                raise ReportError(f"no strong-inversion row for {polarity} W {width:g} L {length:g}")
            simulated = float(match.iloc[0].i_gate)
            line = slope * width * length
            rows.append((polarity, f"{width:g}", f"{length:g}", "fit" if (width, length) in grid else "outside",
                         amps(simulated), amps(line), f"{simulated / line:.3f}"))
    return rows


def psp_fit_lines(kit, tables, fits, source):
    fit = fits[source]
    strong = tables[source][tables[source].region == "strong"]
    lines = ["", "The strong-inversion gate current of each size against the fitted line. A ratio of 1 lies on the "
                 "line. The residual of the fit is the simulated current less the line, over the simulated current, "
                 "and the error of W·L weighting at the outside size is the simulated current less the line, over "
                 "the line.", ""]
    lines.append(table(["type", "W (µm)", "L (µm)", "size", "simulated (A)", "fitted line (A)", "simulated over line"],
                       line_rows(tables[source], fit, kit)))
    lines += ["", f"Both gmin sweeps run, at {GMIN_STEPS[0]:g} and {GMIN_STEPS[1]:g}. `option gmin` does not reach "
                  "the channel of these PSP cards, so the agreement of the sweeps is not informative and is not "
                  "counted as a check. The strong-inversion gate currents moved between them by at most "
                  f"{amps(float(strong.gate_gmin_change.max()))} A."]
    return lines


def weight_section(kit, tables, fit, source):
    strong = tables[source][tables[source].region == "strong"]
    minimum = kit.minimum_width * kit.minimum_length
    lines = ["## Weights of every size", "",
             "Every size of the single-device run, the fit grid, the outside size and the sizes that the cells use. "
             "The paper's weight is W·L over the minimum NMOS's, times k_p for a PMOS. The size-exact weight is the "
             "size's own strong-inversion gate current over the minimum NMOS's, as the estimate uses it.", ""]
    rows = []
    for row in strong.sort_values(["polarity", "length", "width"]).itertuples():
        paper = row.width * row.length / minimum * (fit.k_p if row.polarity == "pmos" else 1.0)
        exact = fit.weights[row.polarity, float(row.width), float(row.length)]
        rows.append((row.polarity, f"{row.width:g}", f"{row.length:g}", amps(row.i_gate), f"{paper:.4g}",
                     f"{exact:.4g}", f"{exact / paper:.3f}"))
    lines.append(table(["type", "W (µm)", "L (µm)", "I_G strong (A)", "paper weight", "size-exact weight",
                        "size-exact over paper"], rows))
    return lines


def shipped_gate_section(states, voltage):
    frame = states.copy()
    frame["share"] = frame.i_gate * voltage / frame.p_total
    lines = ["## Gate term of every state", "",
             "The gate term is the sum over devices of the magnitude of the gate probe current. p_total is the power "
             "of every source at the state's operating point. The share is the gate term at the supply voltage over "
             "p_total.", ""]
    lines.append(table(["cell", "state", "gate term (A)", "p_total (W)", "share of p_total"],
                       [(row.cell, row.state, amps(row.i_gate), f"{row.p_total:.4e}", percent(row.share))
                        for row in frame.itertuples()]))
    return lines, frame


def psp_summary_section(kit, bindings, fits, source, frame):
    fit = fits[source]
    cards = sorted({row["card"].name for row in bindings})
    silent = sorted({row["card"].name for row in bindings if row["values"].get("swigate", 0.0) != 1
                     or not any(row["values"].get(key, 0.0) > 0 for key in PRE_FACTORS)})
    if silent:
        raise ReportError(f"card {', '.join(silent)} carries no gate current as shipped (swigate is not 1, or "
                          f"{' and '.join(PRE_FACTORS)} are not above zero), so the shipped variant alone cannot "
                          "give k_p and I_unit")
    positive = [key for key in PRE_FACTORS if all(row["values"].get(key, 0.0) > 0 for row in bindings)]
    largest = largest_row(frame, frame.i_gate)
    least = largest_row(frame, -frame.share)
    most = largest_row(frame, frame.share)
    outside = f"W {kit.fit_grid.outside[0]:.2f} µm by L {kit.fit_grid.outside[1]:.2f} µm"
    errors = [f"{percent(fit.weighting_errors[polarity])} for the {polarity.upper()}" for polarity in devices.POLARITIES]
    residuals = [f"{percent(fit.fits[polarity].rms_residual)} for the {polarity.upper()}"
                 for polarity in devices.POLARITIES]
    positive = " and ".join(positive) or " or ".join(PRE_FACTORS)
    lines = ["## Summary", "",
             f"The cells' devices bind the PSP 103 cards {' and '.join(cards)}. As shipped, each of them has "
             f"swigate 1 and a positive {positive} at every size that the cells use, so the kit's models carry gate "
             f"tunnelling. No overlay is used on {kit.name}, because the shipped cards carry gate current, and the "
             f"study runs one variant, {source}.", "",
             f"A minimum NMOS in strong inversion draws {amps(fit.i_unit_simulated)} A of gate current. The fitted "
             f"I_unit is {amps(fit.i_unit)} A and k_p is {fit.k_p:.3g}. The RMS residual of the fit is "
             f"{' and '.join(residuals)}. The error of W·L weighting at {outside}, outside the fit grid, is "
             f"{' and '.join(errors)}, positive where the simulated gate current lies above the fitted line. It is a "
             "study result with no bound.", "",
             f"The largest gate term is {amps(largest.i_gate)} A, in {largest.cell} state {largest.state}, whose "
             f"p_total is {largest.p_total:.4e} W. At the supply voltage the gate term is between "
             f"{percent(least.share)} ({least.cell} state {least.state}) and {percent(most.share)} ({most.cell} state "
             f"{most.state}) of p_total."]
    return lines


def write_tunnelling(kit, corner, names=None, cells=None):
    entries, netlists = load_cells(kit, names) if cells is None else cells
    record = current_record(kit, corner, netlists)
    passing = set.intersection(*(set(passing_cells(entries, record, variant)) for variant in kit.variants))
    names = [name for name in entries if name in passing]
    left_out = [name for name in entries if name not in passing]
    states = {variant: read_states(kit, corner, names, variant) for variant in kit.variants}
    tables = read_device_tables(kit, corner)
    fits, source = estimate_fit(kit, corner)
    estimates, channels = estimate_tables(kit, corner, names)
    lines = [f"# Gate tunnelling in the {kit.name} models", "", run_line(kit, corner, record, kit.variants, __name__), ""]
    if left_out:
        lines += [f"The state run of {', '.join(left_out)} missed a check in at least one variant, so the tables "
                  "below leave it out. The miss and its measured error stand in signoff/pending.", ""]
    if kit.model_family == "psp103":
        bindings = psp_bindings(kit, corner, netlists)
        gate_lines, frame = shipped_gate_section(states[source], corner.voltage)
        lines += psp_summary_section(kit, bindings, fits, source, frame) + [""]
        lines += psp_cards_section(kit, bindings) + [""]
        lines += fit_section(kit, tables, fits, source) + psp_fit_lines(kit, tables, fits, source) + [""]
        lines += weight_section(kit, tables, fits[source], source) + [""]
    else:
        gate_lines, merged = gate_section(states)
        bins = cell_bins(kit, netlists)
        lines += summary_section(kit, bins, tables, fits, merged) + [""]
        lines += bins_section(kit, bins) + [""]
        lines += overlay_section(kit) + [""]
        lines += fit_section(kit, tables, fits, source) + [""]
    lines += gate_lines + [""]
    lines += estimate_section(estimates, states, source) + [""]
    lines += channel_section(channels, per_device_tables(kit, corner, names), source, corner.voltage)
    return write_report(kit, corner, "tunnelling.md", lines)
