from dataclasses import dataclass
from pathlib import Path

from ..jobs import run_jobs
from ..study import load_cells, run_folder, timing_folder
from .arcs import STEP_FLOOR, TABLES, CellTiming, TimingError, maximum_step, read_record, settle_times

RELATIVE_BOUND = 0.005
ABSOLUTE_BOUND = 0.0002
FIXED_STEP = STEP_FLOOR


@dataclass(frozen=True)
class StepDifference:
    pin: str
    side: str
    table: str
    slew: float
    load: float
    step: float
    table_value: float
    fixed: float

    @property
    def error(self):
        return abs(self.table_value - self.fixed)

    @property
    def bound(self):
        return max(RELATIVE_BOUND * abs(self.fixed), ABSOLUTE_BOUND)

    @property
    def share(self):
        return self.error / self.bound

    @property
    def passes(self):
        return self.error <= self.bound


def compare_tables(record, measured):
    slews, loads = record["slews"], record["loads"]
    differences = []
    for (pin, side), points in measured.items():
        tables = record["pins"][pin]["tables"]
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                if (slew, load) not in points:
                    raise TimingError(f"{record['cell']} {pin} with side {side or 'none'}: the second simulation "
                                      f"has no value at slew {slew:g} ns and load {load * 1e3:g} fF")
                step = maximum_step(slew, load, record["edge_slope"])
                for table in TABLES:
                    differences.append(StepDifference(pin, side, table, slew, load, step,
                                                      tables[table][side][row][column],
                                                      points[slew, load].table(table)))
    return differences


def worst_by_table(differences):
    worst = {}
    for difference in differences:
        current = worst.get(difference.table)
        if current is None or (difference.share, difference.slew, difference.load) > \
                (current.share, current.slew, current.load):
            worst[difference.table] = difference
    return worst


def second_simulation(kit, corner, workers=None, folder=None):
    name = kit.step_cell
    entries, netlists = load_cells(kit, [name])
    record = read_record(timing_folder(kit, corner), name)
    if record.get("edge_slope") is None:
        raise TimingError(f"the timing record of {name} holds no edge growth, so the step of its points is unknown; "
                          "run fixedleak study")
    folder = Path(run_folder(kit, corner, "steps") if folder is None else folder)
    cell = CellTiming(kit, corner, entries[name], netlists[name], folder / name)
    cell.max_capacitance = record["max_capacitance"]
    points = [(slew, load) for slew in record["slews"] for load in record["loads"]]
    settles = settle_times([load for _, load in points], cell.max_capacitance)
    jobs = cell.jobs(points, "fixed", settles, [FIXED_STEP] * len(points))
    run_jobs([job for *_, job in jobs], workers)
    measured = {(arc.pin, arc.label): values for arc, values in cell.read(jobs).items()}
    return record, compare_tables(record, measured)
