from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from ..cells import when_string
from ..timing.arcs import TABLES, slowest

WIDE_DEVICE = 1.0
SIGNIFICANT_DIGITS = 6
PICOWATT = 1e12


class LibertyError(Exception):
    pass


def cell_area(netlist, kit):
    counts = {"nmos": 0, "pmos": 0}
    for device in netlist.transistors:
        counts[device.polarity] += 2 if device.width > WIDE_DEVICE else 1
    return round((1 + max(counts.values())) * kit.site_width * kit.row_height, 6)


def rounded(value):
    return float(f"{value:.{SIGNIFICANT_DIGITS}g}")


def library_name(kit, corner):
    return f"fixedleak_{kit.name}_{corner.name}"


def header(kit, corner):
    attributes = [
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("nom_process", 1.0),
        Attribute("nom_temperature", corner.temperature),
        Attribute("nom_voltage", corner.voltage),
        Attribute("default_operating_conditions", corner.name),
        Attribute("in_place_swap_mode", "match_footprint"),
    ]
    for edge in ("rise", "fall"):
        attributes += [
            Attribute(f"input_threshold_pct_{edge}", 50.0),
            Attribute(f"output_threshold_pct_{edge}", 50.0),
            Attribute(f"slew_lower_threshold_pct_{edge}", 20.0),
            Attribute(f"slew_upper_threshold_pct_{edge}", 80.0),
        ]
    attributes.append(Attribute("slew_derate_from_library", 1.0))
    for net, level in kit.supplies(corner).items():
        attributes.append(Attribute("voltage_map", [net, level]))
    conditions = Group("operating_conditions", [corner.name], [
        Attribute("process", 1.0),
        Attribute("temperature", corner.temperature),
        Attribute("voltage", corner.voltage),
    ])
    return attributes, [conditions]


def pg_pins(kit):
    kinds = [(kit.ground_rail, "primary_ground"), (kit.pwell, "pwell"), (kit.nwell, "nwell"), (kit.power_rail, "primary_power")]
    groups = []
    for net, kind in sorted((net, kind) for net, kind in kinds if net is not None):
        attributes = [Attribute("pg_type", kind), Attribute("voltage_name", net)]
        if kind in ("nwell", "pwell"):
            attributes.append(Attribute("physical_connection", "device_layer"))
        groups.append(Group("pg_pin", [net], attributes))
    return groups


def state_values(entry, table):
    expected = [when_string(entry.inputs, state) for state in range(2 ** len(entry.inputs))]
    rows = table[table["cell"] == entry.name]
    values = {}
    for when, value in zip(rows["when"], rows["p_total"]):
        if when in values:
            raise LibertyError(f"{entry.name}: state {when} appears twice in the table")
        values[when] = value
    for when in expected:
        if when not in values:
            raise LibertyError(f"{entry.name}: state {when} is missing from the table")
        if not values[when] > 0:
            raise LibertyError(f"{entry.name}: state {when} has p_total {values[when]}, not a positive power")
    unknown = set(values) - set(expected)
    if unknown:
        raise LibertyError(f"{entry.name}: table holds states {', '.join(sorted(unknown))} that the inputs do not have")
    return {when: rounded(values[when] * PICOWATT) for when in expected}, rounded(sum(values.values()) / len(values) * PICOWATT)


def number_list(values):
    return EscapedString(", ".join(f"{rounded(value):g}" for value in values))


def template_name(entry):
    return f"{entry.name}_grid"


def template_group(entry, record):
    return Group("lu_table_template", [template_name(entry)], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [number_list(record["slews"])]),
        Attribute("index_2", [number_list(record["loads"])]),
    ])


def timing_groups(entry, record):
    groups = []
    for pin in entry.inputs:
        data = record["pins"][pin]
        if data["left_out"]:
            continue
        tables = []
        for table in TABLES:
            values, _ = slowest(data["tables"][table])
            tables.append(Group(table, [template_name(entry)], [
                Attribute("index_1", [number_list(record["slews"])]),
                Attribute("index_2", [number_list(record["loads"])]),
                Attribute("values", [number_list(row) for row in values]),
            ]))
        groups.append(Group("timing", [], [
            Attribute("related_pin", EscapedString(pin)),
            Attribute("timing_sense", data["sense"]),
            Attribute("timing_type", "combinational"),
        ], tables))
    return groups


