"""ALF electromigration view of the pad cells"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import frequency, views


class AlfError(ValueError):
    def __init__(self, message, line=None):
        self.line = line
        super().__init__(f"line {line}: {message}" if line is not None else message)


MEASUREMENTS = ("peak", "average", "absolute_average", "rms")
AVERAGED = ("average", "absolute_average", "rms")
ROLES = ("event", "cycle")

# ALF spelling of a pin's direction
DIRECTIONS = {"input": "input", "output": "output", "inout": "both", "both": "both", "none": "none"}
PIN_TYPES = {"signal": "digital", "supply": "supply"}

# Library units: keyword, multiplier, name
UNITS = (
    ("CURRENT", "1e-3", "mA"),
    ("CAPACITANCE", "1e-12", "pF"),
    ("SLEWRATE", "1e-9", "ns"),
    ("FREQUENCY", "1e6", "MHz"),
    ("TEMPERATURE", "1", "degrees C"),
)

# Characters of numbers per TABLE line
TABLE_WIDTH = 80

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


# Value spelling

def _number(value):
    text = f"{float(value):.10g}"
    return "0" if text == "-0" else text


def _wrap(values):
    lines, line = [], []
    for value in values:
        text = _number(value)
        if line and len(" ".join(line)) + 1 + len(text) > TABLE_WIDTH:
            lines.append(" ".join(line))
            line = []
        line.append(text)
    if line:
        lines.append(" ".join(line))
    return lines


def _table_lines(values):
    lines = _wrap(values)
    if len(lines) == 1:
        return [f"TABLE {{ {lines[0]} }}"]
    return ["TABLE {", *(f"  {line}" for line in lines), "}"]


def _name(value, where):
    if not isinstance(value, str) or not NAME.match(value):
        raise AlfError(f"{where} is not an ALF name: {value!r}")
    return value


def _line(value, where):
    value = str(value)
    if "\n" in value or "\r" in value:
        raise AlfError(f"{where} holds a line break: {value!r}")
    return value


def _positive(value):
    try:
        return math.isfinite(float(value)) and float(value) > 0
    except (TypeError, ValueError):
        return False


def _axis(values, where):
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AlfError(f"{where} is not a list of numbers") from None
    if axis.ndim != 1 or axis.size == 0:
        raise AlfError(f"{where} is not a flat, non-empty list")
    if not np.all(np.isfinite(axis)):
        raise AlfError(f"{where} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise AlfError(f"{where} do not rise strictly: {axis.tolist()}")
    return axis


def _pin(pin_names, name, where):
    if name not in pin_names:
        raise AlfError(f"{where} names {name!r}, which is not a pin of the cell")
    return name


# Tables for the template

def _model(grid, slew_pin, load_pin, model_range, where):
    slews = _axis(grid["slews"], f"{where} slews")
    loads = _axis(grid["loads"], f"{where} loads")
    temps = _axis(grid["temps"], f"{where} temps")
    try:
        values = np.asarray(grid["values"], dtype=float)
    except (TypeError, ValueError):
        raise AlfError(f"{where} values are not numbers") from None
    shape = (slews.size, loads.size, temps.size)
    if values.shape != shape:
        raise AlfError(f"{where} values have shape {values.shape}, but the axes make {shape}")
    if not np.all(np.isfinite(values)):
        raise AlfError(f"{where} values hold one that is not finite")

    # Mark the temperatures the device models do not cover
    low, high = model_range
    outside = [temp for temp in temps if temp < low or temp > high]
    extrapolated = None
    if outside:
        extrapolated = (f"{' '.join(_number(temp) for temp in outside)}: extrapolated, "
                        f"outside the device models' {_number(low)} to {_number(high)} C")

    # Write one run of the first axis per line, since it varies fastest
    flat = values.reshape(-1, order="F")
    rows = [line for start in range(0, flat.size, slews.size) for line in _wrap(flat[start:start + slews.size])]
    return {
        "header": [
            {"keyword": "SLEWRATE", "pin": slew_pin, "table": _table_lines(slews), "extrapolated": None},
            {"keyword": "CAPACITANCE", "pin": load_pin, "table": _table_lines(loads), "extrapolated": None},
            {"keyword": "TEMPERATURE", "pin": None, "table": _table_lines(temps), "extrapolated": extrapolated},
        ],
        "rows": rows,
    }


def _current(current, vector, pin_names, model_range, where):
    name = _name(current.get("name"), f"{where} current name")
    where = f"{where} current {name}"
    measurement = current.get("measurement")
    if measurement not in MEASUREMENTS:
        raise AlfError(f"{where} has measurement {measurement!r}, not one of {', '.join(MEASUREMENTS)}")

    # Take the frequency on the averaged measurements alone
    frequency = current.get("frequency_mhz")
    if measurement == "peak" and frequency is not None:
        raise AlfError(f"{where} is a peak current but gives a frequency of {frequency} MHz")
    if measurement in AVERAGED:
        if frequency is None:
            raise AlfError(f"{where} is an {measurement} current without its reference frequency")
        if not _positive(frequency):
            raise AlfError(f"{where} frequency is not a positive number: {frequency!r}")

    model = _model(current, vector["slew_pin"], vector["load_pin"], model_range, where)
    model.update(
        name=f"{name}_{measurement}",
        pin=_pin(pin_names, current.get("pin"), f"{where} pin"),
        measurement=measurement,
        frequency=None if frequency is None else _number(frequency),
    )
    return model


def _vector(vector, pin_names, model_range, where):
    notation = _line(vector.get("notation", ""), f"{where} vector notation").strip()
    if not (notation.startswith("(") and notation.endswith(")")):
        raise AlfError(f"{where} vector notation is not in parentheses: {notation!r}")
    where = f"{where} vector {notation}"
    if vector.get("role") not in ROLES:
        raise AlfError(f"{where} has role {vector.get('role')!r}, not one of {', '.join(ROLES)}")
    _pin(pin_names, vector.get("slew_pin"), f"{where} slew pin")
    _pin(pin_names, vector.get("load_pin"), f"{where} load pin")

    currents = [_current(current, vector, pin_names, model_range, where) for current in vector.get("currents") or []]
    names = [current["name"] for current in currents]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise AlfError(f"{where} writes {', '.join(repeated)} more than once")

    limit = vector.get("limit")
    if limit is not None:
        limit = _model(limit, vector["slew_pin"], vector["load_pin"], model_range, f"{where} limit")
    return {
        "notation": " ".join(notation.split()),
        "note": _line(vector.get("note") or "", f"{where} note"),
        "currents": currents,
        "limit": limit,
    }


def _cell(cell, model_range):
    name = _name(cell.get("name"), "cell name")
    where = f"cell {name}"

    # Spell the pins
    pins = []
    for pin in cell.get("pins") or []:
        pin_name = _name(pin.get("name"), f"{where} pin name")
        direction = DIRECTIONS.get(pin.get("direction"))
        pin_type = PIN_TYPES.get(pin.get("kind"))
        if direction is None:
            raise AlfError(f"{where} pin {pin_name} has direction {pin.get('direction')!r}")
        if pin_type is None:
            raise AlfError(f"{where} pin {pin_name} has kind {pin.get('kind')!r}, not signal or supply")
        pins.append({"name": pin_name, "direction": direction, "pin_type": pin_type})
    pin_names = [pin["name"] for pin in pins]
    if len(set(pin_names)) != len(pin_names):
        raise AlfError(f"{where} lists a pin twice")

    vectors = [_vector(vector, set(pin_names), model_range, where) for vector in cell.get("vectors") or []]
    notations = [vector["notation"] for vector in vectors]
    if len(set(notations)) != len(notations):
        raise AlfError(f"{where} lists a vector twice")
    return {"name": name, "pins": pins, "vectors": vectors}


# Writer

def render(model: dict) -> str:
    library = _name(model.get("library"), "library name")

    # Check the device models' temperature range
    try:
        low, high = (float(value) for value in model["model_range_c"])
    except (KeyError, TypeError, ValueError):
        raise AlfError(f"model_range_c is not a pair of numbers: {model.get('model_range_c')!r}") from None
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise AlfError(f"model_range_c is not a rising pair: {low} {high}")

    frequency = model.get("reference_frequency_mhz")
    if not _positive(frequency):
        raise AlfError(f"reference_frequency_mhz is not a positive number: {frequency!r}")

    cells = [_cell(cell, (low, high)) for cell in model.get("cells") or []]
    names = [cell["name"] for cell in cells]
    if len(set(names)) != len(names):
        raise AlfError("a cell is listed twice")

    comment = model.get("comment")
    return views.TEMPLATES.get_template("alf.alf.j2").render(
        name=library,
        comment=_line(comment, "library comment") if comment else None,
        units=UNITS,
        cells=cells,
    )


def write(model: dict, path) -> Path:
    return views.replace_file(path, render(model))


# Reader results

@dataclass
class Table:
    axes: list
    values: np.ndarray

    def at(self, *point) -> float:
        """Multilinear interpolation inside the axes; a point outside any axis is an error."""
        if len(point) != len(self.axes):
            raise AlfError(f"table has {len(self.axes)} axes, but the point has {len(point)} values")
        if not all(math.isfinite(float(value)) for value in point):
            raise AlfError(f"point {point} is not finite")

        # Turn each falling axis round, with its values
        axes, values = [], self.values
        for number, ((keyword, _, axis), value) in enumerate(zip(self.axes, point)):
            if axis.size > 1 and axis[0] > axis[-1]:
                axis = axis[::-1]
                values = np.flip(values, axis=number)
            if axis.size > 1 and not axis[0] <= float(value) <= axis[-1]:
                raise AlfError(f"{keyword} {float(value):g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
            axes.append(axis)
        try:
            return float(frequency.multilinear(axes, values, [point])[0])
        except frequency.FrequencyError as error:
            raise AlfError(str(error)) from None


@dataclass
class Current:
    name: str
    pin: str
    measurement: str
    frequency_mhz: float
    table: Table


@dataclass
class Vector:
    notation: str
    currents: dict = field(default_factory=dict)
    limit: Table = None


@dataclass
class Cell:
    name: str
    pins: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)


@dataclass
class Library:
    name: str
    units: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)


# Tokenizer

_TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<unclosed>/\*)
  | (?P<string>"[^"\n]*")
  | (?P<mark>[{}=;()])
  | (?P<word>[^\s{}=;()"/]+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)


@dataclass
class _Token:
    kind: str
    text: str
    line: int
    start: int
    end: int


def _tokens(text):
    tokens, line = [], 1
    for match in _TOKEN.finditer(text):
        kind, piece = match.lastgroup, match.group()
        if kind == "unclosed":
            raise AlfError("comment opened with /* is never closed", line)
        if kind == "mark":
            tokens.append(_Token(piece, piece, line, match.start(), match.end()))
        elif kind in ("word", "string", "other"):
            tokens.append(_Token(kind, piece, line, match.start(), match.end()))
        line += piece.count("\n")
    return tokens


# Parser

@dataclass
class _Node:
    keyword: str
    line: int
    name: str = None
    value: str = None
    children: list = None
    items: list = None


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def last_line(self):
        return self.tokens[-1].line if self.tokens else 1

    def statements(self, opener=None):
        nodes = []
        while True:
            token = self.peek()
            if token is None:
                if opener is not None:
                    raise AlfError(f"{opener.keyword} opened here is never closed", opener.line)
                return nodes
            if token.kind == "}":
                if opener is None:
                    raise AlfError("'}' closes no group", token.line)
                self.take()
                return nodes
            nodes.append(self.statement())

    def statement(self):
        token = self.take()
        if token.kind != "word":
            raise AlfError(f"expected a keyword, found {token.text!r}", token.line)
        node = _Node(token.text, token.line)

        # Read the name, or a vector's expression
        following = self.peek()
        if following is not None and following.kind in ("word", "string"):
            node.name = self.take().text
        elif following is not None and following.kind == "(":
            node.name = self.expression()

        # Read the value
        following = self.peek()
        if following is not None and following.kind == "=":
            self.take()
            value = self.take()
            if value is None or value.kind not in ("word", "string"):
                raise AlfError(f"{node.keyword} = is not followed by a value", token.line)
            node.value = value.text

        # Close the statement or open its group
        following = self.take()
        if following is None or following.kind not in (";", "{"):
            spelled = " ".join(part for part in (node.keyword, node.name) if part)
            if node.value is not None:
                spelled += f" = {node.value}"
            found = "the end of the text" if following is None else repr(following.text)
            raise AlfError(f"expected ';' or '{{' after {spelled}, found {found}", token.line)
        if following.kind == "{":
            if node.keyword == "TABLE":
                node.items = self.items(node)
            else:
                node.children = self.statements(node)
        return node

    def expression(self):
        opening = self.take()
        depth = 0
        while True:
            token = self.take()
            if token is None:
                raise AlfError("'(' is never closed", opening.line)
            if token.kind == "(":
                depth += 1
            elif token.kind == ")":
                if depth == 0:
                    break
                depth -= 1
            elif token.kind in ("{", "}", ";"):
                raise AlfError(f"'(' is not closed before {token.text!r}", opening.line)

        # Keep the expression as written, with its spacing made plain
        inner = self.text[opening.end:token.start]
        inner = re.sub(r"//[^\n]*|/\*.*?\*/", " ", inner, flags=re.DOTALL)
        return f"({' '.join(inner.split())})"

    def items(self, opener):
        items = []
        while True:
            token = self.take()
            if token is None:
                raise AlfError("TABLE opened here is never closed", opener.line)
            if token.kind == "}":
                return items
            if token.kind not in ("word", "string"):
                raise AlfError(f"TABLE holds {token.text!r}", token.line)
            items.append(token)


# Interpretation

def _children(node, keyword):
    return [child for child in node.children or [] if child.keyword == keyword]


def _only(node, keyword):
    found = _children(node, keyword)
    if len(found) > 1:
        raise AlfError(f"{node.keyword} gives {keyword} more than once", found[1].line)
    return found[0] if found else None


def _annotation(node, keyword):
    child = _only(node, keyword)
    return None if child is None else child.value


def _parse_number(text, line, where):
    if text is None or not NUMBER.match(text):
        raise AlfError(f"{where} holds {text!r}, which is not a number", line)
    return float(text)


def _read_axis(node):
    table = _only(node, "TABLE")
    if table is None or table.items is None:
        raise AlfError(f"HEADER {node.keyword} has no TABLE", node.line)
    axis = np.array([_parse_number(token.text, token.line, f"{node.keyword} axis") for token in table.items])
    if axis.size == 0:
        raise AlfError(f"{node.keyword} axis is empty", table.line)

    # Accept a rising or a falling axis, never a mixed one
    steps = np.diff(axis)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        written = " ".join(token.text for token in table.items)
        raise AlfError(f"{node.keyword} axis neither rises nor falls strictly: {written}", table.line)
    return (node.keyword, _annotation(node, "PIN"), axis)


def _read_table(node, where):
    header = _only(node, "HEADER")
    if header is None or header.children is None:
        raise AlfError(f"{where} has no HEADER", node.line)
    axes = [_read_axis(child) for child in header.children]
    if not axes:
        raise AlfError("HEADER is empty", header.line)

    table = _only(node, "TABLE")
    if table is None or table.items is None:
        raise AlfError(f"{where} has no TABLE", node.line)
    shape = tuple(axis.size for _, _, axis in axes)
    count = math.prod(shape)
    if len(table.items) != count:
        raise AlfError(f"TABLE holds {len(table.items)} values, but its HEADER makes {count}", table.line)
    values = np.array([_parse_number(token.text, token.line, "TABLE") for token in table.items])
    return Table(axes, values.reshape(shape, order="F"))


def _read_current(node):
    measurement = _annotation(node, "MEASUREMENT")
    if measurement not in MEASUREMENTS:
        raise AlfError(f"CURRENT {node.name or ''} has measurement {measurement!r}, "
                       f"not one of {', '.join(MEASUREMENTS)}", node.line)

    # Require the frequency on the averaged measurements alone
    frequency = _only(node, "FREQUENCY")
    if measurement in AVERAGED and (frequency is None or frequency.value is None):
        raise AlfError(f"{measurement} CURRENT {node.name or ''} has no FREQUENCY", node.line)
    if measurement == "peak" and frequency is not None:
        raise AlfError(f"peak CURRENT {node.name or ''} gives a FREQUENCY", frequency.line)
    frequency_mhz = None
    if frequency is not None:
        frequency_mhz = _parse_number(frequency.value, frequency.line, "FREQUENCY")

    table = _read_table(node, f"CURRENT {node.name or ''}".strip())
    return Current(node.name, _annotation(node, "PIN"), measurement, frequency_mhz, table)


def _read_limit(node):
    frequency = _only(node, "FREQUENCY")
    maximum = None if frequency is None else _only(frequency, "MAX")
    if maximum is None:
        return None
    return _read_table(maximum, "LIMIT FREQUENCY MAX")


def _read_vector(node):
    vector = Vector(node.name)
    for child in node.children or []:
        if child.keyword == "CURRENT":
            current = _read_current(child)
            key = current.name or current.measurement
            if key in vector.currents:
                raise AlfError(f"VECTOR {node.name} has CURRENT {key} twice", child.line)
            vector.currents[key] = current
        elif child.keyword == "LIMIT":
            if vector.limit is not None:
                raise AlfError(f"VECTOR {node.name} has two frequency LIMITs", child.line)
            vector.limit = _read_limit(child)
    return vector


def _read_cell(node):
    cell = Cell(node.name)
    for child in node.children or []:
        if child.keyword == "PIN" and child.name:
            if child.name in cell.pins:
                raise AlfError(f"CELL {node.name} has PIN {child.name} twice", child.line)
            cell.pins[child.name] = {
                annotation.keyword: annotation.value
                for annotation in child.children or [] if annotation.value is not None
            }
        elif child.keyword == "VECTOR":
            if not child.name or not child.name.startswith("("):
                raise AlfError("VECTOR has no expression", child.line)
            if child.name in cell.vectors:
                raise AlfError(f"CELL {node.name} has VECTOR {child.name} twice", child.line)
            cell.vectors[child.name] = _read_vector(child)
    return cell


def _read_library(node):
    library = Library(node.name)
    for child in node.children or []:
        if child.keyword == "CELL":
            if child.name in library.cells:
                raise AlfError(f"CELL {child.name} appears twice", child.line)
            library.cells[child.name] = _read_cell(child)
        elif child.name is None and child.children is not None:
            unit = _annotation(child, "UNIT")
            if unit is not None:
                library.units[child.keyword] = _parse_number(unit, child.line, "UNIT")
    return library


def read(path_or_text) -> Library:
    """Read ALF text, or the file it names; a str with a line break, a brace or a semicolon is taken as text."""
    if isinstance(path_or_text, os.PathLike):
        text = Path(path_or_text).read_text()
    elif not path_or_text.strip() or any(mark in path_or_text for mark in "\n{;"):
        text = path_or_text
    else:
        text = Path(path_or_text).read_text()

    parser = _Parser(text)
    if not parser.tokens:
        raise AlfError("the text is empty", 1)
    nodes = parser.statements()
    libraries = [node for node in nodes if node.keyword == "LIBRARY"]
    if not libraries:
        raise AlfError("the text holds no LIBRARY", parser.last_line())
    if len(libraries) > 1:
        raise AlfError("the text holds more than one LIBRARY", libraries[1].line)
    if libraries[0].children is None:
        raise AlfError("LIBRARY is not a group", libraries[0].line)
    return _read_library(libraries[0])
