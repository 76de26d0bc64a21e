import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..netlist import parse_parameters, spice_number

SWITCHES = ("igcmod", "igbmod")
# BSIM4 stops on these when their switch is on and the value is not positive; the values are its defaults
EXPONENT_DEFAULTS = {
    "igcmod": {"nigc": 1.0, "poxedge": 1.0, "pigcd": 1.0},
    "igbmod": {"nigbinv": 3.0, "nigbacc": 1.0},
}
BOUNDS = ("lmin", "lmax", "wmin", "wmax")
# bin edges count in with this relative margin, because 0.42 times 1e-6 falls just below 4.2e-7
EDGE_MARGIN = 1e-9
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)")


class TunnellingError(Exception):
    pass


@dataclass(frozen=True)
class Card:
    device: str
    name: str
    polarity: str
    first_line: int
    last_line: int
    parameters: dict

    def number(self, key, path):
        if key not in self.parameters:
            raise TunnellingError(f"{path}:{self.first_line}: card {self.name} has no {key}")
        try:
            return float(self.parameters[key])
        except ValueError:
            raise TunnellingError(f"{path}:{self.first_line}: card {self.name} gives {key} as "
                                  f"'{self.parameters[key]}', not a number") from None

    def holds(self, width, length, scale, path):
        lmin, lmax, wmin, wmax = (self.number(key, path) for key in BOUNDS)
        width, length = width * scale, length * scale
        low, high = 1 - EDGE_MARGIN, 1 + EDGE_MARGIN
        return lmin * low <= length <= lmax * high and wmin * low <= width <= wmax * high


@dataclass(frozen=True)
class Change:
    device: str
    card: str
    key: str
    old: str
    new: str