def input_capacitance(record, pin):
    if record is None:
        return []
    data = record["pins"][pin]
    rise, fall = rounded(data["rise_capacitance"]), rounded(data["fall_capacitance"])
    return [Attribute("capacitance", max(rise, fall)), Attribute("rise_capacitance", rise),
            Attribute("fall_capacitance", fall)]


def cell_group(entry, area, table, kit, record=None):
    leakage, mean = state_values(entry, table)
    attributes = [
        Attribute("area", area),
        Attribute("cell_footprint", EscapedString(entry.footprint)),
        Attribute("cell_leakage_power", mean),
    ]
    groups = pg_pins(kit)
    for when, value in leakage.items():
        groups.append(Group("leakage_power", [], [Attribute("when", EscapedString(when)), Attribute("value", value)]))
    related = [Attribute("related_ground_pin", kit.ground_rail), Attribute("related_power_pin", kit.power_rail)]
    for pin in entry.inputs:
        groups.append(Group("pin", [pin], [Attribute("direction", "input")] + input_capacitance(record, pin) + related))
    output = [
        Attribute("direction", "output"),
        Attribute("function", EscapedString(entry.function)),
        Attribute("power_down_function", EscapedString(f"(!{kit.power_rail} + {kit.ground_rail})")),
    ]
    if record is not None:
        output.append(Attribute("max_capacitance", rounded(record["max_capacitance"])))
    groups.append(Group("pin", [entry.output], output + related, timing_groups(entry, record) if record else []))
    return Group("cell", [entry.name], attributes, groups), leakage, mean


def timed_pins(entry, record):
    if record is None:
        return []
    return [pin for pin in entry.inputs if not record["pins"][pin]["left_out"]]


def write_library(kit, corner, entries, netlists, table, path, command, records=None, name=None, areas=None):
    name = library_name(kit, corner) if name is None else name
    areas = {cell: cell_area(netlist, kit) for cell, netlist in netlists.items()} if areas is None else areas
    attributes, groups = header(kit, corner)
    expected = {}
    for cell, entry in entries.items():
        record = records[cell] if records else None
        if record is not None:
            groups.append(template_group(entry, record))
        group, leakage, mean = cell_group(entry, areas[cell], table, kit, record)
        groups.append(group)
        expected[cell] = (areas[cell], leakage, mean, entry.function, timed_pins(entry, record))
    library = Group("library", [name], attributes, groups)
    text = f"/* generated by {__name__} with the command: {command} */\n{library}\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    compare_library(path, name, expected)
    return path


def compare_library(path, name, expected):
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot be read back: {error}") from None
    problems = []
    if library.args != [name]:
        problems.append(f"library name {library.args}")
    cells = {group.args[0]: group for group in library.get_groups("cell")}
    if set(cells) != set(expected):
        problems.append(f"cells {sorted(cells)} against {sorted(expected)}")
    for name, (area, leakage, mean, function, timed) in expected.items():
        cell = cells.get(name)
        if cell is None:
            continue
        if cell["area"] != area:
            problems.append(f"{name}: area {cell['area']} against {area}")
        if cell["cell_leakage_power"] != mean:
            problems.append(f"{name}: cell_leakage_power {cell['cell_leakage_power']} against {mean}")
        read = {}
        for group in cell.get_groups("leakage_power"):
            read[str(group["when"]).strip('"')] = group["value"]
        if read != leakage:
            problems.append(f"{name}: leakage_power {read} against {leakage}")
        outputs = [pin for pin in cell.get_groups("pin") if pin["direction"] == "output"]
        if len(outputs) != 1 or str(outputs[0]["function"]).strip('"') != function:
            problems.append(f"{name}: output function does not read back as {function}")
            continue
        read_timed = sorted(str(group["related_pin"]).strip('"') for group in outputs[0].get_groups("timing"))
        if read_timed != sorted(timed):
            problems.append(f"{name}: timing arcs from {read_timed} against {sorted(timed)}")
        for group in outputs[0].get_groups("timing"):
            tables = [table.group_name for table in group.groups]
            if tables != list(TABLES):
                problems.append(f"{name}: arc from {group['related_pin']} holds {tables}")
    if problems:
        raise LibertyError(f"{path}: read back differs: " + "; ".join(problems))
