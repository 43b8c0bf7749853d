"""Electromigration playback bench"""

import math

import numpy as np
import pandas as pd
import pytest

from padrate import alf, characterize, frequency, netlist, playback, spec, vectors
from padrate.decks import em
from padrate.playback import PlaybackError

CELL = "sg13g2_IOPadOut30mA"
RISE = "(01 c2p -> 01 pad)"
REFERENCE_MHZ = 100.0

SLEWS = [0.02, 0.02759]
LOADS = [2.0, 2.632]
TEMPS = [25.0, 125.0]

PINS = [{"name": "c2p", "direction": "input", "kind": "signal"},
        {"name": "pad", "direction": "output", "kind": "signal"},
        *({"name": name, "direction": "input", "kind": "supply"} for name in ("vdd", "vss", "iovdd", "iovss"))]


# Made-up model

def _corners(scale):
    # Weight each axis by a power of two, so all eight corners differ
    i, j, k = np.meshgrid(range(2), range(2), range(2), indexing="ij")
    return scale * (1 + i + 2 * j + 4 * k)


def _grid(values, slews=SLEWS, loads=LOADS, temps=TEMPS):
    return {"slews": slews, "loads": loads, "temps": temps, "values": values}


def _current(name, pin, measurement, values, frequency_mhz=REFERENCE_MHZ, **axes):
    frequency_mhz = None if measurement == "peak" else frequency_mhz
    return {"name": name, "pin": pin, "measurement": measurement, "frequency_mhz": frequency_mhz,
            **_grid(values, **axes)}


def _source(name, pin, tables, frequencies=None):
    frequencies = frequencies or {}
    return [_current(name, pin, measurement, tables[measurement], frequencies.get(measurement, REFERENCE_MHZ))
            for measurement in alf.MEASUREMENTS if measurement in tables]


def _library(currents, limit=None, notation=RISE):
    vector = {"notation": notation, "role": "event", "slew_pin": "c2p", "load_pin": "pad", "currents": currents,
              "limit": limit}
    model = {"library": "padrate_typ_1p2V_3p3V_25C", "model_range_c": [-40, 125],
             "reference_frequency_mhz": REFERENCE_MHZ, "cells": [{"name": CELL, "pins": PINS, "vectors": [vector]}]}
    return alf.read(alf.render(model))


def _vector(currents, limit=None):
    return _library(currents, limit).cells[CELL].vectors[RISE]


CHARGE_TABLES = {"peak": _corners(1.5), "average": _corners(0.25), "absolute_average": _corners(0.5),
                 "rms": _corners(0.75)}


# Points no table saw

CI_SLEWS, CI_LOADS, CI_TEMPS = [0.02, 0.02759], [2.0, 2.632], [25.0, 85.0, 125.0, 150.0]


def test_ci_sample_gives_eight_points_off_the_grid():
    found = playback.points(CI_SLEWS, CI_LOADS, CI_TEMPS)
    assert len(found) == 8
    for slew, load, temp in found:
        assert slew not in CI_SLEWS or load not in CI_LOADS or temp not in CI_TEMPS


def test_ci_sample_temperatures_lie_a_quarter_in():
    found = playback.points(CI_SLEWS, CI_LOADS, CI_TEMPS)
    temps = [temp for _, _, temp in found]
    assert {40.0, 95.0, 131.25} <= set(temps)
    assert any(125 < temp < 150 for temp in temps)

    # Place each temperature off the grid in its own interval
    for temp in temps:
        if temp in CI_TEMPS:
            continue
        low = max(value for value in CI_TEMPS if value < temp)
        high = min(value for value in CI_TEMPS if value > temp)
        assert temp == pytest.approx(low + 0.25 * (high - low))
        assert temp != pytest.approx((low + high) / 2)


def test_grid_temperature_only_with_slew_and_load_midway():
    # Allow the last temperature itself, midway in slew and load
    on_grid = [point for point in playback.points(CI_SLEWS, CI_LOADS, CI_TEMPS) if point[2] in CI_TEMPS]
    assert on_grid == [(pytest.approx(0.023795), pytest.approx(2.316), 150.0)]


