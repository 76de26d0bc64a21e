import re
from dataclasses import dataclass
from pathlib import Path

VARIANTS = ("shipped", "tunnelling")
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
    if variant == "shipped":
        return kit.model_lines(corner)
    if variant == "tunnelling":
        return overlay(kit, corner, folder)[0]
    raise TunnellingError(f"unknown variant '{variant}'; known variants: {', '.join(VARIANTS)}")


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
