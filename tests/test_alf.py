"""ALF writer and reader tests"""

import numpy as np
import pytest

from padrate import alf
from padrate.alf import AlfError

CELL = "sg13g2_IOPadOut30mA"
RISE = "(01 c2p -> 01 pad)"
CYCLE = "(01 c2p -> 01 pad -> 10 c2p -> 10 pad)"

SLEWS = [0.1, 0.5, 2.0]
LOADS = [1.0, 5.0, 20.0]
TEMPS = [-40.0, 25.0, 125.0]


# Made-up model

def _values(slews, loads, temps, scale=1.0):
    # Add a product term and an odd fraction, so no two corners are equal and .10g has work to do
    i, j, k = np.meshgrid(range(len(slews)), range(len(loads)), range(len(temps)), indexing="ij")
    return scale * (1 + i + 10 * j + 100 * k + i * j * k) + 0.123456789012


def _grid(temps=TEMPS, scale=1.0):
    return {"slews": SLEWS, "loads": LOADS, "temps": temps, "values": _values(SLEWS, LOADS, temps, scale)}


def _current(name, measurement, frequency, scale, temps=TEMPS):
    return {"name": name, "pin": "pad", "measurement": measurement, "frequency_mhz": frequency, **_grid(temps, scale)}


def _model(temps=TEMPS, **changes):
    charge = _current("path_charge", "peak", None, 1.0, temps)
    charge.update(changes)
    return {
        "library": "padrate_typ_1p2V_3p3V_25C",
        "comment": "made by the ALF tests",
        "model_range_c": [-40, 125],
        "reference_frequency_mhz": 100.0,
        "cells": [{
            "name": CELL,
            "pins": [{"name": "c2p", "direction": "input", "kind": "signal"},
                     {"name": "pad", "direction": "output", "kind": "signal"},
                     {"name": "iovdd", "direction": "input", "kind": "supply"}],
            "vectors": [
                {"notation": RISE, "role": "event", "note": "rising pad edge through the PMOS clamp",
                 "slew_pin": "c2p", "load_pin": "pad",
                 "currents": [charge, _current("path_charge", "rms", 100.0, 0.37, temps)],
                 "limit": None},
                {"notation": CYCLE, "role": "cycle", "note": "highest toggle rate of the pad",
                 "slew_pin": "c2p", "load_pin": "pad", "currents": [], "limit": _grid(temps, 7.3)},
            ],
        }],
    }


def _hand_text(slews="0.1 0.5 2", values="1 2 3 4 5 6 7 8 9 10 11 12", measurement="peak", frequency=""):
    return f"""// hand-written
LIBRARY hand {{
  CURRENT {{ UNIT = 1e-3; }}
  CELL pad_cell {{
    PIN c2p {{ DIRECTION = input; }}
    PIN pad {{ DIRECTION = output; }}
    VECTOR ( 01 c2p
             -> 01 pad ) {{
      CURRENT drive {{
        PIN = pad; MEASUREMENT = {measurement}; {frequency}
        HEADER {{
          SLEWRATE {{ PIN = c2p; TABLE {{ {slews} }} }}
          CAPACITANCE {{ PIN = pad; TABLE {{ 1 10 }} }}
          TEMPERATURE {{ TABLE {{ 25 125 }} }}
        }}
        TABLE {{ {values} }}
      }}
    }}
  }}
}}
"""


def _hand_table(**changes):
    return alf.read(_hand_text(**changes)).cells["pad_cell"].vectors[RISE].currents["drive"].table


# Round trip