def test_ci_sample_visits_every_midpoint_and_the_last_intervals():
    found = playback.points(CI_SLEWS, CI_LOADS, CI_TEMPS)
    slews, loads, temps = ({point[axis] for point in found} for axis in range(3))
    assert any(value == pytest.approx(0.023795) for value in slews)
    assert any(value == pytest.approx(2.316) for value in loads)
    assert CI_SLEWS[-1] in slews and CI_LOADS[-1] in loads
    assert 131.25 in temps


@pytest.mark.parametrize("axes", [([0.02], CI_LOADS, CI_TEMPS), (CI_SLEWS, [2.0], CI_TEMPS),
                                  (CI_SLEWS, CI_LOADS, [25.0])])
def test_axis_with_one_point_fails(axes):
    with pytest.raises(PlaybackError):
        playback.points(*axes)


def test_larger_grid_visits_every_interval():
    slews, loads, temps = [0.02, 0.1, 0.5], [1.0, 5.0, 20.0], [-40.0, 0.0, 25.0, 85.0, 105.0, 125.0, 150.0]
    found = playback.points(slews, loads, temps)

    # Find the interval each point lies in, per axis
    for axis, values in enumerate((slews, loads, temps)):
        visited = {int(np.searchsorted(values, point[axis])) - 1 for point in found
                   if values[0] < point[axis] < values[-1] and point[axis] not in values}
        assert visited == set(range(len(values) - 1)), f"axis {axis}"


# Ratio of error to bound

def test_bounds_from_the_accuracy_spec():
    assert playback.bounds() == {"peak": (5, pytest.approx(5e-5)), "charge": (5, 0.0), "sq": (5, 0.0),
                                 "frequency": (5, 0.0)}


