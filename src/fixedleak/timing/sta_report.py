import re
from dataclasses import dataclass

EDGES = {"^": "rise", "v": "fall"}
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
BEGIN = re.compile(r"^path (\d+) begins$")
END = re.compile(r"^path (\d+) ends$")
POINT = re.compile(rf"^\s*((?:{NUMBER}\s+){{1,5}})([\^v])\s+(\S+)\s+\((\w+)\)$")
EXTERNAL = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+input external delay$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
HEADINGS = (re.compile(r"^Path Group: unconstrained$"), re.compile(r"^Path Type: max$"),
            re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$"), re.compile(r"^-+$"),
            re.compile(r"^\(Path is unconstrained\)$"), re.compile(r"^\s*$"))
ANNOTATION_BEGIN = "annotation begins"
ANNOTATION_END = "annotation ends"
ANNOTATION_ROW = re.compile(r"^\s*([a-z][a-z ]*[a-z])?\s+(\d+)\s+(\d+)\s+(\d+)$")
ANNOTATION_HEADINGS = (re.compile(r"^\s*Not\s*$"), re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated$"),
                       re.compile(r"^-+$"), re.compile(r"^\s*$"))


class PathError(Exception):
    pass


@dataclass(frozen=True)
class PathEntry:
    number: int
    design: str
    start: str
    edge: str
    end: str
    timed: bool = True

    @property
    def name(self):
        return f"path {self.number} ({self.design} {self.start} {self.edge} to {self.end})"


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    input_edge: str
    output_edge: str
    slew: float
    load: float
    delay: float

    @property
    def table(self):
        return TABLES[self.output_edge]


@dataclass(frozen=True)
class TimedPath:
    entry: PathEntry
    stages: tuple
    arrival: float
    end_edge: str
    end_slew: float


def split_blocks(text, where):
    blocks, annotation, current, lines = {}, None, None, []
    for line in text.splitlines():
        begin, end = BEGIN.match(line), END.match(line)
        if current is None:
            if begin:
                current, lines = ("path", int(begin.group(1))), []
            elif line == ANNOTATION_BEGIN:
                current, lines = ("annotation", None), []
            elif line.strip():
                raise PathError(f"{where}: unparsed line '{line}'")
            continue
        if current[0] == "path" and end:
            if int(end.group(1)) != current[1]:
                raise PathError(f"{where}: path {current[1]} ends as path {end.group(1)}")
            if current[1] in blocks:
                raise PathError(f"{where}: path {current[1]} is reported twice")
            blocks[current[1]] = lines
            current = None
        elif current[0] == "annotation" and line == ANNOTATION_END:
            if annotation is not None:
                raise PathError(f"{where}: the annotation is reported twice")
            annotation, current = lines, None
        elif begin or line == ANNOTATION_BEGIN:
            raise PathError(f"{where}: a block begins inside another: '{line}'")
        else:
            lines.append(line)
    if current is not None:
        raise PathError(f"{where}: the report ends inside {'path ' + str(current[1]) if current[1] else 'the annotation'}")
    return blocks, annotation


