from datetime import datetime, timezone

from ..report import generator_path, table, write_report
from ..study import commit_name, read_run_record
from . import arcs, step_rule


def difference_text(difference):
    relative = difference.error / abs(difference.fixed) if difference.fixed else float("inf")
    return (f"{difference.error * 1e3:.3f} ps ({relative:.3%}) at {difference.slew:g} ns, {difference.load * 1e3:g} fF, "
            f"{difference.pin} side {difference.side or 'none'}")


def step_rule_lines(kit, corner, command, study_record, record, differences):
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    worst = step_rule.worst_by_table(differences)
    missed = [difference for difference in differences if not difference.passes]
    points = len(record["slews"]) * len(record["loads"])
    sides = len({(difference.pin, difference.side) for difference in differences})
    lines = ["# Step rule of the timing decks", "",
             f"Made by `{command}` at commit {commit_name()} on {date}, kit {kit.name}, corner {corner.name}, on the "
             f"timing record of `{study_record['command']}` at commit {study_record['commit']}. The file is generated "
             f"by {generator_path(__name__)} from that run.", "",
             "## Method", "",
             f"Each point of a timing deck runs at its own maximum step, {arcs.STEP_SHARE:g} times the point's "
             f"expected output edge, held between {arcs.STEP_FLOOR:g} and {arcs.STEP_CEILING:g} ps. The expected edge is the larger of the "
             "load times the slowest growth of the cell's faster output edge, measured between the first two loads "
             f"of the max_capacitance search, and {arcs.INPUT_SHARE:g} times the input slew. The second simulation "
             f"runs every point of {record['cell']}'s refined grid again, for every arc and side state, at a fixed "
             f"maximum step of {step_rule.FIXED_STEP:g} ps, and each delay and slew of the timing record must lie "
             f"within {step_rule.RELATIVE_BOUND:.1%} or {step_rule.ABSOLUTE_BOUND * 1e3:g} ps of it, whichever is "
             "larger.", "",
             "## Result", "",
             f"{record['cell']}: {points} grid points ({len(record['slews'])} slews by {len(record['loads'])} loads) "
             f"for {sides} arcs and side states, {len(differences)} values, faster output edge growing by "
             f"{record['edge_slope']:.4g} ps per fF. {len(missed)} values miss the bound.", ""]
    rows = [(name, difference_text(worst[name]), f"{worst[name].step:g}", f"{worst[name].share:.2f}",
             "passes" if worst[name].passes else "misses") for name in arcs.TABLES]
    lines.append(table(["table", "largest difference", "step there (ps)", "share of the bound", "verdict"], rows))
    steps = sorted({difference.step for difference in differences})
    lines += ["", f"The rule gave steps from {steps[0]:g} to {steps[-1]:g} ps over this grid."]
    if missed:
        lines += ["", "## Misses", ""]
        lines.append(table(["table", "difference"], [(difference.table, difference_text(difference))
                                                     for difference in missed]))
    return lines


def write_step_rule(kit, corner, command, record, differences):
    study_record = read_run_record(kit, corner)
    return write_report(kit, corner, "step_rule.md",
                        step_rule_lines(kit, corner, command, study_record, record, differences))