@pytest.mark.parametrize("written, below", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_ratio_either_side_of_five_percent(written, below):
    value = playback.ratio(written, 1.0, 5, 0.0)
    assert (value < 1) == below
    assert value == pytest.approx(abs(written - 1.0) / 0.05)


def test_floor_applies_below_a_mA():
    # 5 percent of 0.2 mA is 0.01 mA, so the 0.05 mA floor bounds the error
    assert playback.ratio(0.24e-3, 0.2e-3, 5, 0.05e-3) == pytest.approx(0.8)


def test_floor_does_not_apply_above_a_mA():
    # 5 percent of 10 mA is 0.5 mA, well over the floor
    assert playback.ratio(10.4e-3, 10e-3, 5, 0.05e-3) == pytest.approx(0.8)


def test_zero_bound():
    assert playback.ratio(0.0, 0.0, 5, 0.0) == 0.0
    assert playback.ratio(1e-18, 0.0, 5, 0.0) == math.inf


@pytest.mark.parametrize("simulated", [2e-12, -2e-12])
def test_ratio_same_above_and_below(simulated):
    above = playback.ratio(simulated * 1.03, simulated, 5, 0.0)
    below = playback.ratio(simulated * 0.97, simulated, 5, 0.0)
    assert above == pytest.approx(below) == pytest.approx(0.6)


# Units

def _charge_library():
    return _library(_source("path_charge", "pad", CHARGE_TABLES))


def test_writer_units_pass():
    assert playback.units_of(_charge_library()) == (1e-3, 1e6)


@pytest.mark.parametrize("written, changed", [("CAPACITANCE { UNIT = 1e-12; }", "CAPACITANCE { UNIT = 1e-15; }"),
                                              ("SLEWRATE { UNIT = 1e-9; }", "SLEWRATE { UNIT = 1e-12; }"),
                                              ("FREQUENCY { UNIT = 1e6; }", "")])
def test_unit_other_than_the_writers_fails(written, changed):
    model = {"library": "units", "model_range_c": [-40, 125], "reference_frequency_mhz": REFERENCE_MHZ, "cells": []}
    text = alf.render(model)
    assert written in text
    with pytest.raises(PlaybackError):
        playback.units_of(alf.read(text.replace(written, changed)))


# Written figures

def test_written_figures_at_a_grid_point():
    library = _charge_library()
    vector = library.cells[CELL].vectors[RISE]
    units = playback.units_of(library)
    found = playback.written_figures(vector, "path_charge", "pad", (SLEWS[1], LOADS[0], TEMPS[1]), REFERENCE_MHZ,
                                     units)

    # Corner (1, 0, 1) of each table: 1 + 1 + 0 + 4 = 6 times its scale, in mA
    hertz = REFERENCE_MHZ * 1e6
    assert found["peak"] == pytest.approx(9e-3)
    assert found["charge"] == pytest.approx(1.5e-3 / hertz)
    assert found["abs_charge"] == pytest.approx(3e-3 / hertz)
    assert found["sq"] == pytest.approx(4.5e-3 ** 2 / hertz)


def test_missing_measurement_fails():
    tables = {key: value for key, value in CHARGE_TABLES.items() if key != "absolute_average"}
    vector = _vector(_source("path_charge", "pad", tables))
    with pytest.raises(PlaybackError, match="absolute_average"):
        playback.written_figures(vector, "path_charge", "pad", (SLEWS[0], LOADS[0], TEMPS[0]), REFERENCE_MHZ,
                                 (1e-3, 1e6))


def test_current_on_another_pin_fails():
    vector = _vector(_source("path_charge", "pad", CHARGE_TABLES))
    with pytest.raises(PlaybackError, match="not iovdd"):
        playback.written_figures(vector, "path_charge", "iovdd", (SLEWS[0], LOADS[0], TEMPS[0]), REFERENCE_MHZ,
                                 (1e-3, 1e6))


@pytest.mark.parametrize("measurement", ["rms", "average", "absolute_average"])
def test_averaged_current_at_another_frequency_fails(measurement):
    vector = _vector(_source("path_charge", "pad", CHARGE_TABLES, {measurement: 50.0}))
    with pytest.raises(PlaybackError):
        playback.written_figures(vector, "path_charge", "pad", (SLEWS[0], LOADS[0], TEMPS[0]), REFERENCE_MHZ,
                                 (1e-3, 1e6))


# Limits that do not fall

def _falling():
    # Drop each limit by 100 MHz per temperature step
    i, j, k = np.meshgrid(range(2), range(2), range(2), indexing="ij")
    return 500.0 + 10 * i + 20 * j - 100 * k


def test_falling_limit_passes():
    assert playback.not_falling(_library([], limit=_grid(_falling()))) == []


def test_rising_limit_is_reported():
    found = playback.not_falling(_library([], limit=_grid(_falling()[..., ::-1])))
    assert found == [(CELL, RISE, "rises with temperature")]


def test_limit_on_a_falling_temperature_axis_passes():
    # Write 150 C before 25 C, each limit against its own temperature: 300 at 150 C, 400 at 25 C
    text = """LIBRARY hand {
  CELL pad_cell {
    VECTOR (01 c2p -> 01 pad) {
      LIMIT { FREQUENCY { MAX {
        HEADER {
          SLEWRATE { PIN = c2p; TABLE { 0.1 2 } }
          CAPACITANCE { PIN = pad; TABLE { 1 10 } }
          TEMPERATURE { TABLE { 150 25 } }
        }
        TABLE { 300 301 302 303 400 401 402 403 }
      } } }
    }
  }
}
"""
    library = alf.read(text)
    assert library.cells["pad_cell"].vectors[RISE].limit.at(0.1, 1, 150) == 300
    assert playback.not_falling(library) == []


# One event against the model

VECTOR = vectors.vector_named("sg13g2_IOPadOut30mA.01c2p")
POINT = (0.023795, 2.316, 50.0)
LIMIT_HZ = 250e6

# Each pin's written peak, average, absolute average and rms, in mA
WRITTEN = {"vdd": (1.25, 0.5, 0.75, 0.875), "vss": (2.5, -0.25, 1.5, 1.75), "iovdd": (30.0, -12.0, 12.5, 14.0),
           "iovss": (6.0, 0.125, 2.0, 2.5), "c2p": (0.5, 0.0625, 0.125, 0.1875), "pad": (28.0, 11.5, 12.0, 13.5)}


def _record():
    hertz = REFERENCE_MHZ * 1e6
    record = {"vector": VECTOR.name, "method": "plain", "slew": POINT[0], "load": POINT[1], "temp": POINT[2]}
    for pin, (peak, average, absolute, rms) in WRITTEN.items():
        record.update({f"{pin}.peak": peak * 1e-3, f"{pin}.charge": average * 1e-3 / hertz,
                       f"{pin}.abs_charge": absolute * 1e-3 / hertz, f"{pin}.sq": (rms * 1e-3) ** 2 / hertz})
    return record


def _event_model(scale=None):
    scale = scale or {}
    names = [(f"path_{path}", vectors.PATHS[path].pin) for path in VECTOR.paths()]
    names += [(f"pin_{pin}", pin) for pin in em.sources(VECTOR)]
    currents = []
    for name, pin in names:
        tables = {measurement: np.full((2, 2, 2), value * scale.get((name, measurement), 1.0))
                  for measurement, value in zip(alf.MEASUREMENTS, WRITTEN[pin])}
        currents += _source(name, pin, tables)
    return _vector(currents, limit=_grid(np.full((2, 2, 2), LIMIT_HZ / 1e6)))


def _compare(model_vector, record=None):
    seen = {}

    def limits_of(vector, figures, temp):
        seen.update(vector=vector, figures=figures, temp=temp)
        return LIMIT_HZ

    rows = playback.compare_event(VECTOR, record or _record(), model_vector, POINT, REFERENCE_MHZ, limits_of,
                                  (1e-3, 1e6))
    return {(row["source"], row["figure"]): row for row in rows}, seen


def test_event_matching_its_model_gives_zero_ratios():
    rows, seen = _compare(_event_model())

    # Expect each path's peak, charge and sq, each pin's peak, charge, abs_charge and sq, and the limit
    assert len(rows) == 3 * len(VECTOR.paths()) + 4 * len(em.sources(VECTOR)) + 1
    assert ("path_charge", "peak") in rows and ("pin_pad", "abs_charge") in rows
    assert ("pin_vss", "peak") in rows and ("pin_pad", "peak") in rows
    for key, row in rows.items():
        assert row["ratio"] == pytest.approx(0, abs=1e-9), key

    # Check the limit saw the figures alone, at the point's temperature
    assert seen["vector"] is VECTOR and seen["temp"] == POINT[2]
    assert "pad.charge" in seen["figures"] and "method" not in seen["figures"]


@pytest.mark.parametrize("scale, expected", [(1.06, 1.2), (1.04, 0.8)])
def test_scaled_charge_moves_its_row_alone(scale, expected):
    rows, _ = _compare(_event_model({("path_charge", "average"): scale}))
    assert rows[("path_charge", "charge")]["ratio"] == pytest.approx(expected)
    assert (rows[("path_charge", "charge")]["ratio"] > 1) == (scale > 1.05)
    others = [row["ratio"] for key, row in rows.items() if key != ("path_charge", "charge")]
    assert max(others) == pytest.approx(0, abs=1e-9)


def test_negative_simulated_peak_compared_by_magnitude():
    record = _record()
    record["pad.peak"] = -record["pad.peak"]
    rows, _ = _compare(_event_model(), record)
    assert rows[("path_charge", "peak")]["simulated"] > 0
    assert rows[("path_charge", "peak")]["ratio"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(1.06, 1.2), (1.04, 0.8)])
