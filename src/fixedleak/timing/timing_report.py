from collections import Counter

from . import arcs
from ..report import current_record, run_line, table, write_report
from ..study import load_cells, timing_folder


def error_text(error):
    return (f"{100 * error['relative']:.2f}% ({error['error'] * 1e3:.2f} ps) at {error['slew']:g} ns, "
            f"{error['load'] * 1e3:g} fF")


def shares_text(shares):
    words = [f"{share:g}" for share in shares]
    return ", ".join(words[:-1]) + " and " + words[-1]


def timing_lines(kit, corner, record, records, title="Timing views of the own cells", generator=__name__):
    lines = [f"# {title}", "", run_line(kit, corner, record, ("shipped",), generator), "",
             "## Method", "",
             "Each arc and side state is one deck that ramps its input up and down at every point of the grid, "
             "with delays from 50% to 50% and slews from 20% to 80%, and a ramp whose whole swing takes the slew over "
             f"{arcs.SWING:g}. The loads run from {arcs.FIRST_LOAD * 1e3:g} fF, geometric in "
             f"{arcs.LOAD_POINTS} points, up to max_capacitance, the load at which the slower output slew of the "
             f"slowest arc reaches {arcs.SLEW_LIMIT:g} ns at an input slew of {arcs.SLEW_LIMIT:g} ns, rounded "
             f"down to {arcs.LOAD_STEP * 1e3:g} fF. Each grid cell is simulated at its centre, and each grid "
             f"line at {shares_text(arcs.LINE_SHARES)} of every interval of the other axis and at "
             f"{shares_text(arcs.LAST_SHARES)} of its last interval, and the table's bilinear value must lie within "
             f"{arcs.RELATIVE_MISS:.0%} or {arcs.ABSOLUTE_MISS * 1e3:g} ps of the simulation. For each point at "
             f"{shares_text(sorted({across for across, _ in arcs.INSIDE_SHARES}))} of both intervals of a cell, the "
             "errors of the four grid lines around it, each taken straight across the cell, sum to an estimate, and "
             f"where that passes {arcs.ESTIMATE_SHARE:g} of this bound for any arc and table the point is simulated "
             "and checked as well. Where a check point misses, the "
             "worst missed point's slew and load join the grid, at most "
             f"{arcs.ADDED_LIMIT} points per axis. An arc that still misses is left out of the Liberty. The error "
             "below is the check point whose error is the largest share of that bound. The tables hold at each "
             "point the slowest side state. Pin capacitance is the charge that the input source delivers over each "
             "edge, over the supply voltage, at the first grid point, the largest over side states.", "",
             "## Grids and capacitances", ""]
    rows = []
    for name, data in records.items():
        caps = "; ".join(f"{pin} {data['pins'][pin]['rise_capacitance'] * 1e3:.4g} / "
                         f"{data['pins'][pin]['fall_capacitance'] * 1e3:.4g}" for pin in data["pins"])
        rows.append((name, f"{len(data['slews'])} by {len(data['loads'])}",
                     f"{data['added']['slew']} and {data['added']['load']}", f"{data['max_capacitance'] * 1e3:.1f}",
                     caps))
    lines.append(table(["cell", "grid (slews by loads)", "added slews and loads", "max_capacitance (fF)",
                        "rise / fall capacitance (fF)"], rows))
    lines += ["", "## Error between the grid points", "",
              "The unseen-point figure of each arc and table, before and after refinement.", ""]
    rows = []
    for name, data in records.items():
        for pin, arc in data["pins"].items():
            for table_name in arcs.TABLES:
                rows.append((name, pin, table_name, error_text(arc["before"][table_name]),
                             error_text(arc["after"][table_name]), "left out" if arc["left_out"] else "written"))
    lines.append(table(["cell", "pin", "table", "worst before refinement", "worst after refinement", "arc"], rows))
    lines += ["", "## Side states", "",
              "Where an arc has more than one side state, the number of table points that each side state set.", ""]
    rows = []
    for name, data in records.items():
        for pin, arc in data["pins"].items():
            if len(arc["sides"]) < 2:
                continue
            for table_name in arcs.TABLES:
                _, winners = arcs.slowest(arc["tables"][table_name])
                counts = Counter(label for row in winners for label in row)
                side = " ".join(arc["side_pins"])
                rows.append((name, pin, table_name, ", ".join(f"{side} = {label}: {counts.get(label, 0)}"
                                                              for label in arc["sides"])))
    lines.append(table(["cell", "pin", "table", "points set"], rows) if rows else "No arc has more than one side state.")
    return lines


def write_timing(kit, corner, names=None):
    entries, netlists = load_cells(kit, names)
    record = current_record(kit, corner, netlists)
    records = {name: arcs.read_record(timing_folder(kit, corner), name) for name in entries}
    return write_report(kit, corner, "timing.md", timing_lines(kit, corner, record, records))
