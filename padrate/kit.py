"""Process kit access for the I/O pads"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import UnexpectedToken
from liberty.types import EscapedString, WithUnit


class KitError(Exception):
    """A kit folder or file is missing, or a kit file lacks what padrate needs."""


KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_io"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    iovdd: float
    temp: float


CORNERS = {
    "typ_1p2V_3p3V_25C": Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 3.3, 25.0),
    "slow_1p08V_3p0V_125C": Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 3.0, 125.0),
    "fast_1p32V_3p6V_m40C": Corner("fast_1p32V_3p6V_m40C", "ff", 1.32, 3.6, -40.0),
}

RELEASE_CELLS = [
    "sg13g2_IOPadIn",
    "sg13g2_IOPadOut4mA",
    "sg13g2_IOPadOut30mA",
    "sg13g2_IOPadTriOut16mA",
    "sg13g2_IOPadInOut30mA",
]

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_max_transition",
)

INPUT_VOLTAGES = ("vih", "vil", "vimax", "vimin")
OUTPUT_VOLTAGES = ("voh", "vol", "vomax", "vomin")

PIN_TEXT_ATTRIBUTES = (
    "related_power_pin",
    "related_ground_pin",
    "function",
    "three_state",
    "input_voltage",
    "output_voltage",
)

PIN_NUMBER_ATTRIBUTES = (
    "max_transition",
    "max_capacitance",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
)


# Kit paths

def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set; cannot find kit folder {kit}")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def _kit_file(kit, *parts):
    path = kit_root(kit).joinpath("libs.ref", LIBRARY, *parts)
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def netlist_path(kit=KIT):
    return _kit_file(kit, "spice", f"{LIBRARY}.spi")


def liberty_path(corner_name, kit=KIT):
    corner(corner_name)
    return _kit_file(kit, "lib", f"{LIBRARY}_{corner_name}.lib")


def verilog_path(kit=KIT):
    return _kit_file(kit, "verilog", f"{LIBRARY}.v")


def _read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error


# SPICE and Verilog ports

def read_subckts(path):
    subckts = {}
    lines = []

    # Join continuation lines
    for line in _read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        subckts[words[1]] = [word for word in words[2:] if "=" not in word]
    return subckts


def read_modules(path):
    text = re.sub(r"/\*.*?\*/", " ", _read_text(path), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*(?:\((.*?)\))?\s*;", text, flags=re.DOTALL):
        ports = match.group(2) or ""
        modules[match.group(1)] = [port.split()[-1] for port in ports.split(",") if port.strip()]
    return modules


def check_cells(cells, kit=KIT, corner_name="typ_1p2V_3p3V_25C"):
    netlist = netlist_path(kit)
    verilog = verilog_path(kit)
    subckts = read_subckts(netlist)
    modules = read_modules(verilog)
    header = read_header(corner_name, kit)

    ports = {}
    for cell in cells:
        if cell not in subckts:
            raise KitError(f"cell {cell} is missing from {netlist}")
        if cell not in header.cells:
            raise KitError(f"cell {cell} is missing from {header.path}")
        if cell not in modules:
            raise KitError(f"cell {cell} is missing from {verilog}")

        # Compare port names across the three views
        spice_ports = set(subckts[cell])
        liberty_ports = {pin for name, pin in header.pins if name == cell}
        liberty_ports |= {name for name, _, _ in header.pg_pins.get(cell, [])}
        for path, other_ports in ((header.path, liberty_ports), (verilog, set(modules[cell]))):
            if other_ports != spice_ports:
                raise KitError(
                    f"cell {cell} ports differ: {netlist} has {' '.join(sorted(spice_ports))}, "
                    f"{path} has {' '.join(sorted(other_ports))}"
                )
        ports[cell] = subckts[cell]
    return ports


# Liberty header

@dataclass
class Header:
    path: Path
    library_name: str
    delay_model: str
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    voltage_map: dict
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_max_transition: float
    operating_conditions: dict
    input_voltage: dict = field(default_factory=dict)
    output_voltage: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    pg_pins: dict = field(default_factory=dict)
    area: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)


# Every caller of one file shares one Header, so treat it as read-only.
_headers = {}


def read_header(corner_name, kit=KIT, path=None):
    corner(corner_name)
    path = Path(path) if path is not None else liberty_path(corner_name, kit)
    key = path.resolve()
    if key not in _headers:
        _headers[key] = _parse_header(path)
    return _headers[key]


def _plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value


def _text(path, where, name, value):
    value = _plain(value)
    if isinstance(value, list) or value is None:
        raise KitError(f"{path}: {where}{name} is not a single value")
    return str(value)


def _number(path, where, name, value):
    try:
        return float(_plain(value))
    except (TypeError, ValueError):
        raise KitError(f"{path}: {where}{name} is not a number: {value}") from None


def _numbers(path, where, name, value):
    items = value if isinstance(value, list) else [value]
    text = ",".join(str(_plain(item)) for item in items)
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise KitError(f"{path}: {where}{name} is not a list of numbers: {text}") from None


def _single(path, group, name, where=""):
    values = group.get_attributes(name)
    if not values:
        raise KitError(f"{path}: {where}{name} is missing")
    if len(values) > 1:
        raise KitError(f"{path}: {where}{name} is given {len(values)} times")
    return values[0]


def _get_text(path, group, name, where=""):
    return _text(path, where, name, _single(path, group, name, where))


def _get_number(path, group, name, where=""):
    return _number(path, where, name, _single(path, group, name, where))


def _group_name(path, group, where=""):
    if not group.args:
        raise KitError(f"{path}: {where}{group.group_name} group has no name")
    return _text(path, where, group.group_name, group.args[0])


def _parse_error(path, error):
    if isinstance(error, ExceptionWithLineNum):
        cause = error.e
        if isinstance(cause, UnexpectedToken):
            reason = f"expected {cause.expected}, found {cause.actual}"
        else:
            reason = repr(cause)

        # The parser counts lines from zero.
        return KitError(f"{path}: does not parse at line {error.line_num + 1}: {reason}")
    return KitError(f"{path}: does not parse: {error!r}")


def _parse_header(path):
    text = _read_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise _parse_error(path, error) from error
    if library.group_name != "library":
        raise KitError(f"{path}: top group is {library.group_name}, not library")

    # Check required library attributes
    required = UNIT_ATTRIBUTES + NUMBER_ATTRIBUTES
    required += ("delay_model", "capacitive_load_unit", "voltage_map")
    missing = [name for name in required if name not in library]
    if not library.get_groups("operating_conditions"):
        missing.append("operating_conditions")
    if missing:
        raise KitError(f"{path}: missing library attribute {', '.join(missing)}")

    # Read units and scalars
    values = {name: _get_text(path, library, name) for name in UNIT_ATTRIBUTES + ("delay_model",)}
    values.update({name: _get_number(path, library, name) for name in NUMBER_ATTRIBUTES})

    load_unit = _single(path, library, "capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit is not (scale, unit): {load_unit}")
    values["capacitive_load_unit"] = (
        _number(path, "", "capacitive_load_unit", load_unit[0]),
        _text(path, "", "capacitive_load_unit", load_unit[1]),
    )

    # Read voltage map
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map is not (name, volts): {entry}")
        name = _text(path, "", "voltage_map", entry[0])
        voltage_map[name] = _number(path, "voltage_map ", name, entry[1])

    # Read operating conditions
    conditions = library.get_groups("operating_conditions")
    if len(conditions) > 1:
        raise KitError(f"{path}: operating_conditions is given {len(conditions)} times")
    where = "operating_conditions "
    operating_conditions = {"name": _group_name(path, conditions[0])}
    for name in ("process", "temperature", "voltage"):
        operating_conditions[name] = _get_number(path, conditions[0], name, where)

    header = Header(
        path=Path(path),
        library_name=_group_name(path, library),
        voltage_map=voltage_map,
        operating_conditions=operating_conditions,
        input_voltage=_voltage_groups(path, library, "input_voltage", INPUT_VOLTAGES),
        output_voltage=_voltage_groups(path, library, "output_voltage", OUTPUT_VOLTAGES),
        templates=_templates(path, library),
        **values,
    )
    for cell in library.get_groups("cell"):
        _read_cell(header, cell)
    return header


def _voltage_groups(path, library, group_name, names):
    groups = {}
    for group in library.get_groups(group_name):
        label = _group_name(path, group)
        where = f"{group_name} {label} "
        groups[label] = {name: _get_number(path, group, name, where) for name in names}
    return groups


def _templates(path, library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        label = _group_name(path, group)
        where = f"lu_table_template {label} "
        templates[label] = tuple(
            _numbers(path, where, name, _single(path, group, name, where)) if name in group else []
            for name in ("index_1", "index_2")
        )
    return templates


# Liberty cells

def _read_cell(header, group):
    path = header.path
    cell = _group_name(path, group)
    if cell in header.cells:
        raise KitError(f"{path}: cell {cell} is given twice")
    header.cells.append(cell)

    if "area" in group:
        header.area[cell] = _get_number(path, group, "area", f"cell {cell} ")

    # Read power and ground pins
    header.pg_pins[cell] = []
    for pg_pin in group.get_groups("pg_pin"):
        name = _group_name(path, pg_pin, f"cell {cell} ")
        where = f"cell {cell} pg_pin {name} "
        header.pg_pins[cell].append((
            name,
            _get_text(path, pg_pin, "pg_type", where),
            _get_text(path, pg_pin, "voltage_name", where),
        ))

    for pin in group.get_groups("pin"):
        _read_pin(header, cell, pin)


def _read_pin(header, cell, group):
    path = header.path
    pin = _group_name(path, group, f"cell {cell} ")
    where = f"cell {cell} pin {pin} "

    # Read pin attributes
    attributes = {"direction": _get_text(path, group, "direction", where), "is_pad": False}
    for name in PIN_TEXT_ATTRIBUTES:
        if name in group:
            attributes[name] = _get_text(path, group, name, where)
    for name in PIN_NUMBER_ATTRIBUTES:
        if name in group:
            attributes[name] = _get_number(path, group, name, where)
    if "is_pad" in group:
        attributes["is_pad"] = _get_text(path, group, "is_pad", where) == "true"
    header.pins[(cell, pin)] = attributes

    # Read reference timing tables
    for timing in group.get_groups("timing"):
        related_pin = _get_text(path, timing, "related_pin", where)
        timing_type = "combinational"
        if "timing_type" in timing:
            timing_type = _get_text(path, timing, "timing_type", where)
        for table in timing.groups:
            if table.group_name not in TABLE_NAMES:
                continue
            key = (cell, pin, related_pin, timing_type, table.group_name)
            label = f"{where}{timing_type} {table.group_name} from {related_pin} "
            if key in header.tables:
                raise KitError(f"{path}: {label}is given twice")
            header.tables[key] = _read_table(header, table, label)


def _read_table(header, group, where):
    path = header.path
    template = header.templates.get(_plain(group.args[0]) if group.args else None, ([], []))

    # Take indices from the table, else from its template
    indices = []
    for position, name in enumerate(("index_1", "index_2")):
        if name in group:
            indices.append(_numbers(path, where, name, _single(path, group, name, where)))
        else:
            indices.append(template[position])
    if not indices[0] or not indices[1]:
        raise KitError(f"{path}: {where}has no index_1 and index_2, in the table or its template")

    rows = _single(path, group, "values", where)
    values = [_numbers(path, where, "values", row) for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise KitError(f"{path}: {where}values are not {len(indices[0])} rows of {len(indices[1])}")
    return indices[0], indices[1], values