def test_scaled_pin_peak_moves_its_row_alone(scale, expected):
    # vss carries no path of this vector, so only its pin row judges its peak
    rows, _ = _compare(_event_model({("pin_vss", "peak"): scale}))
    print(f"vss peak written {scale} times the event's: {rows[('pin_vss', 'peak')]['ratio']:.3f} of the bound")
    assert rows[("pin_vss", "peak")]["ratio"] == pytest.approx(expected)
    others = [row["ratio"] for key, row in rows.items() if key != ("pin_vss", "peak")]
    assert max(others) == pytest.approx(0, abs=1e-9)


# Axes of a vector

def test_axes_of_a_vector():
    vector = _vector(_source("path_charge", "pad", CHARGE_TABLES))
    assert playback.axes_of(vector) == [SLEWS, LOADS, TEMPS]


def test_currents_on_different_axes_fail():
    currents = [_current("path_charge", "pad", "peak", _corners(1.0)),
                _current("pin_pad", "pad", "peak", _corners(1.0), loads=[2.0, 3.0])]
    with pytest.raises(PlaybackError, match="different axes"):
        playback.axes_of(_vector(currents))


def test_vector_without_current_fails():
    with pytest.raises(PlaybackError, match="no current"):
        playback.axes_of(_vector([], limit=_grid(_falling())))


