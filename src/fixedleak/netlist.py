import re
from dataclasses import dataclass, replace
from pathlib import Path

GEOMETRY_KEYS = ("ad", "as", "pd", "ps")
# IHP's device subcircuits take pre_layout, whose 0 gives the PSP cards the overlap length lov and the dlq meant for
# an extracted netlist. signoff extract writes pre_layout=0 and signoff simulates the netlist with it, so every deck
# keeps it.
SWITCHES = {"psp103": {"pre_layout": (0.0, 1.0)}}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    polarity: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    line: int
    drain_area: float | None = None
    source_area: float | None = None
    drain_perimeter: float | None = None
    source_perimeter: float | None = None
    # micrometres in one length unit of the deck, by which every value is written back
    unit: float = 1.0
    switches: tuple = ()

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}

    @property
    def geometry(self):
        return (self.drain_area, self.source_area, self.drain_perimeter, self.source_perimeter)

    def with_geometry(self, geometry):
        return replace(self, **dict(zip(("drain_area", "source_area", "drain_perimeter", "source_perimeter"), geometry)))

    def parameters(self):
        if None in self.geometry:
            raise NetlistError(f"device {self.name} has no diffusion geometry, so no deck line is written for it")
        unit = self.unit
        values = (self.width / unit, self.length / unit, self.drain_area / unit ** 2, self.source_area / unit ** 2,
                  self.drain_perimeter / unit, self.source_perimeter / unit)
        pairs = list(zip(("w", "l") + GEOMETRY_KEYS, values)) + list(self.switches)
        return " ".join(f"{key}={value:g}" for key, value in pairs)


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float
    line: int

    def deck_line(self):
        return f"{self.name} {self.first} {self.second} {self.value!r}"


@dataclass(frozen=True)
class CellNetlist:
    name: str
    path: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    transistors: tuple
    capacitors: tuple = ()

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update(device.terminals.values())
        return found


def logical_lines(text):
    pending = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + line.lstrip()[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, line.strip())
    if pending is not None:
        yield pending


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def parse_parameters(words, where):
    parameters = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"{where}: expected name=value, found '{word}'")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}: value of {key} is not a number: '{value}'") from None
    return parameters


def read_cell(path, kit, inputs, outputs):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: cell file not found")
    subckt = None
    ended = False
    transistors = []
    capacitors = []
    seen = {}
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: second .subckt in a one-cell file")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt without name or ports")
            subckt = (number, words[1], tuple(words[2:]))
            continue
        if keyword == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            ended = True
            continue
        if subckt is None:
            raise NetlistError(f"{where}: no .subckt before this line")
        if ended:
            raise NetlistError(f"{where}: statement after .ends: '{line}'")
        if keyword[0] == "c":
            capacitors.append(read_capacitor(words, where, number, seen))
            continue
        if keyword[0] != "x":
            raise NetlistError(f"{where}: unknown device '{words[0]}'; cells hold transistor instances and capacitors only")
        positional = [word for word in words if "=" not in word]
        if len(positional) != 6:
            raise NetlistError(f"{where}: a transistor needs name, drain, gate, source, bulk and model")
        name, drain, gate, source, bulk, model = positional
        if model not in kit.devices:
            raise NetlistError(f"{where}: unknown device model '{model}'; kit {kit.name} has {', '.join(kit.devices)}")
        parameters = parse_parameters([word for word in words if "=" in word], where)
        missing = [key for key in ("w", "l") + GEOMETRY_KEYS if key not in parameters]
        if missing:
            raise NetlistError(f"{where}: transistor {name} needs {', '.join(missing)}; without ad, as, pd and ps "
                               "the kit's models give each diffusion a fixed 1e-14 A")
        switches = SWITCHES.get(kit.model_family, {})
        unknown = sorted(set(parameters) - {"w", "l"} - set(GEOMETRY_KEYS) - set(switches))
        if unknown:
            raise NetlistError(f"{where}: transistor {name} has parameters {', '.join(unknown)}, which are not read")
        for key in sorted(set(parameters) & set(switches)):
            if parameters[key] not in switches[key]:
                raise NetlistError(f"{where}: transistor {name} has {key}={parameters[key]:g}, which the kit's "
                                   f"subcircuits take as {' or '.join(f'{value:g}' for value in switches[key])} only")
        key = name.lower()
        if key in seen:
            raise NetlistError(f"{where}: duplicate device name {name} (first at line {seen[key]})")
        seen[key] = number
        unit = kit.netlist_micrometres

        # 0.45u in µm is 0.44999999999999996, which no size key of the single-device table would match
        def held(key, power=1):
            return float(f"{parameters[key] * unit ** power:.12g}")
        transistors.append(Transistor(name, kit.devices[model].polarity, model, drain, gate, source, bulk,
                                      held("w"), held("l"), number, held("ad", 2), held("as", 2), held("pd"),
                                      held("ps"), unit,
                                      tuple((key, parameters[key]) for key in switches if key in parameters)))
    if subckt is None:
        raise NetlistError(f"{path}:1: no .subckt in the file")
    number, name, ports = subckt
    if not ended:
        raise NetlistError(f"{path}:{number}: .subckt {name} has no .ends")
    if name != path.stem:
        raise NetlistError(f"{path}:{number}: .subckt {name} does not match the file name {path.stem}")
    problem = port_problem(ports, tuple(inputs) + tuple(kit.port_supplies) + tuple(outputs))
    if problem:
        raise NetlistError(f"{path}:{number}: .subckt {name} {problem}")
    if not transistors:
        raise NetlistError(f"{path}:{number}: .subckt {name} holds no transistor")
    cell = CellNetlist(name, path, ports, tuple(inputs), tuple(outputs), tuple(transistors), tuple(capacitors))
    for capacitor in capacitors:
        loose = [net for net in (capacitor.first, capacitor.second) if net not in cell.nets]
        if loose:
            raise NetlistError(f"{path}:{capacitor.line}: capacitor {capacitor.name} joins {', '.join(loose)}, "
                               "which no transistor or port reaches")
    return cell


def port_problem(ports, expected):
    # the order is the netlist's own, as signoff extract writes the kit's schematic order (IHP puts Y first)
    named = sorted({port for port in expected if expected.count(port) > 1})
    if named:
        return f"cannot be read, because the cell record names {', '.join(named)} more than once"
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        return f"has port {', '.join(repeated)} more than once"
    missing = [port for port in expected if port not in ports]
    if missing:
        return f"is missing port {', '.join(missing)}"
    extra = [port for port in ports if port not in expected]
    if extra:
        return f"has port {', '.join(extra)}, which is none of the inputs, supplies and output {' '.join(expected)}"
    return None


def read_capacitor(words, where, number, seen):
    if len(words) != 4:
        raise NetlistError(f"{where}: a capacitor needs name, two nets and a value")
    name, first, second, text = words
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: value of capacitor {name} is not a number in farads: '{text}'") from None
    if not value > 0:
        raise NetlistError(f"{where}: capacitor {name} has value {text}, not a positive capacitance")
    if first == second:
        raise NetlistError(f"{where}: capacitor {name} joins {first} to itself")
    key = name.lower()
    if key in seen:
        raise NetlistError(f"{where}: duplicate device name {name} (first at line {seen[key]})")
    seen[key] = number
    return Capacitor(name, first, second, value, number)
