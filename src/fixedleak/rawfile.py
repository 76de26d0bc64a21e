import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    name: str
    flags: str
    names: list
    values: np.ndarray
    path: Path

    def __contains__(self, vector):
        return vector.lower() in self.index

    @property
    def index(self):
        return {name.lower(): number for number, name in enumerate(self.names)}

    def vector(self, name):
        number = self.index.get(name.lower())
        if number is None:
            raise RawFileError(f"{self.path}: plot '{self.name}' has no vector {name}")
        return self.values[:, number]

    def scalar(self, name):
        column = self.vector(name)
        if len(column) != 1:
            raise RawFileError(f"{self.path}: vector {name} has {len(column)} points, expected 1")
        value = float(column[0])
        if not np.isfinite(value):
            raise RawFileError(f"{self.path}: vector {name} is not finite ({value})")
        return value


def header_field(header, key, path):
    match = re.search(rf"^{key}:\s*(.*)$", header, re.M)
    if match is None:
        raise RawFileError(f"{path}: header has no '{key}:' line")
    return match.group(1).strip()


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error}") from None
    if not data:
        raise RawFileError(f"{path}: raw file is empty")
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            if b"Values:" in data[position:]:
                raise RawFileError(f"{path}: ASCII raw files are not read; write with filetype=binary")
            raise RawFileError(f"{path}: truncated header in plot {len(plots) + 1} (no 'Binary:' line)")
        header = data[position:marker].decode("ascii", errors="replace")
        name = header_field(header, "Plotname", path)
        flags = header_field(header, "Flags", path)
        if "complex" in flags:
            raise RawFileError(f"{path}: plot '{name}' is complex; only real plots are read")
        variables = int(header_field(header, "No. Variables", path))
        points = int(header_field(header, "No. Points", path))
        listing = re.split(r"^Variables:\s*$", header, maxsplit=1, flags=re.M)
        if len(listing) != 2:
            raise RawFileError(f"{path}: plot '{name}' has no 'Variables:' listing")
        names = re.findall(r"^\t\d+\t(\S+)\t\S+", listing[1], re.M)
        if len(names) != variables:
            raise RawFileError(f"{path}: plot '{name}' lists {len(names)} variables, header says {variables}")
        position = marker + len(b"Binary:\n")
        size = 8 * variables * points
        if position + size > len(data):
            raise RawFileError(f"{path}: plot {len(plots) + 1} ('{name}') is truncated: "
                               f"{len(data) - position} of {size} bytes")
        values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=position)
        plots.append(Plot(name, flags, names, values.reshape(points, variables).copy(), path))
        position += size
    return plots
