"""Liberty assembly tests on made-up tables"""

import math

import numpy as np
import pandas as pd
import pytest

from padrate import arcs, characterize, kit, library, tables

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
    with pytest.raises(tables.TableError, match="no kit grid point"):
        library.kit_median(header, ARC, "cell_rise", table)


def test_kit_median_lives_in_tables():
    print("library.kit_median is tables.kit_median")
    assert library.kit_median is tables.kit_median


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


# Least load and worst arc

LIGHT = {"arc": "sg13g2_IOPadTriOut16mA.c2p.pad", "load": 41.5}
HEAVY = {"arc": "sg13g2_IOPadTriOut16mA.c2p_en.pad.enable", "load": 41.6}


@pytest.mark.parametrize("entries", [[LIGHT, HEAVY], [HEAVY, LIGHT]], ids=["light-first", "heavy-first"])
def test_least_load(entries):
    print(f"least load of {[entry['load'] for entry in entries]} pF")
    assert library.least_load(entries) is LIGHT


def test_least_load_of_nothing():
    print("least load of no entries")
    with pytest.raises(library.LibraryError):
        library.least_load([])


BETTER = {"arc": "sg13g2_IOPadOut4mA.c2p.pad", "median_pct": 12.4}
WORSE = {"arc": "sg13g2_IOPadOut30mA.c2p.pad", "median_pct": 12.5}


@pytest.mark.parametrize("entries", [[BETTER, WORSE], [WORSE, BETTER]], ids=["better-first", "worse-first"])
def test_worst_arc(entries):
    print(f"worst of medians {[entry['median_pct'] for entry in entries]} %")
    assert library.worst_arc(entries) is WORSE


def test_worst_arc_of_nothing():
    print("worst arc of no entries")
    with pytest.raises(library.LibraryError):
        library.worst_arc([])


# Medians by class

def _entry(arc, arc_class, table, errors):
    return {"arc": arc, "class": arc_class, "table": table, "median_pct": float(np.median(errors)),
            "points": [{"error_pct": error} for error in errors]}


def test_class_medians():
    # cell_rise of the combinational class pools 1, 2, 3, 10 and 20 percent; the second arc is worse, 15 percent
    print("pooled medians of two classes")
    findings = {"median": [
        _entry("sg13g2_IOPadOut4mA.c2p.pad", "combinational output", "cell_rise", [1.0, 2.0, 3.0]),
        _entry("sg13g2_IOPadOut30mA.c2p.pad", "combinational output", "cell_rise", [10.0, 20.0]),
        _entry("sg13g2_IOPadTriOut16mA.c2p_en.pad.disable", "disable", "cell_fall", [7.0, 9.0]),
        _entry("sg13g2_IOPadOut4mA.c2p.pad", "combinational output", "fall_transition", [4.0]),
    ]}
    rows = library.class_medians(findings)
    assert rows == [
        {"class": "combinational output", "table": "cell_rise", "arcs": 2, "points": 5, "median_pct": 3.0,
         "worst_arc": "sg13g2_IOPadOut30mA.c2p.pad", "worst_median_pct": 15.0},
        {"class": "combinational output", "table": "fall_transition", "arcs": 1, "points": 1, "median_pct": 4.0,
         "worst_arc": "sg13g2_IOPadOut4mA.c2p.pad", "worst_median_pct": 4.0},
        {"class": "disable", "table": "cell_fall", "arcs": 1, "points": 2, "median_pct": 8.0,
         "worst_arc": "sg13g2_IOPadTriOut16mA.c2p_en.pad.disable", "worst_median_pct": 8.0},
    ]


def test_class_medians_in_both_orders():
    print("the same findings with the arcs reversed")
    entries = [_entry("sg13g2_IOPadOut30mA.c2p.pad", "combinational output", "cell_rise", [10.0, 20.0]),
               _entry("sg13g2_IOPadOut4mA.c2p.pad", "combinational output", "cell_rise", [1.0, 2.0, 3.0])]
    for findings in ({"median": entries}, {"median": entries[::-1]}):
        (row,) = library.class_medians(findings)
        assert (row["median_pct"], row["worst_arc"]) == (3.0, "sg13g2_IOPadOut30mA.c2p.pad")


def test_class_medians_of_no_findings():
    print("no median entries")
    assert library.class_medians({"median": []}) == []


def test_class_medians_of_an_entry_without_a_class():
    print("median entry that lacks its class")
    entry = _entry("sg13g2_IOPadOut4mA.c2p.pad", "combinational output", "cell_rise", [1.0])
    del entry["class"]
    with pytest.raises(KeyError):
        library.class_medians({"median": [entry]})


def test_class_medians_of_an_unknown_class():
    print("median entry of a class the report does not know")
    entry = _entry("sg13g2_IOPadOut4mA.c2p.pad", "bidirectional", "cell_rise", [1.0])
    with pytest.raises(library.LibraryError):
        library.class_medians({"median": [entry]})


# Pad capacitance against a second ramp

PAD = arcs.loaded_pin("sg13g2_IOPadTriOut16mA", "pad")
LIMIT_PCT = 5