def test_round_trip(tmp_path):
    print("one cell, an event with a peak and an rms current and a cycle with a limit, written and read back")
    model = _model()
    path = alf.write(model, tmp_path / "deep" / "padrate.alf")
    library = alf.read(path)
    assert library.name == "padrate_typ_1p2V_3p3V_25C"
    assert library.units == {"CURRENT": 1e-3, "CAPACITANCE": 1e-12, "SLEWRATE": 1e-9, "FREQUENCY": 1e6,
                             "TEMPERATURE": 1.0}

    cell = library.cells[CELL]
    assert cell.pins["iovdd"] == {"DIRECTION": "input", "PINTYPE": "supply"}
    assert list(cell.vectors) == [RISE, CYCLE]
    event, cycle = cell.vectors[RISE], cell.vectors[CYCLE]
    assert list(event.currents) == ["path_charge_peak", "path_charge_rms"] and event.limit is None
    assert cycle.currents == {} and cycle.limit is not None

    written = model["cells"][0]["vectors"]
    pairs = [(event.currents["path_charge_peak"].table, written[0]["currents"][0]),
             (event.currents["path_charge_rms"].table, written[0]["currents"][1]),
             (cycle.limit, written[1]["limit"])]
    for table, grid in pairs:
        assert [(keyword, pin) for keyword, pin, _ in table.axes] == [("SLEWRATE", "c2p"), ("CAPACITANCE", "pad"),
                                                                       ("TEMPERATURE", None)]
        for (_, _, axis), key in zip(table.axes, ("slews", "loads", "temps")):
            np.testing.assert_allclose(axis, grid[key], rtol=1e-9, atol=0)
        np.testing.assert_allclose(table.values, grid["values"], rtol=1e-9, atol=0)

    peak, rms = event.currents["path_charge_peak"], event.currents["path_charge_rms"]
    assert (peak.pin, peak.measurement, peak.frequency_mhz) == ("pad", "peak", None)
    assert (rms.measurement, rms.frequency_mhz) == ("rms", 100.0)


# Table order

def test_first_axis_varies_fastest():
    print("3x2x2 table written 1 to 12: value at (i, j, k) is 1 + i + 3*(j + 2*k)")
    table = _hand_table()
    assert table.values.shape == (3, 2, 2)
    assert table.values[2, 0, 0] == 3
    assert table.values[0, 1, 0] == 4
    assert table.values[0, 0, 1] == 7
    assert table.values[1, 1, 1] == 11
    assert table.at(2.0, 10.0, 25.0) == 6


def test_writer_puts_the_first_axis_first():
    print("the writer's first TABLE line holds the slews at the first load and temperature")
    lines = alf.render(_model()).splitlines()
    start = lines.index("        TABLE {")
    rows = lines[start + 1:start + 3]
    expected = _values(SLEWS, LOADS, TEMPS)
    assert [float(value) for value in rows[0].split()] == pytest.approx(expected[:, 0, 0], rel=1e-9)
    assert [float(value) for value in rows[1].split()] == pytest.approx(expected[:, 1, 0], rel=1e-9)


# Interpolation

def _interpolation_table():
    model = _model()
    return alf.read(alf.render(model)).cells[CELL].vectors[RISE].currents["path_charge_peak"].table


@pytest.mark.parametrize("point, expected", [
    # Last interval of each axis: index 1.5, 1.25 and 1.75, so 1 + 1.5 + 12.5 + 175 + 1.5 * 1.25 * 1.75
    ((1.25, 8.75, 100.0), 193.28125),
    # First interval: index 0.5, 0.25 and 0.5, so 1 + 0.5 + 2.5 + 50 + 0.5 * 0.25 * 0.5
    ((0.3, 2.0, -7.5), 54.0625),
])
def test_trilinear_off_the_grid(point, expected):
    print(f"at {point}, expected {expected} plus the table's offset")
    assert _interpolation_table().at(*point) == pytest.approx(expected + 0.123456789012, rel=1e-9)


@pytest.mark.parametrize("point", [(2.0001, 5.0, 25.0), (0.0999, 5.0, 25.0), (0.5, 20.001, 25.0),
                                   (0.5, 0.999, 25.0), (0.5, 5.0, 125.01), (0.5, 5.0, -40.01)])
def test_point_past_an_axis_end(point):
    print(f"at {point}, just outside the table")
    with pytest.raises(AlfError):
        _interpolation_table().at(*point)