# Worst of each kind

def _rows(ratios, kind):
    return [{"kind": kind, "vector": f"v{index}", "source": "pin_pad", "slew": 0.02, "load": 1.0, "temp": 40.0,
             "ratio": ratio} for index, ratio in enumerate(ratios)]


@pytest.mark.parametrize("ratios", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_of_each_kind_in_either_order(ratios):
    frame = pd.DataFrame(sum((_rows(ratios, kind) for kind in ("peak", "charge", "sq", "frequency")), []))
    cycles = pd.DataFrame([{"cycle": "c", "slew": 0.02, "load": 1.0, "temp": 40.0, "ratio": 0.5}])
    worst = playback.worst_by_kind(frame, cycles)
    assert {kind: row["ratio"] for kind, row in worst.items()} == {"peak": 0.7, "charge": 0.7, "sq": 0.7,
                                                                  "frequency": 0.7}


@pytest.mark.parametrize("ratios", [[0.2, 0.4], [0.4, 0.2]])
def test_cycle_limit_counts_as_frequency(ratios):
    frame = pd.DataFrame(sum((_rows(ratios, kind) for kind in ("peak", "charge", "sq", "frequency")), []))
    cycles = pd.DataFrame([{"cycle": "c", "slew": 0.02, "load": 1.0, "temp": 40.0, "ratio": 0.9}])
    assert playback.worst_by_kind(frame, cycles)["frequency"]["ratio"] == 0.9


def test_kind_without_a_row_fails():
    frame = pd.DataFrame(_rows([0.1], "peak") + _rows([0.1], "charge") + _rows([0.1], "frequency"))
    with pytest.raises(PlaybackError, match="no sq"):
        playback.worst_by_kind(frame, pd.DataFrame(columns=["ratio"]))


# The release check's points

def test_release_points_lie_off_the_grid_in_both_axes_with_the_last_intervals():
    print("ten points on a 4 by 3 grid: each strictly inside an interval of each axis, clear of its ends by the "
          "margin, the first in the last slew interval and the second in the last load interval")
    slews, loads = [0.02, 0.1, 0.17, 0.33], [1.0, 2.0, 3.0]
    found = playback.release_points(slews, loads, np.random.default_rng(playback.RELEASE_SEED))
    assert len(found) == playback.RELEASE_POINTS
    for slew, load in found:
        for value, axis in ((slew, slews), (load, loads)):
            i = int(np.searchsorted(axis, value)) - 1
            share = (value - axis[i]) / (axis[i + 1] - axis[i])
            assert playback.RELEASE_MARGIN <= share <= 1 - playback.RELEASE_MARGIN
    assert 0.17 < found[0][0] < 0.33 and 2.0 < found[1][1] < 3.0


def test_release_points_repeat_with_their_seed():
    print("the same seed draws the same points, another seed others")
    slews, loads = [0.02, 0.1, 0.17, 0.33], [1.0, 2.0, 3.0]
    first = playback.release_points(slews, loads, np.random.default_rng(playback.RELEASE_SEED))
    again = playback.release_points(slews, loads, np.random.default_rng(playback.RELEASE_SEED))
    other = playback.release_points(slews, loads, np.random.default_rng(playback.RELEASE_SEED + 1))
    assert first == again and first != other


def test_release_points_need_an_interval_in_each_axis():
    with pytest.raises(PlaybackError):
        playback.release_points([0.02], [1.0, 2.0], np.random.default_rng(1))


def test_release_temperatures_lie_inside_the_axis_intervals_with_the_last_one():
    print("40, 95 and 131.25 C lie between the axis's temperatures, 131.25 in its last interval")
    axis = [-40.0, 0.0, 25.0, 85.0, 105.0, 125.0, 150.0]
    for temp in playback.RELEASE_TEMPS:
        assert temp not in axis and axis[0] < temp < axis[-1]
    assert axis[-2] < max(playback.RELEASE_TEMPS) < axis[-1]


def test_the_release_report_names_the_worst_point_in_either_order():
    print("two points of one figure, 0.4 and 1.3 of the bound, listed in both orders: the report names 1.3 and its "
          "point, and counts one figure past its bound")
    rows = [{"cell": CELL, "vector": "v", "kind": "charge", "source": "pin_pad", "figure": "charge", "point": 0,
             "slew": 0.05, "load": 3.0, "temp": 40.0, "ratio": 0.4},
            {"cell": CELL, "vector": "v", "kind": "charge", "source": "pin_pad", "figure": "charge", "point": 1,
             "slew": 0.07, "load": 5.0, "temp": 95.0, "ratio": 1.3}]
    for ordered in (rows, list(reversed(rows))):
        text = playback.release_report(pd.DataFrame(ordered), pd.DataFrame(), "typ_1p2V_3p3V_25C", [], 2, {})
        assert "| 1.300 | 0.07, 5, 95 |" in text and "Figures past their bound: 1." in text
        assert "v pin_pad charge: 1 points, worst 1.30 of the bound at slew 0.07 ns, load 5 pF, 95 C" in text


# A peak whose mechanism changes inside the sample's first slew interval

# The disable with c2p held high: vss's peak is the input edge's own kick at 0.02 ns and the internal switching from
# about 0.023 ns on, so its magnitude bends inside the uniform grid's first slew interval, 0.02 to 0.02759 ns
BEND_VECTOR = "sg13g2_IOPadTriOut16mA.10c2p_en.c2p1"
BEND_POINTS = [(0.023, 1.13, 105.0), (0.0235, 1.13, 40.0), (0.0238, 1.13, 95.0)]


def test_peaks_across_a_change_of_mechanism(sample_build, tmp_path):
    library, units, written, stored = playback.written_views("typ_1p2V_3p3V_25C")
    vector = vectors.vector_named(BEND_VECTOR)
    tasks = [playback.event_task(vector, written, point, number) for number, point in enumerate(BEND_POINTS)]
    path = netlist.write(tmp_path, stored["diodes"])
    pool = characterize.Pool(tmp_path / "runs", "typ_1p2V_3p3V_25C", 2, stored["diodes"], path)
    try:
        records = pool.run(tasks)
    finally:
        pool.close()
    reference = spec.em()["currents"]["reference_frequency_mhz"]
    rows, failures, _ = playback.compare_records(records, library, frequency.cell_conductors([vector.cell]), reference,
                                                 units)
    assert not failures
    peaks = [row for row in rows if row["figure"] == "peak"]
    for row in peaks:
        if row["source"] == "pin_vss":
            print(f"vss peak at {row['slew']:g} ns, {row['load']:g} pF, {row['temp']:g} C: written "
                  f"{row['written'] * 1e3:.4f} mA, ngspice {row['simulated'] * 1e3:.4f} mA, "
                  f"{row['ratio']:.3f} of the bound")
    worst = max(peaks, key=lambda row: row["ratio"])
    print(f"worst peak: {worst['source']} at {worst['slew']:g} ns, {worst['temp']:g} C, "
          f"{worst['ratio']:.3f} of the bound")
    assert worst["ratio"] <= 1.0