def parse_path(lines, entry, where):
    where = f"{where}: {entry.name}"
    if any(line.strip() == "No paths found." for line in lines):
        raise PathError(f"{where}: OpenSTA found no such path")
    starts = [line for line in lines if line.startswith("Startpoint:")]
    ends = [line for line in lines if line.startswith("Endpoint:")]
    if starts != [f"Startpoint: {entry.start} (input port)"] or ends != [f"Endpoint: {entry.end} (output port)"]:
        raise PathError(f"{where}: the report names {starts or ['no startpoint']} and {ends or ['no endpoint']}")
    points, arrival, external = [], None, None
    for line in lines:
        if line in starts or line in ends or any(pattern.match(line) for pattern in HEADINGS):
            continue
        match = EXTERNAL.match(line)
        if match:
            if external is not None or points:
                raise PathError(f"{where}: the input external delay is out of place")
            external = (float(match.group(1)), float(match.group(2)), EDGES[match.group(3)])
            continue
        match = ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise PathError(f"{where}: two data arrival times")
            arrival = float(match.group(1))
            continue
        match = POINT.match(line)
        if match:
            numbers = [float(word) for word in match.group(1).split()]
            points.append((numbers, EDGES[match.group(2)], match.group(3), match.group(4)))
            continue
        raise PathError(f"{where}: unparsed line '{line}'")
    if external is None or arrival is None or len(points) < 3:
        raise PathError(f"{where}: the report is truncated (no input external delay, arrival or points)")
    if external != (0.0, 0.0, entry.edge):
        raise PathError(f"{where}: the input external delay is {external[:2]} at a {external[2]}, not 0 at a {entry.edge}")
    first, last = points[0], points[-1]
    if (len(first[0]), first[1], first[2], first[3]) != (5, entry.edge, entry.start, "in"):
        raise PathError(f"{where}: the first point is not {entry.start} (in) at a {entry.edge}")
    if (len(last[0]), last[2], last[3]) != (3, entry.end, "out"):
        raise PathError(f"{where}: the last point is not {entry.end} (out)")
    stages = []
    middle = points[1:-1]
    if len(middle) % 2:
        raise PathError(f"{where}: a cell's input or output point is missing")
    for into, out in zip(middle[::2], middle[1::2]):
        if len(into[0]) != 3 or len(out[0]) != 5 or into[3] != out[3] or "/" not in into[2] or "/" not in out[2]:
            raise PathError(f"{where}: '{into[2]}' and '{out[2]}' are not an input and output of one cell")
        instance, pin = into[2].rsplit("/", 1)
        out_instance, output = out[2].rsplit("/", 1)
        if instance != out_instance:
            raise PathError(f"{where}: {into[2]} and {out[2]} are on different instances")
        stages.append(Stage(instance, into[3], pin, output, into[1], out[1], into[0][0], out[0][1], out[0][3]))
    if abs(last[0][2] - arrival) > 1e-9:
        raise PathError(f"{where}: the output's time {last[0][2]} is not the arrival {arrival}")
    return TimedPath(entry, tuple(stages), arrival, last[1], last[0][0])


def parse_annotation(lines, where):
    if lines is None:
        raise PathError(f"{where}: no annotation report")
    rows, totals = [], None
    for line in lines:
        match = ANNOTATION_ROW.match(line)
        if match:
            numbers = [int(word) for word in match.groups()[1:]]
            if numbers[0] != numbers[1] + numbers[2]:
                raise PathError(f"{where}: the annotation row '{line.strip()}' does not add up")
            if match.group(1) is None:
                if totals is not None:
                    raise PathError(f"{where}: two annotation totals")
                totals = numbers
            else:
                rows.append(numbers)
            continue
        if not any(pattern.match(line) for pattern in ANNOTATION_HEADINGS):
            raise PathError(f"{where}: unparsed line '{line}'")
    if totals is None or not rows:
        raise PathError(f"{where}: the annotation report has no rows or no total")
    if [sum(column) for column in zip(*rows)] != totals:
        raise PathError(f"{where}: the annotation rows do not add up to the total")
    return totals


def parse_report(text, entries, where, read_back=False):
    blocks, annotation = split_blocks(text, where)
    numbers = {entry.number for entry in entries}
    extra = sorted(set(blocks) - numbers)
    if extra:
        raise PathError(f"{where}: path {extra[0]} is not on the list")
    missing = [entry for entry in entries if entry.number not in blocks]
    if missing:
        raise PathError(f"{where}: {missing[0].name} is missing from the report")
    paths = {entry.number: parse_path(blocks[entry.number], entry, where) for entry in entries}
    if read_back:
        return paths, parse_annotation(annotation, where)
    if annotation is not None:
        raise PathError(f"{where}: an annotation report in the first run")
    return paths