def statements(lines):
    current = None
    for number, raw in enumerate(lines, start=1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is not None:
                current[1] = number
                current[2] += " " + text[1:]
            continue
        if current is not None:
            yield tuple(current)
        current = [number, number, text]
    if current is not None:
        yield tuple(current)


def read_cards(path, devices):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TunnellingError(f"{path}: {error}") from None
    cards = {device: [] for device in devices}
    bases = {}
    inside = None
    for first, last, text in statements(lines):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in cards else None
        elif keyword == ".ends":
            inside = None
        elif inside is None:
            continue
        elif keyword == ".model":
            if len(words) < 3:
                raise TunnellingError(f"{path}:{first}: .model without name and type")
            parameters = {key.lower(): value for key, value in PARAMETER.findall(text)}
            cards[inside].append(Card(inside, words[1], words[2].lower(), first, last, parameters))
        elif keyword.startswith("m") and len(words) >= 6:
            bases[inside] = words[5]
    for device in devices:
        if device not in bases:
            raise TunnellingError(f"{path}: no subcircuit {device} with a transistor line")
        binned = [card for card in cards[device] if card.name.rsplit(".", 1)[0] == bases[device]]
        if not binned:
            raise TunnellingError(f"{path}: subcircuit {device} holds no card of model {bases[device]}")
        cards[device] = binned
    return cards


def bound_card(cards, device, width, length, scale, path):
    found = [card for card in cards[device] if card.holds(width, length, scale, path)]
    if not found:
        raise TunnellingError(f"{path}: {device} at W {width:g} L {length:g} lies in no bin")
    # on a shared edge ngspice 45 takes the card defined last, as its showmod reports
    return found[-1]


def card_changes(card, path):
    changes = []
    for switch in SWITCHES:
        value = card.number(switch, path)
        if value == 0:
            changes.append(Change(card.device, card.name, switch, card.parameters[switch], "1"))
        for key, default in EXPONENT_DEFAULTS[switch].items():
            if key in card.parameters and card.number(key, path) <= 0:
                changes.append(Change(card.device, card.name, key, card.parameters[key], f"{default:g}"))
    return changes


def rewrite(lines, cards, changes):
    by_card = {}
    for change in changes:
        by_card.setdefault(change.card, {})[change.key] = change.new
    rewritten = list(lines)
    for card in (card for group in cards.values() for card in group):
        settings = by_card.get(card.name)
        if not settings:
            continue
        done = set()
        for index in range(card.first_line - 1, card.last_line):
            if not rewritten[index].lstrip().startswith(("+", ".model")):
                continue

            def replace(match):
                key = match.group(1).lower()
                if key not in settings:
                    return match.group(0)
                done.add(key)
                return f"{match.group(1)} = {settings[key]}"
            rewritten[index] = PARAMETER.sub(replace, rewritten[index])
        if done != set(settings):
            raise TunnellingError(f"card {card.name}: could not rewrite {', '.join(sorted(set(settings) - done))}")
    return rewritten


def overlay_changes(kit):
    if "tunnelling" not in kit.variants:
        raise TunnellingError(f"kit {kit.name} runs no tunnelling overlay; its variants are {', '.join(kit.variants)}")
    binding = kit.resolve(kit.model_binding)
    cards = read_cards(binding, list(kit.own_devices))
    return cards, [change for group in cards.values() for card in group for change in card_changes(card, binding)]


def overlay(kit, corner, folder):
    binding = kit.resolve(kit.model_binding)
    section = kit.model_lines(corner)
    included = f'.include "{binding}"'
    if included not in section.splitlines():
        raise TunnellingError(f"the {corner.process} section of {kit.model_file} does not include {binding}")
    cards, changes = overlay_changes(kit)
    lines = binding.read_text().splitlines()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / binding.name
    text = "\n".join(rewrite(lines, cards, changes)) + "\n"
    if not copy.is_file() or copy.read_text() != text:
        copy.write_text(text)
    models = "\n".join(f'.include "{copy}"' if line == included else line for line in section.splitlines())
    return models, changes


def variant_models(kit, corner, variant, folder):
    if variant not in kit.variants:
        raise TunnellingError(f"unknown variant '{variant}'; known variants: {', '.join(kit.variants)}")
    if variant == "shipped":
        return kit.model_lines(corner)
    return overlay(kit, corner, folder)[0]


def cell_bins(kit, netlists):
    binding = kit.resolve(kit.model_binding)
    cards = read_cards(binding, list(kit.own_devices))
    rows = []
    for name, cell in netlists.items():
        for device in cell.transistors:
            card = bound_card(cards, device.model, device.width, device.length, kit.scale, binding)
            rows.append({
                "cell": name,
                "device": device.name,
                "model": device.model,
                "polarity": device.polarity,
                "w": device.width,
                "l": device.length,
                "card": card.name,
                **{switch: card.number(switch, binding) for switch in SWITCHES},
                "parameters": card.parameters,
            })
    return rows


# the PSP 103.6 parameters of the global geometry model that set the gate current, with their meaning and their
# default in the model code that the kit ships
PSP_GATE_PARAMETERS = {
    "swigate": ("gate current on (1) or off (0)", "0"),
    "swgeo": ("geometry model, 1 for the global parameters below", "1"),
    "swjunasym": ("0 gives the drain side the source side's values", "0"),
    "toxo": ("gate oxide thickness (m)", "2e-09"),
    "toxovo": ("overlap oxide thickness (m)", "2e-09"),
    "toxovdo": ("overlap oxide thickness, drain side (m)", "2e-09"),
    "lov": ("overlap length (m)", "0"),
    "lovd": ("overlap length, drain side (m)", "0"),
    "novo": ("doping of the overlap region (m⁻³)", "5e+25"),
    "novdo": ("doping of the overlap region, drain side (m⁻³)", "5e+25"),
    "iginvlw": ("gate channel current pre-factor for 1 µm² of channel (A)", "0"),
    "igovw": ("gate overlap current pre-factor for 1 µm of width (A)", "0"),
    "igovdw": ("gate overlap current pre-factor for 1 µm of width, drain side (A)", "0"),
    "gcoo": ("gate tunnelling energy adjustment", "0"),
    "gc2o": ("gate current slope factor", "0.375"),
    "gc3o": ("gate current curvature factor", "0.063"),
    "chibo": ("tunnelling barrier height (V)", "3.1"),
    "stigo": ("temperature dependence of the channel and overlap pre-factors", "2"),
}
CARD_PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s='{}]+)")
NAME = re.compile(r"(?<![\w.])([a-z_]\w*)")
FUNCTIONS = {"floor": math.floor, "max": max, "min": min, "abs": abs}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
COMPARISONS = {ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b, ast.Lt: lambda a, b: a < b,
               ast.LtE: lambda a, b: a <= b, ast.Gt: lambda a, b: a > b, ast.GtE: lambda a, b: a >= b}


@dataclass(frozen=True)
class PspCard:
    name: str
    kind: str
    path: Path
    line: int
    parameters: dict

    def text(self, key):
        return self.parameters.get(key)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    path: Path
    line: int
    defaults: dict
    includes: tuple
    body: tuple


def expression_value(text, names, where):
    text = text.strip().strip("'{}").strip()
    try:
        return spice_number(text)
    except ValueError:
        pass
    # SPICE names such as 'as' are Python keywords, so every name is renamed before parsing
    renamed = NAME.sub(lambda match: match.group(1) if match.group(1) in FUNCTIONS else "name_" + match.group(1),
                       text.lower())
    try:
        tree = ast.parse(renamed, mode="eval")
    except SyntaxError:
        raise TunnellingError(f"{where}: '{text}' is not an expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id.startswith("name_"):
            name = node.id[len("name_"):]
            if name not in names:
                raise TunnellingError(f"{where}: '{text}' names {name}, which has no value")
            return names[name]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
            return COMPARISONS[type(node.ops[0])](value(node.left), value(node.comparators[0]))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords:
            return FUNCTIONS[node.func.id](*(value(argument) for argument in node.args))
        raise TunnellingError(f"{where}: '{text}' holds '{ast.unparse(node).replace('name_', '')}', which is not read")

    try:
        return value(tree.body)
    except ZeroDivisionError:
        raise TunnellingError(f"{where}: '{text}' divides by zero") from None


def parameter_pairs(text, where):
    if text.count("'") % 2:
        raise TunnellingError(f"{where}: a quote is not closed")
    left = CARD_PARAMETER.sub(" ", text).split()
    if left:
        raise TunnellingError(f"{where}: '{left[0]}' is not a name = value pair")
    return {key.lower(): value for key, value in CARD_PARAMETER.findall(text)}


def read_lines(path, what):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise TunnellingError(f"{what}: {error}") from None


def read_subcircuits(path, devices):
    found, current = {}, None
    for first, _, text in statements(read_lines(path, path)):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] in devices:
                start = CARD_PARAMETER.search(text)
                defaults = parameter_pairs(text[start.start():] if start else "",
                                           f"{path}:{first}: subcircuit {words[1]}")
                current = {"name": words[1], "line": first, "defaults": defaults, "includes": [], "body": []}
            continue
        if current is None:
            continue
        if keyword == ".ends":
            found[current["name"]] = Subcircuit(current["name"], Path(path), current["line"], current["defaults"],
                                                tuple(current["includes"]), tuple(current["body"]))
            current = None
        elif keyword in (".include", ".inc"):
            current["includes"].append(Path(path).parent / words[1].strip("'\""))
        else:
            current["body"].append((first, text))
    for device in devices:
        if device not in found:
            raise TunnellingError(f"{path}: no subcircuit {device}")
    return found


def subcircuit_names(subcircuit, globals_, instance):
    names = dict(globals_)
    where = f"{subcircuit.path}:{subcircuit.line}: subcircuit {subcircuit.name}"
    for key, text in subcircuit.defaults.items():
        names[key] = expression_value(text, names, where)
    names.update(instance)
    return names


def bound_model(subcircuit, names):
    # the branches of .if, .elseif and .else that the instance takes, as ngspice takes them
    levels, models = [], []
    for line, text in subcircuit.body:
        where = f"{subcircuit.path}:{line}"
        keyword, _, rest = text.partition(" ")
        keyword = keyword.lower()
        outer = all(active for _, active in levels)
        if keyword == ".if":
            taken = outer and bool(expression_value(rest, names, where))
            levels.append((taken, taken))
        elif keyword in (".elseif", ".else", ".endif"):
            if not levels:
                raise TunnellingError(f"{where}: {keyword} without .if in subcircuit {subcircuit.name}")
            done, _ = levels.pop()
            outer = all(active for _, active in levels)
            if keyword == ".elseif":
                taken = outer and not done and bool(expression_value(rest, names, where))
                levels.append((done or taken, taken))
            elif keyword == ".else":
                levels.append((True, outer and not done))
        elif not keyword.startswith(".") and outer:
            words = text.split()
            if len(words) < 6:
                raise TunnellingError(f"{where}: instance '{words[0]}' names no model")
            models.append((line, words[5]))
    if levels:
        raise TunnellingError(f"{subcircuit.path}: subcircuit {subcircuit.name} has an .if without .endif")
    if len(models) != 1:
        raise TunnellingError(f"{subcircuit.path}: subcircuit {subcircuit.name} takes {len(models)} instances "
                              f"at w={names.get('w', 0):g} l={names.get('l', 0):g}, not one")
    return models[0][1]


def read_psp_cards(path):
    cards = {}
    for first, _, text in statements(read_lines(path, path)):
        words = text.split()
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise TunnellingError(f"{path}:{first}: .model without name and type")
        name = words[1]
        parameters = parameter_pairs(text.split(None, 3)[3] if len(words) > 3 else "",
                                     f"{path}:{first}: card {name}")
        cards[name.lower()] = PspCard(name, words[2].lower(), Path(path), first, parameters)
    return cards


def global_names(kit, corner):
    names = {}
    binding = kit.resolve(kit.model_binding)
    sources = ((f"section {corner.process} of {kit.model_file}", kit.model_lines(corner).splitlines()),
               (binding, read_lines(binding, binding)))
    for source, lines in sources:
        for first, _, text in statements(lines):
            words = text.split(None, 1)
            if words[0].lower() == ".param" and len(words) == 2:
                where = f"{source}, line {first}"
                for key, value in parameter_pairs(words[1], where).items():
                    names[key] = expression_value(value, names, where)
    return names


def instance_values(device):
    return parse_parameters(device.parameters().split(), f"device {device.name}")


def psp_bindings(kit, corner, netlists):
    binding = kit.resolve(kit.model_binding)
    subcircuits = read_subcircuits(binding, sorted({device.model for cell in netlists.values()
                                                     for device in cell.transistors}))
    globals_ = global_names(kit, corner)
    files, rows = {}, []
    for name, cell in netlists.items():
        for device in cell.transistors:
            subcircuit = subcircuits[device.model]
            names = subcircuit_names(subcircuit, globals_, instance_values(device))
            model = bound_model(subcircuit, names)
            for include in subcircuit.includes:
                if include not in files:
                    if not include.is_file():
                        raise TunnellingError(f"{binding}: subcircuit {device.model} includes {include}, "
                                              "which does not exist")
                    files[include] = read_psp_cards(include)
            holding = [files[include][model.lower()] for include in subcircuit.includes
                       if model.lower() in files[include]]
            if not holding:
                raise TunnellingError(f"{binding}: subcircuit {device.model} binds card {model}, which none of its "
                                      "included files holds")
            card = holding[-1]
            if card.kind not in ("psp103va", "pspnqs103va"):
                raise TunnellingError(f"{card.path}:{card.line}: card {card.name} is a {card.kind}, not a PSP 103 card")
            values = {key: expression_value(card.parameters[key], names,
                                            f"{card.path}:{card.line}: card {card.name}, {key}")
                      for key in PSP_GATE_PARAMETERS if key in card.parameters}
            rows.append({"cell": name, "device": device.name, "model": device.model, "polarity": device.polarity,
                         "w": device.width, "l": device.length, "card": card, "values": values})
    return rows