def test_falling_axis_keeps_its_values():
    print("slews written 2 0.5 0.1: each value stays with the slew it is written against")
    table = _hand_table(slews="2 0.5 0.1")
    np.testing.assert_array_equal(table.axes[0][2], [2.0, 0.5, 0.1])
    assert table.at(2.0, 1.0, 25.0) == 1
    assert table.at(0.5, 1.0, 25.0) == 2
    assert table.at(0.1, 10.0, 125.0) == 12
    assert table.at(1.25, 1.0, 25.0) == pytest.approx(1.5)


# Garbled text

@pytest.mark.parametrize("label, text", [
    ("missing ';'", _hand_text().replace("PIN = pad; MEASUREMENT", "PIN = pad MEASUREMENT")),
    ("unbalanced brace", _hand_text().rstrip()[:-1]),
    ("extra brace", _hand_text() + "}\n"),
    ("wrong value count", _hand_text(values="1 2 3 4 5 6 7 8 9 10 11")),
    ("non-numeric value", _hand_text(values="1 2 3 4 5 6 7 8 x 10 11 12")),
    ("average without FREQUENCY", _hand_text(measurement="average")),
    ("unknown measurement", _hand_text(measurement="typical")),
    ("repeated axis value", _hand_text(slews="0.1 0.5 0.5")),
    ("current without HEADER", _hand_text().replace("HEADER", "EXTRA")),
    ("empty text", ""),
    ("comments alone", "// nothing here\n/* nor here */\n"),
    ("no LIBRARY", "CELL lonely { PIN a { DIRECTION = input; } }\n"),
])
def test_garbled_text_fails(label, text):
    print(f"{label}: refused")
    with pytest.raises(AlfError, match=r"^line \d+: "):
        alf.read(text)


def test_average_with_frequency_reads():
    table = _hand_table(measurement="average", frequency="FREQUENCY = 100;")
    assert table.values.shape == (3, 2, 2)


def test_error_names_the_line():
    print("a missing ';' on line 10 is reported there")
    text = _hand_text().replace("PIN = pad; MEASUREMENT", "PIN = pad MEASUREMENT")
    with pytest.raises(AlfError, match=r"^line 10: "):
        alf.read(text)


# Writer refusals

def _change(path, value):
    def change(model):
        group = model["cells"][0]["vectors"][0]["currents"][0]
        for key in path[:-1]:
            group = group[key]
        group[path[-1]] = value
    return change


def _with_nan():
    values = _values(SLEWS, LOADS, TEMPS)
    values[1, 2, 0] = np.nan
    return values


@pytest.mark.parametrize("label, change", [
    ("shape mismatch", _change(["values"], np.ones((3, 3, 2)))),
    ("NaN value", _change(["values"], _with_nan())),
    ("falling axis", _change(["slews"], [2.0, 0.5, 0.1])),
    ("repeated axis value", _change(["loads"], [1.0, 5.0, 5.0])),
    ("frequency on a peak", _change(["frequency_mhz"], 100.0)),
    ("unknown measurement", _change(["measurement"], "typical")),
])
def test_writer_refuses(label, change):
    print(f"{label}: refused")
    model = _model()
    change(model)
    with pytest.raises(AlfError):
        alf.render(model)


def test_writer_refuses_an_rms_without_frequency():
    model = _model()
    model["cells"][0]["vectors"][0]["currents"][1]["frequency_mhz"] = None
    with pytest.raises(AlfError):
        alf.render(model)


# Extrapolated temperatures

def test_extrapolated_temperatures_are_marked():
    print("150 C lies outside the device models' -40 to 125 C, 125 C does not")
    lines = alf.render(_model(temps=[25.0, 125.0, 150.0])).splitlines()
    tables = [number for number, line in enumerate(lines) if line.strip() == "TABLE { 25 125 150 }"]
    assert len(tables) == 3
    for number in tables:
        assert lines[number - 1].strip() == "// 150: extrapolated, outside the device models' -40 to 125 C"

    inside = alf.render(_model(temps=[25.0, 125.0])).splitlines()
    assert not any("extrapolated" in line for line in inside)