def _capacitances(rise, fall, rise_second=1.0, fall_second=1.0):
    rows = [("rise", PAD.ramp, rise), ("fall", PAD.ramp, fall),
            ("rise", PAD.second_ramp, rise_second), ("fall", PAD.second_ramp, fall_second)]
    return pd.DataFrame([{"cell": PAD.cell, "pin": PAD.pin, "edge": edge, "ramp": ramp, "capacitance": value}
                         for edge, ramp, value in rows])


def test_second_ramp_just_inside():
    print("rise 4.99 and fall 4.98 percent off the second ramp")
    entry = library.second_ramp(_capacitances(1.0499, 0.9502), PAD, LIMIT_PCT)
    assert entry["pin"] == "sg13g2_IOPadTriOut16mA.pad"
    assert not entry["failed"]
    assert entry["passes"]
    assert entry["rise_capacitance_difference_pct"] == pytest.approx(4.99)
    assert entry["fall_capacitance_difference_pct"] == pytest.approx(4.98)
    assert (entry["ramp_ns"], entry["second_ramp_ns"]) == (pytest.approx(2.0), pytest.approx(10.0))
    assert entry["limit_pct"] == LIMIT_PCT


@pytest.mark.parametrize("rise, fall", [(1.0501, 1.0), (1.0, 1.0501), (0.9499, 1.0), (1.0, 0.9499)],
                         ids=["rise-above", "fall-above", "rise-below", "fall-below"])
def test_second_ramp_just_past(rise, fall):
    print(f"rise {rise} pF, fall {fall} pF against 1 pF at the second ramp")
    entry = library.second_ramp(_capacitances(rise, fall), PAD, LIMIT_PCT)
    assert not entry["failed"]
    assert not entry["passes"]


def test_second_ramp_difference_over_the_second_value():
    # 1 pF against 1.0504 pF is 4.80 percent of the second value but 5.04 of the first; against 0.952 pF the
    # other way round
    print("difference taken as a share of the second ramp's capacitance")
    entry = library.second_ramp(_capacitances(1.0, 1.0, 1.0504, 1.0504), PAD, LIMIT_PCT)
    assert entry["rise_capacitance_difference_pct"] == pytest.approx(0.0504 / 1.0504 * 100)
    assert entry["passes"]
    entry = library.second_ramp(_capacitances(1.0, 1.0, 0.952, 0.952), PAD, LIMIT_PCT)
    assert entry["fall_capacitance_difference_pct"] == pytest.approx(0.048 / 0.952 * 100)
    assert not entry["passes"]


@pytest.mark.parametrize("drop", [(PAD.second_ramp, "fall"), (PAD.second_ramp, "rise"), (PAD.ramp, "fall")],
                         ids=["second-fall", "second-rise", "first-fall"])
def test_second_ramp_with_a_missing_edge(drop):
    print(f"no {drop[1]} capacitance at {drop[0]:g} s")
    frame = _capacitances(1.0, 1.0)
    frame = frame[~((frame["ramp"] == drop[0]) & (frame["edge"] == drop[1]))]
    entry = library.second_ramp(frame, PAD, LIMIT_PCT)
    assert entry == {"pin": "sg13g2_IOPadTriOut16mA.pad", "failed": True}


def test_second_ramp_with_a_failed_edge():
    # A failed point's capacitance of None is NaN in the stored frame
    print("second ramp fall capacitance NaN")
    entry = library.second_ramp(_capacitances(1.0, 1.0, fall_second=math.nan), PAD, LIMIT_PCT)
    assert entry == {"pin": "sg13g2_IOPadTriOut16mA.pad", "failed": True}


# What the kit's tables hold

@pytest.fixture(scope="module")
def facts(header):
    return {entry["arc"]: entry for entry in library.kit_facts(header)}


def test_kit_receiver_rise_rows_barely_differ(facts):
    step = facts["sg13g2_IOPadIn.pad.p2c"]["cell_rise"]["largest_step_between_rows_ns"]
    print(f"IOPadIn pad to p2c cell_rise: largest step between rows {step:.3g} ns")
    assert step == pytest.approx(1e-6, rel=0.01)
    assert step <= 2e-6


def test_kit_disable_tables_flat_along_load(facts):
    # 1e-5 ns per load step, over the kit's six loads
    entry = facts["sg13g2_IOPadTriOut16mA.c2p_en.pad.disable"]
    for name in kit.TABLE_NAMES:
        spread = entry[name]["spread_along_load_ns"]
        print(f"TriOut16mA disable {name}: spread along the load {spread:.3g} ns")
        assert spread == pytest.approx(5e-5, rel=0.01)


def test_kit_disable_transition_equals_delay(facts):
    print("TriOut16mA disable transitions copy its delays; its data arc's do not")
    assert facts["sg13g2_IOPadTriOut16mA.c2p_en.pad.disable"]["transition_equals_delay"] is True
    assert facts["sg13g2_IOPadTriOut16mA.c2p.pad"]["transition_equals_delay"] is False


def test_kit_facts_cover_every_arc(facts):
    print(f"kit facts of {len(facts)} arcs")
    assert set(facts) == {arc.name for arc in arcs.ARCS}
