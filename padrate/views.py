"""Liberty view of the pad cells"""

import math
import os
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

DIRECTIONS = ("input", "output", "inout", "internal")

# Pin attributes in writing order
PIN_ATTRIBUTES = (
    ("direction", "word"),
    ("is_pad", "boolean"),
    ("function", "text"),
    ("three_state", "text"),
    ("related_power_pin", "word"),
    ("related_ground_pin", "word"),
    ("input_voltage", "text"),
    ("output_voltage", "text"),
    ("capacitance", "number"),
    ("rise_capacitance", "number"),
    ("fall_capacitance", "number"),
    ("max_transition", "number"),
    ("max_capacitance", "number"),
)

TIMING_ATTRIBUTES = (
    ("related_pin", "text"),
    ("timing_sense", "word"),
    ("timing_type", "word"),
)

EM_ATTRIBUTES = (
    ("related_pin", "text"),
    ("when", "text"),
)

# Variables of each kind of table template
TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "em": ("input_transition_time", "total_output_net_capacitance"),
}

CELL_KEYS = ("area", "pg_pins", "pins")

TABLE_KEYS = ("index_1", "index_2", "values")


# Value spelling

def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{where} is not finite: {value}")
    return f"{number:.6g}"


def _numbers(values, where):
    return ", ".join(_number(value, where) for value in values)


def _text(value, where):
    value = str(value)
    if '"' in value or "\n" in value:
        raise ValueError(f"{where} holds a quote or a line break: {value!r}")
    return f'"{value}"'


def _spell(kind, value, where):
    if kind == "number":
        return _number(value, where)
    if kind == "text":
        return _text(value, where)
    if kind == "boolean":
        return "true" if value else "false"
    return str(value)


def _attributes(group, spelling, where):
    return [
        (name, _spell(kind, group[name], f"{where} {name}"))
        for name, kind in spelling
        if group.get(name) is not None
    ]


def _check_keys(group, known, where):
    unknown = sorted(set(group) - set(known))
    if unknown:
        raise ValueError(f"{where} has unknown keys: {', '.join(unknown)}")


# Template environment

TEMPLATES = Environment(
    loader=PackageLoader("padrate", "templates"),
    undefined=StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
TEMPLATES.filters["number"] = lambda value: _number(value, "library header")


# Tables and timing

def _placeholder(count):
    return ", ".join(str(position) for position in range(1, count + 1))


def _table(name, table, templates, where, kind="delay"):
    where = f"{where} {name}"
    _check_keys(table, TABLE_KEYS, where)
    missing = [key for key in TABLE_KEYS if table.get(key) is None]
    if missing:
        raise ValueError(f"{where} lacks {', '.join(missing)}")
    index_1, index_2, values = (table[key] for key in TABLE_KEYS)

    # Check the values against both indices
    if not len(index_1) or not len(index_2):
        raise ValueError(f"{where} has an empty index")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"{where} values are not {len(index_1)} rows of {len(index_2)}")

    # Share one template per kind and shape; each table gives its own indices
    template = f"{kind}_template_{len(index_1)}x{len(index_2)}"
    templates[(kind, len(index_1), len(index_2))] = {
        "name": template,
        "variables": TEMPLATE_VARIABLES[kind],
        "index_1": _placeholder(len(index_1)),
        "index_2": _placeholder(len(index_2)),
    }
    return {
        "name": name,
        "template": template,
        "index_1": _numbers(index_1, f"{where} index_1"),
        "index_2": _numbers(index_2, f"{where} index_2"),
        "rows": [_numbers(row, f"{where} values") for row in values],
    }


def _timing(timing, templates, where):
    _check_keys(timing, [name for name, _ in TIMING_ATTRIBUTES] + ["tables"], where)
    where = f"{where} from {timing.get('related_pin')}"
    tables = timing.get("tables") or {}
    return {
        "attributes": _attributes(timing, TIMING_ATTRIBUTES, where),
        "tables": [_table(name, table, templates, where) for name, table in tables.items()],
    }


# Cells and pins

def _electromigration(group, templates, where):
    _check_keys(group, ("related_pin", "when", "table"), where)
    if not group.get("related_pin") or group.get("table") is None:
        raise ValueError(f"{where} electromigration lacks its related pin or table")
    table = _table("em_max_toggle_rate", group["table"], templates, where, kind="em")
    return {"attributes": _attributes(group, EM_ATTRIBUTES, where), "table": table}


def _pin(name, pin, templates, where):
    where = f"{where} pin {name}"
    _check_keys(pin, [attribute for attribute, _ in PIN_ATTRIBUTES] + ["timing", "electromigration"], where)
    if pin.get("direction") not in DIRECTIONS:
        raise ValueError(f"{where} direction is not one of {', '.join(DIRECTIONS)}: {pin.get('direction')}")
    return {
        "name": name,
        "attributes": _attributes(pin, PIN_ATTRIBUTES, where),
        "timing": [_timing(timing, templates, where) for timing in pin.get("timing") or []],
        "electromigration": [_electromigration(group, templates, where) for group in pin.get("electromigration") or []],
    }


def _cell(name, cell, templates):
    where = f"cell {name}"
    _check_keys(cell, CELL_KEYS, where)
    pins = cell.get("pins") or {}
    return {
        "name": name,
        "area": _number(cell["area"], f"{where} area") if cell.get("area") is not None else None,
        "pg_pins": list(cell.get("pg_pins") or []),
        "pins": [_pin(pin, attributes, templates, where) for pin, attributes in pins.items()],
    }


def _voltage_groups(header, cells, kind):
    groups = getattr(header, kind)
    used = {pin[kind] for cell in cells.values() for pin in (cell.get("pins") or {}).values() if pin.get(kind)}
    missing = sorted(used - set(groups))
    if missing:
        raise ValueError(f"{kind} {', '.join(missing)} is named by a pin but not in {header.path}")
    return {label: values for label, values in groups.items() if label in used}


# Library

def render_liberty(library: dict) -> str:
    missing = [key for key in ("name", "header", "cells") if library.get(key) is None]
    if missing:
        raise ValueError(f"library lacks {', '.join(missing)}")
    header = library["header"]

    # Check the kit's units match the tables, which are in ns and pF
    if header.time_unit != "1ns" or tuple(header.capacitive_load_unit) != (1, "pf"):
        raise ValueError(
            f"{header.path} units are {header.time_unit} and {header.capacitive_load_unit}, "
            "but padrate tables are in 1ns and (1, pf)"
        )

    templates = {}
    cells = [_cell(name, cell, templates) for name, cell in library["cells"].items()]
    comment = library.get("comment")
    return TEMPLATES.get_template("liberty.lib.j2").render(
        name=library["name"],
        comment=_text(comment, "library comment") if comment else None,
        header=header,
        templates=[templates[shape] for shape in sorted(templates) if shape[0] == "delay"],
        em_templates=[templates[shape] for shape in sorted(templates) if shape[0] == "em"],
        input_voltage=_voltage_groups(header, library["cells"], "input_voltage"),
        output_voltage=_voltage_groups(header, library["cells"], "output_voltage"),
        cells=cells,
    )


def write_liberty(library: dict, path) -> Path:
    return replace_file(path, render_liberty(library))


def replace_file(path, text) -> Path:
    """Write a view whole, through a temporary name, so a failed write leaves the previous file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w") as file:
            file.write(text)
            file.flush()
            os.fsync(file.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path
