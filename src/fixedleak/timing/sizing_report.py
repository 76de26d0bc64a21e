from datetime import datetime, timezone

from . import sizing
from ..report import corner_note, generator_path, table, write_report
from ..study import commit_name


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def search_rows(result, reference_width, grid):
    return [(sizing.width_text(width, grid), f"{width / reference_width:.3f}", picoseconds(step.rise),
             picoseconds(step.fall), f"{step.mismatch:.2%}") for width, step in sorted(result.steps)]


def delay_lines(delays):
    rows = []
    for name, pin, side, found in delays:
        label = " ".join(f"{other}={int(level)}" for other, level in side.items()) or "none"
        rows.append((name, pin, label, picoseconds(found.rise), picoseconds(found.fall)))
    summary = [(name, picoseconds(worst.rise), picoseconds(worst.fall), f"{worst.mismatch:.2%}")
               for name, worst in sizing.worst_delays(delays).items()]
    return [table(("cell", "worst rise (ps)", "worst fall (ps)", "difference"), summary), "",
            table(("cell", "input", "other inputs", "rise (ps)", "fall (ps)"), rows)]


def width_rows(netlists):
    rows = []
    for name in sizing.REFERENCE_WIDTHS + tuple(sizing.SIZED_CELLS):
        widths = sorted({(device.polarity, device.width) for device in netlists[name].transistors})
        rows.append((name, ", ".join(f"{width:g}" for polarity, width in widths if polarity == "nmos"),
                     ", ".join(f"{width:g}" for polarity, width in widths if polarity == "pmos")))
    return rows


def corner_lines(kit, corner, command, netlists, delays):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    first = kit.first_corner
    return [f"# Delays of the sized cells at {corner.name}", "",
            f"Made by `{command}` at commit {commit_name()} on {date}, kit {kit.name}, corner {corner.name} "
            f"({corner.temperature:g} °C, {corner.voltage:g} V), the kit's models as shipped. The file is generated "
            f"by {generator_path(__name__)} from that run." + corner_note(kit, corner), "",
            "## Widths", "",
            f"A cell has one netlist, so the widths are those that the sizing found at {first.name} and are not "
            "searched again. The committed netlists hold them.", "",
            table(("cell", "NMOS W (µm)", "PMOS W (µm)"), width_rows(netlists)), "",
            "## Delays", "",
            f"Each cell drives {sizing.FAN_OUT} reference inverters, and its input ramps over the whole swing in "
            f"{sizing.RAMP * 1e12:g} ps. Every input is switched in every state of the other inputs that lets it "
            "move the output, and the delays are taken from 50% of the input to 50% of the output. The difference "
            f"of rise and fall is a result at this corner and has no bound here.", ""] + delay_lines(delays)


def sizing_lines(kit, corner, command, results, netlists, delays):
    minimum = kit.minimum_width
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    inverter = results[sizing.REFERENCE_CELL]
    grid = f"on a {kit.width_grid:g} µm grid between {sizing.BRACKET[0]:g} and {sizing.BRACKET[1]:g} times"
    lines = [f"# Sizing of the reference inverter and the sized cells", "",
             f"Made by `{command}` at commit {commit_name()} on {date}, kit {kit.name}, corner {corner.name} "
             f"({corner.temperature:g} °C, {corner.voltage:g} V), the kit's models as shipped. The file is generated "
             f"by {generator_path(__name__)} from that run.", "",
             "## Reference inverter", "",
             f"The reference inverter has an NMOS of W {minimum:g} µm and drives {sizing.FAN_OUT} copies of itself. "
             f"Its input ramps over the whole swing in {sizing.RAMP * 1e12:g} ps, once up and once down, and the delays "
             "are taken from 50% of the input to 50% of the output. The PMOS width is searched by bisection "
             f"{grid} the NMOS width, and the grid point with the smaller difference is kept. Rise and fall agree when their "
             f"difference is at most {sizing.TOLERANCE:.0%} of their mean.", ""]
    lines += [table(("PMOS W (µm)", "β", "rise (ps)", "fall (ps)", "difference"), search_rows(inverter, minimum, kit.width_grid)), ""]
    lines += [f"β is {inverter.width / inverter.other_width:.4g}: a PMOS of W {inverter.width:g} µm gives "
              f"{picoseconds(inverter.delays.rise)} ps rise and {picoseconds(inverter.delays.fall)} ps fall, "
              f"{inverter.delays.mismatch:.2%} apart.", "",
              "## Sized cells", "",
              "Each sized cell keeps the reference inverter's width in its parallel devices, and the width of its "
              f"series devices is searched by bisection {grid} the reference inverter's width of the same type. A width is judged by the worst rise and the worst fall "
              "over every input and every state of the other inputs that lets it move the output, with the "
              "inverter's load and ramp.", ""]
    for name in sizing.SIZED_CELLS:
        result = results[name]
        polarity = result.polarity.upper()
        reference_width = inverter.widths[result.polarity]
        lines += [f"### {name}", "", table((f"{polarity} W (µm)", "times the reference", "worst rise (ps)",
                                            "worst fall (ps)", "difference"), search_rows(result, reference_width, kit.width_grid)),
                  "", f"The series {polarity} takes W {result.width:g} µm, with a worst rise of "
                      f"{picoseconds(result.delays.rise)} ps and a worst fall of {picoseconds(result.delays.fall)} ps, "
                      f"{result.delays.mismatch:.2%} apart.", ""]
    lines += ["The committed netlists were read and hold these widths.", ""]
    lines += [table(("cell", "NMOS W (µm)", "PMOS W (µm)"), width_rows(netlists)), ""]
    lines += ["## Delays", "",
              f"Each cell drives {sizing.FAN_OUT} reference inverters with the same ramp. Every input is switched "
              "in every state of the other inputs that lets it move the output. The worst rise and fall are the "
              "largest over these runs.", ""]
    lines += delay_lines(delays)
    return lines


def write_sizing(kit, corner, command, results, netlists, delays):
    if not kit.is_first(corner):
        return write_report(kit, corner, "sizing.md", corner_lines(kit, corner, command, netlists, delays))
    return write_report(kit, corner, "sizing.md", sizing_lines(kit, corner, command, results, netlists, delays))
