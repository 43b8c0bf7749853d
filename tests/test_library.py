"""Liberty assembly tests on made-up tables"""

import numpy as np
import pytest

from padrate import characterize, kit, library, tables

CORNER = "typ_1p2V_3p3V_25C"
ARC = characterize.arc_named("sg13g2_IOPadIn.pad.p2c")

# Made-up transition tables; p2c has no max_transition of its own, so the kit's default of 1.2 ns applies
SLEWS = [0.1, 1.0, 3.0]
LOADS = [0.1, 0.5, 1.0, 2.0]

# Worst rise row is the middle one: 1.2 ns between 1.0 pF (1.1 ns) and 2.0 pF (2.0 ns), at 1 + 0.1 / 0.9 pF
RISE = [[0.2, 0.6, 1.0, 1.8],
        [0.3, 0.7, 1.1, 2.0],
        [0.25, 0.65, 1.05, 1.9]]
RISE_LOAD = 1.0 + 0.1 / 0.9

# Worst fall row is the last one: 1.2 ns between 0.5 pF (0.8 ns) and 1.0 pF (1.3 ns), at 0.5 + 0.8 * 0.5 pF
FALL = [[0.2, 0.5, 0.9, 1.6],
        [0.25, 0.6, 1.0, 1.9],
        [0.3, 0.8, 1.3, 2.2]]
FALL_LOAD = 0.9


@pytest.fixture(scope="module")
def header():
    return kit.read_header(CORNER)


def _found(rise, fall):
    return {"rise_transition": {"index_1": SLEWS, "index_2": LOADS, "values": rise},
            "fall_transition": {"index_1": SLEWS, "index_2": LOADS, "values": fall}}


# Median against the kit

def _kit_table(header, name):
    return header.tables[(ARC.cell, ARC.pin, ARC.related, ARC.timing_type, name)]


@pytest.mark.parametrize("name", kit.TABLE_NAMES)
def test_kit_median_of_a_scaled_table(header, name):
    print(f"{name} at 1.2 times the kit's")
    index_1, index_2, values = _kit_table(header, name)
    table = {"index_1": index_1, "index_2": index_2, "values": (1.2 * np.array(values)).tolist()}
    median, errors = library.kit_median(header, ARC, name, table)
    assert median == pytest.approx(20.0)
    assert len(errors) == len(index_1) * len(index_2)


def test_kit_median_of_a_smaller_table(header):
    # Only the kit points inside the table count: 4 slews by 3 loads
    print("cell_fall at 0.9 times the kit's over part of its grid")
    index_1, index_2, values = _kit_table(header, "cell_fall")
    table = {"index_1": index_1[:4], "index_2": index_2[:3],
             "values": [[0.9 * value for value in row[:3]] for row in values[:4]]}
    median, errors = library.kit_median(header, ARC, "cell_fall", table)
    assert median == pytest.approx(10.0)
    assert len(errors) == 12
    assert max(error["slew"] for error in errors) == index_1[3]


def test_kit_median_without_kit_points(header):
    print("table between the kit's grid points")
    table = {"index_1": [0.13, 0.2], "index_2": [0.03, 0.04], "values": [[0.5, 0.6], [0.55, 0.65]]}
    with pytest.raises(library.LibraryError, match="no kit grid point"):
        library.kit_median(header, ARC, "cell_rise", table)


# Max capacitance

def test_max_capacitance_limit(header):
    print("p2c takes the kit's default max_transition")
    assert header.pins[(ARC.cell, ARC.pin)].get("max_transition") is None
    _, limit = library.max_capacitance(header, ARC, _found(RISE, FALL))
    assert limit == header.default_max_transition == 1.2


def test_max_capacitance_fall_binds(header):
    print(f"fall binds at {FALL_LOAD} pF, rise at {RISE_LOAD:.4f} pF")
    load, _ = library.max_capacitance(header, ARC, _found(RISE, FALL))
    assert load == pytest.approx(FALL_LOAD)


def test_max_capacitance_rise_binds(header):
    print("the same tables with rise and fall swapped")
    load, _ = library.max_capacitance(header, ARC, _found(FALL, RISE))
    assert load == pytest.approx(FALL_LOAD)


def test_max_capacitance_rows_in_both_orders(header):
    print("worst rows reversed")
    load, _ = library.max_capacitance(header, ARC, _found(RISE[::-1], FALL[::-1]))
    assert load == pytest.approx(FALL_LOAD)


def test_max_capacitance_without_a_crossing(header):
    print("rise rows that never reach 1.2 ns")
    below = [[value / 2 for value in row] for row in RISE]
    with pytest.raises(tables.TableError, match="no grid holds the crossing"):
        library.max_capacitance(header, ARC, _found(below, FALL))


def test_max_capacitance_with_crossing_rows(header):
    # Slew 0.1 ns ends highest (2.5 ns) but slew 1.0 ns reaches 1.2 ns first, at 0.1 + 0.9 * 0.4 pF
    print("rise rows that cross each other")
    rise = [[0.2, 0.6, 1.0, 2.5],
            [0.3, 1.3, 1.6, 1.9],
            [0.25, 0.65, 1.05, 1.9]]
    load, _ = library.max_capacitance(header, ARC, _found(rise, FALL))
    assert load == pytest.approx(0.46)
